# Carry bench

The carry bench gives the binding row dnl_carry: the worst |DNL| at the major-carry codes, from transistor-level conversions of the extracted core, at most 0.9 LSB. Settling, injection, kickback and leakage over a conversion move the transitions in ways that the linearity bench's extracted weights cannot show. Signoff runs the bench once at each of tt, ss_cold and ff_hot (`python3 -m fogsize.benches.carry`, a command bench on adc_core), in 10-bit mode at 50 kS/s.

## Method

- One ngspice process first measures the weight of every bit group and of vin on the same netlist, with the linearity bench's .ac deck about vout = vcm. The bench's LSB is the MSB weight over 512.
- The inputs are placed by the behavioural loop on those weights (places below). A second ngspice process then runs benches/carry.sp behind the bench's own lines, which include signoff's header, the netlist and the placed inputs as fractions of the range. The deck is rendered from templates/carry.sp.j2 with the conversion bench's sequencer macros, and [[rebuilt]] holds it equal to a fresh render. The d_cosim sequencer converts six times back to back: a first conversion from the operating point, which is not read, and one at each place.
- At every trial of the five conversions after the first, the residue is the gap v(vout) - v(hold) 1 ns before compare rises, over vout's MSB step of the same conversion divided by 512, both taken with compare low. The trial's DAC code has the bits decided so far, its own bit set and the rest clear, and its transition T(code) is the input plus the residue. The decision of each trial is read from the conversion's code: the trial bit was dropped when vout lay above hold.
- DNL(n) = T(n + 1) - T(n) - 1 for n = 31, 32, 511 and 512, and dnl_lsb is the worst of the four. Where one conversion tried both codes, both transitions come from it, the one whose two residues are smallest; otherwise each comes from the trial with the smallest residue.
- The bench prints each DNL beside the behavioural loop's on the same weights, in the same LSB, and for each conversion its code, its k and its ramp offset (below).

The residue is read before compare rises because once compare is high M4's kick scales the gap by 8 to 11 % on the extraction, and because the time-domain comparator decides on the gap's mean over its ramp, not on its value at one instant.

## Void rules

Each of these ends the run with a non-zero exit and a message, so that signoff has no figure for the corner.

- Settling (review DR-17). For each trial the bench takes the mean of the gap from compare's rise to the first edge of either side. k is the median of the mean over the residue among the conversion's trials with 16 LSB or more of residue. The mean of every smaller trial, less k times its residue, must lie within 1/16 LSB of the conversion's ramp offset, the median of that same difference over its smaller trials. A trial that was still settling moves during its ramp by a share of its own step, unlike its neighbours, and voids the run.
- Inverted pair. A high decision whose residue lies below a low decision's, over all five conversions. The comparator's own trip is not in the residue, so a single decision against its residue's sign is legal.
- A needed transition, T(16), T(31) to T(33) or T(511) to T(513), that no trial gave.
- Kickback (the kickback case of the second review). T(16) more than 4 LSB of the input range from its ideal input, 16/1024 of the range.

The ramp offset is the difference of the kick between vout and hold, averaged over the ramp. It is the same in every trial of a conversion, within 0.04 LSB on the extraction, and so it moves every transition of the conversion alike and no DNL. The architecture's rule compares the mean with k times the residue alone. On the extraction that rule voided the runs at ss_cold and ff_hot, where the offset is +0.07 to +0.10 and -0.09 to -0.11 LSB, though no trial departed from its neighbours by more than 0.04 LSB, so the bench compares each trial with the offset that its conversion shares.

## Places

The architecture placed the inputs at the middle of codes 16, 31, 32, 511 and 512. On the extraction the transistor-level transitions lie more than half an LSB above the behavioural loop's at every corner: the injection left between vout and hold at the top plates' release puts the residues 0.4 to 0.8 LSB above the loop's levels, and the comparator decides high down to residues of about -0.2 LSB. Nearly every conversion therefore lands one code below its place.

| attempt | places | what happened |
|---|---|---|
| 1 | middle of 16, 31, 32, 511, 512 | every conversion at every corner landed a code low (15, 30, 31, 510, 511), so no conversion tried 33 or 513; void at tt for T(33), and at ss_cold and ff_hot first on the architecture's settling rule (above) |
| 2 | middle of 16; the transitions into 31, 33, 511, 513 | held at tt; at ss_cold and ff_hot the conversion at T(511) took its trial of 510, at a residue of -0.22 and -0.18 LSB, as high and landed on 509, so T(511) was missing; void |
| 3 | middle of 16, 31, 33, 511, 513 | every needed transition given at every corner |

A conversion at the middle of an odd code n gives T(n) at its last trial when it lands on n or n - 1, so the places hold while the transitions move by -0.5 to +1.5 LSB from the loop's; the MSB trial gives T(512) and the bit-5 trial T(32). tests/test_carry.py holds both ends of that reach and the miss of the first places under a shift of 0.6 LSB. The first two attempts ran on the layout of commit 667bcc2 by `signoff sim signoff/adc_core.toml carry`; their folders were overwritten by the next attempt.

## Results

From signoff's spec check in the clean-clone CI run of commit b703bda on two cores (the note "CI budget"), on the extraction of adc_core. A `signoff sim signoff/adc_core.toml carry` run of the same layout gave the same figures to the last digit.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DNL at 31 (behavioural loop) | +0.0172 (+0.0210) | +0.1005 (+0.1010) | -0.1628 (-0.0751) |
| DNL at 32 | -0.0041 (-0.0034) | -0.0089 (-0.0057) | +0.0792 (-0.0008) |
| DNL at 511 | -0.0293 (+0.0097) | +0.0645 (+0.0907) | -0.2623 (-0.0878) |
| DNL at 512 | -0.0279 (-0.0034) | -0.0578 (-0.0057) | +0.1229 (-0.0008) |
| dnl_lsb | 0.0293 | 0.1005 | 0.2623 |
| codes of the five conversions | 15, 30, 32, 510, 512 | 15, 30, 32, 510, 512 | 15, 30, 32, 510, 512 |
| T(16) from its ideal input | +0.41 LSB | +0.34 LSB | +0.43 LSB |
| k | 1.097 to 1.100 | 1.084 to 1.089 | 1.111 to 1.112 |
| ramp offset | +0.009 to +0.036 LSB | +0.075 to +0.100 LSB | -0.114 to -0.089 LSB |
| largest settling departure | 0.025 LSB | 0.038 LSB | 0.010 LSB |

The row holds at every corner, 0.2623 LSB at worst at code 511 at ff_hot against 0.9 LSB. The bench's LSB is 0.365 to 0.388 mV at vout.

- At tt and ss_cold the transistor-level DNL lies within 0.052 LSB of the behavioural loop's on the bench's own weights. At ff_hot the codes below the carries lie 0.09 and 0.17 LSB below the loop's and those above them 0.08 and 0.12 LSB above: the transitions of a conversion's last trials lie higher, against those of its earlier trials, than the weights give. The long form below shows the same at all four carries.
- The largest settling departure is that of bit 5's trial in the first conversion at tt and ss_cold, against the rule's 1/16 LSB. The MSB trial of the conversion at the middle of 511, which follows the array's 512-LSB step and is read at 1.1 to 1.3 LSB of residue, departs by less.
- Every conversion lands one code below its place. The comparator decided high down to residues of -0.14 LSB and low up to -0.84 LSB in this run, and high at -0.22 and -0.18 LSB against low at -0.42 and -0.34 LSB at ss_cold and ff_hot in the second attempt above, so its own trip lies about 0.2 to 0.4 LSB below zero residue.
- Two runs of the same deck on the same netlist from different folders (this run and the residue run of the second method) gave DNLs up to 0.012 LSB apart, and a 0.1 % change of reltol moved the gaps of the conversion bench's deck by 2 to 3 uV (a probe of that deck's ngspice options, run outside the project). That scatter is the solver's, far below the row.

## Second method

`make characterise` bisects the six transitions T(31), T(32), T(33), T(511), T(512) and T(513) with whole conversions at ss_cold, on the header and netlist of a `signoff sim` run of the bench (`python3 -m fogsize.benches.carry bisect`). It first runs the bench's own form there. Each transition's bracket starts an LSB either side of the residues' figure, and both ends must give the two codes, or the bracket widens. Each step converts its input twice, the first from the operating point, and reads whether the second conversion reaches the code; six steps leave 1/32 LSB. The six chains run side by side, each step in a folder of its own.

It ran once, on the layout of commit b703bda, in build/characterise/carry_bisect: 49 ngspice runs, 6662 s of analysis. Its record is design/carry_bisection.toml. Every first bracket held. An earlier run of the same command, whose record still compared each transition and not the DNL, gave the same brackets.

| carry | residues, LSB | bisection, LSB | difference |
|---|---|---|---|
| 31 | +0.1025 | +0.1441 | +0.0416 |
| 32 | -0.0118 | -0.0118 | 0.0000 |
| 511 | +0.0661 | +0.0700 | +0.0039 |
| 512 | -0.0461 | -0.0148 | +0.0312 |

The methods agree within 0.042 LSB, inside the 1/16 LSB that the bench allows, so dnl_lsb carries no added bound. A DNL from the bisection is good to about 1/32 LSB, the width of its two brackets.

The transitions themselves lie 0.05 to 0.27 LSB above the residues'. The comparator's trip is not in the residue, and the trip and what the reset leaves between vout and hold change with the conversion before: in the bench the conversion at the middle of 511 follows one that landed on 32, and each of the bisection's follows a conversion of its own input. The two transitions of a pair move together, which is why the methods are compared on the DNL. The bench's T(512) from the conversion at 511 lies 0.05 LSB under the bisection's and from the conversion at 513 0.23 LSB under it, so the same transition moved by 0.18 LSB with the conversion before. That is a memory of the converter that no static DNL shows. It is the size of the difference that the conversion bench finds left between vout and hold before a top-plate release at ss_cold, 0.069 mV or 0.18 LSB.

## Long form

`make characterise` also runs the bench at all four major carries, with the middle of codes 255, 257, 767 and 769 among the places, ten conversions a corner (`python3 -m fogsize.benches.carry long`). It ran once on the headers and netlists of a `signoff sim signoff/adc_core.toml carry` run on the layout of commit b703bda, in build/characterise/carry_long_tt, carry_long_ss_cold and carry_long_ff_hot. Every void rule held, and the DNL in LSB is:

| code | tt | ss_cold | ff_hot | behavioural loop, ff_hot |
|---|---|---|---|---|
| 31 | +0.0174 | +0.1025 | -0.1631 | -0.0751 |
| 32 | -0.0045 | -0.0118 | +0.0792 | -0.0008 |
| 255 | -0.0129 | +0.0765 | -0.2305 | -0.0933 |
| 256 | -0.0174 | -0.0351 | +0.1197 | -0.0008 |
| 511 | -0.0287 | +0.0622 | -0.2641 | -0.0878 |
| 512 | -0.0334 | -0.0469 | +0.1227 | -0.0008 |
| 767 | -0.0320 | +0.0534 | -0.2472 | -0.0933 |
| 768 | -0.0255 | -0.0393 | +0.1126 | -0.0008 |

The worst is -0.2641 LSB at code 511 at ff_hot, inside the row. At tt and ss_cold every carry lies within 0.042 LSB of the behavioural loop's on the same weights. At ff_hot each code below a carry lies 0.09 to 0.18 LSB below the loop's and each code above it 0.08 to 0.12 LSB above, at all four carries alike. The code below a carry takes its upper transition from an early trial and its lower one from the last trial, and the code above it the other way round, so the transitions of the last trials lie 0.08 to 0.18 LSB higher, against those of the earlier trials, than the weights give, least at the 31/32 carry, whose trials lie closest together. That is vout moving against hold in the 8 to 14 us between those trials, as the architecture expects of the off switches' leakage onto the floating top plates at ff_hot, and the weights cannot show it. Each run took 949 to 1004 s of analysis.

## Checks of the arithmetic

- Hand case: on the weights of an array with C_S drawn as one unit and no parasitics, the LSB side weighs 32/33 of its ideal, so code 31 is 32 - 31 × 32/33 = 1.94 LSB wide. The residues of the behavioural loop's own conversions at the bench's places give +0.9394 LSB at 31 and at 511 (``test_cs_equal_to_cu_gives_the_hand_dnl_at_the_32_code_carries``).
- A case just past the row's 0.9 LSB and one just inside it, the four DNLs unequal in both orders, a trial that departs by 0.0630 and one by 0.0620 LSB from its conversion's offset, an offset shared by every trial, an inverted pair, a comparator trip of -0.6 LSB that turns single decisions against their residues' sign, a missing transition, a conversion two codes from its place, code 16's transition 3.99 and 4.01 LSB from its ideal input in both directions, a hand-drawn run read from its folder, and a missing, garbled or short run and a 6-bit corner, each of which must fail, are in tests/test_carry.py.

## Cost

In the clean-clone CI run of commit b703bda on two cores, a run took 428.5, 442.8 and 423.6 s of CPU at tt, ss_cold and ff_hot, 1295 s in all, nearly all of it the six conversions; the weights' .ac took 1.7 s of analysis. A probe of the conversion bench's deck found no ngspice option that saves CPU without moving the gaps by more than the solver's own scatter: an xtrtol of 2 to 7, a reltol of 2e-4 or a chgtol of 1e-15 saved 29 to 45 % and moved the gaps by 7.6 to 11.8 uV at the worse of tt and ss_cold, gear integration cost 30 % more, and the maximum step and the output step move no time point. A quarter of the time points fall at ticks where the sequencer does nothing, at the breakpoints of the guard source and the clock's events, and a deck that placed those only where the sequencer acts may be cheaper; it was not tried.
