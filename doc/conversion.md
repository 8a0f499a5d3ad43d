# Conversion bench

The conversion bench runs the whole analog core as a converter for the first time. The SAR sequencer (rtl/sar_sequencer.v) runs in Icarus Verilog inside ngspice through d_cosim and drives the adc_core schematic through three back-to-back conversions. It runs at tt, ss_cold and ff_hot, in 10-bit mode and with `bits = 6`, so signoff makes six runs.

## Inputs

Each input lies half an LSB inside a 10-bit code that is also eight codes into a 6-bit code, so its ideal code is clear in both modes.

| input | 10-bit code | 6-bit code | fraction of the range |
|---|---|---|---|
| near vrefn | 24 | 1 | 0.023910 |
| mid-scale | 520 | 32 | 0.508306 |
| near vrefp | 1000 | 62 | 0.977066 |

The fractions and the ideal codes come from the behavioural SAR loop (fogsize.behavioural.convert) on the nominal weights of the drawn units in design/sizes.toml, with the wiring beside each unit and C_S and the parasitic on vx that C_S is drawn for (the trims from the core's extraction), and are written into benches/conversion.sp when it is rendered. That loop is the second simulation of the code error. The input steps to its next level two ticks before each sampling phase.

## Figures

| figure | meaning | row of our configuration |
|---|---|---|
| code_error_lsb | worst distance of a converted code from its ideal code, in LSB of the mode | at most 20 LSB, the offset budget below |
| compare_window_ns | shortest time compare is high | at least 1000 ns |
| headroom_mv | least distance of vx, vout and every bottom plate from either rail, from the end of the first sampling phase on | at least 150 mV |
| kick_error_uv | input-referred offset that the comparator's kickback leaves between vout and hold | at most 122 uV, a quarter LSB |

The comparator compares vout with hold, a node of its own that carries 33 units of the unit's geometry, the capacitance that vout sees, and that is reset to vcm and released by a copy of vout's top-plate switch. Both inputs therefore take the same top-plate injection and the same kickback from their M4 when compare rises, and only the difference decides.

The post script (`python3 -m fogsize.benches.conversion post`) reads the waveforms that the deck writes and prints these, with each code, the net of least headroom, and the terms of the offset budget, each on vout, on hold and on their difference:

- injection: the step when reset falls, before sample falls (injection_mv, injection_hold_mv, injection_difference_mv);
- reset residue: the largest difference of vout and hold just before any top-plate release (reset_difference_mv);
- kick: the step across the compare edge at the trial whose vout lies nearest hold (kick_mv, kick_hold_mv, kick_difference_mv), read 20 ns after the edge and again just before the first side fires;
- kick error: the gap between vout and hold before the edge at which their difference after it is zero, found between the nearest trials on either side of hold at both instants, the worse of the two, and referred to the input by the LSB as vout sees it (kick_error_uv). A difference that only scales with the gap, as M4's gate capacitance on each side makes it, moves no decision and gives no kick error;
- the LSB as vout sees it, 1/512 of vout's step at the MSB trial (lsb_mv).

The first sampling phase is left out of the headroom because it pulls the top plates from the arbitrary levels of the initial operating point.

The compare window agrees with the hand calculation from the sequencer's ticks: 11 ticks of 96.15 ns give 1057.7 ns in 10-bit mode and 8 ticks of 138.9 ns give 1111.1 ns at `bits = 6`, which is what the bench prints. The headroom is set by vx at the input near vrefp, where vx falls to about vcm - (vin - vrefn) = 0.41 V, and the bench prints 418 mV.

## Results

From `signoff sim signoff/adc_core.toml conversion --schematic` on the schematics of the first-cut sizes that commit bb482da holds (M4 10.1 by 5.05 um, C1 2.10 pF, the hold load on the comparator's reference input).

| corner | mode | codes | ideal | code error | compare window | headroom | kick error |
|---|---|---|---|---|---|---|---|
| tt | 10 bit | 24, 520, 1000 | 24, 520, 1000 | 0 LSB | 1057.7 ns | 418 mV (vx) | 1.2 uV |
| ss_cold | 10 bit | 21, 516, 998 | 24, 520, 1000 | 4 LSB | 1057.7 ns | 341 mV (vx) | 16.3 uV |
| ff_hot | 10 bit | 24, 520, 1000 | 24, 520, 1000 | 0 LSB | 1057.7 ns | 387 mV (term_lsb) | 0.5 uV |
| tt | 6 bit | 1, 32, 62 | 1, 32, 62 | 0 LSB | 1111.1 ns | 418 mV (vx) | 1.3 uV |
| ss_cold | 6 bit | 1, 32, 62 | 1, 32, 62 | 0 LSB | 1111.1 ns | 417 mV (vx) | 26.1 uV |
| ff_hot | 6 bit | 1, 32, 62 | 1, 32, 62 | 0 LSB | 1111.1 ns | 418 mV (vx) | 0.3 uV |

Every row holds. Before the hold load the comparator's reference input was the vcm port, and every code lay 29 to 55 LSB below its ideal code, mostly from the kickback onto the floating vout (the previous commit's version of this note). With the hold load the codes are exact at tt and ff_hot. At ss_cold in 10-bit mode they lie 2 to 4 LSB low, from the reset residue below.

### After the sizer's iteration

With the sizes that the sizer's ngspice iteration chose (C1 0.917 pF, M4 8.20 by 4.15 um, the top-plate switches n 1.59 and p 30.06 um wide, C_S trimmed for 14.8 fF on vx; the sizing note, section Iteration), in the spec check of the clean-clone CI run of commit 4d37478:

| corner | mode | codes | ideal | code error | compare window | headroom | kick error |
|---|---|---|---|---|---|---|---|
| tt | 10 bit | 24, 520, 1000 | 24, 520, 1000 | 0 LSB | 1057.7 ns | 418 mV (term_lsb) | 13.9 uV |
| ss_cold | 10 bit | 24, 520, 1000 | 24, 520, 1000 | 0 LSB | 1057.7 ns | 296 mV (vx) | 15.6 uV |
| ff_hot | 10 bit | 24, 520, 1000 | 24, 520, 1000 | 0 LSB | 1057.7 ns | 401 mV (term_lsb) | 18.8 uV |
| tt | 6 bit | 1, 32, 62 | 1, 32, 62 | 0 LSB | 1111.1 ns | 421 mV (vx) | 13.4 uV |
| ss_cold | 6 bit | 1, 32, 62 | 1, 32, 62 | 0 LSB | 1111.1 ns | 419 mV (vx) | 14.9 uV |
| ff_hot | 6 bit | 1, 32, 62 | 1, 32, 62 | 0 LSB | 1111.1 ns | 424 mV (vx) | 18.2 uV |

Every code is exact now, at ss_cold in 10-bit mode too, where the first cut converted 2 to 4 LSB low: the iteration widened the top-plate switches 1.78 times for the reset residue, which fell from 1.316 mV to 0.090 mV at ss_cold. The kick on each input is 43, 32 and 59 mV at tt, ss_cold and ff_hot, against 56, 42 and 75 mV with the first cut, because M4's gate shrank from 51 to 34 um2. The kick error lies at 13 to 19 uV in every run, against 0.3 to 26 uV with the first cut, all under the 122 uV of the kickback row. It grew at tt and ff_hot although the kick is smaller; we have not separated why, and the wider top-plate switches, whose injection vout and hold receive through different charges, are one candidate.

### With hold's trim unit

hold's 33rd unit is now drawn 4.68 um a side, C_U + C_PX/32 with the sizer's C_PX of 14.79 fF (the note "DAC switches and hold load layout"), where all 33 were units before. In the spec check of the clean-clone CI run of commit f3897e2 every code is still exact and the kick error is 2.77, 10.06 and 2.96 uV at tt, ss_cold and ff_hot in 10-bit mode, and 2.27, 7.89 and 2.45 uV in 6-bit mode.

This explains the growth above. Before the trim, hold's capacitance lay 0.0287 % below vout's on the schematic, and the kick of 43 and 59 mV at tt and ff_hot through a gain of 0.822 and 0.803 predicts 15.0 and 21.1 uV from that difference, against 13.9 and 18.8 uV in the bench. With the trim the difference is 0.0034 %, which predicts 1.8 and 2.5 uV, against 2.77 and 2.96 uV. At ss_cold the reset residue adds its own share in both runs.

### On the core's extraction

signoff now runs the bench on adc_core's extraction, with C_S and hold's trim from the trim rounds (the note "Core layout"). In a run of signoff's spec check on the tree of the commit that brought the core into signoff's configuration, the least headroom is 371.6 mV (ss_cold, 10-bit mode), the compare window 1057.7 ns in 10-bit mode, and in 10-bit mode the worst conversion lands one code below its ideal code at each corner (code_error 1 LSB; at ss_cold all three inputs do), while in 6-bit mode every code is exact. The kick error is 7.0, 159.7 and 62.3 uV at tt, ss_cold and ff_hot in 10-bit mode and 12.2, 35.5 and 65.1 uV in 6-bit mode; the 159.7 uV at ss_cold is past the kickback row, and the core layout note, section Kickback, sets it beside what the capacitance difference predicts. Its 10-bit run at ss_cold took 232 s of analysis, where all six runs on the schematic took 679 s (clean-clone CI run of commit 4d37478).

## Offset budget

The code error is an offset as much as a linearity figure. We hold it to the sum of the terms that the schematic leaves, each on vout and turned into LSB by the bench's lsb_mv in 10-bit mode, with the comparator's own offset, which the schematic has no mismatch to show.

| term | how it was found | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| injection difference | injection_difference_mv | 0.042 mV, 0.11 LSB | 0.047 mV, 0.12 LSB | 0.041 mV, 0.11 LSB |
| reset residue | reset_difference_mv | 0, 0 LSB | 1.316 mV, 3.41 LSB | 0, 0 LSB |
| kick error | kick_error_uv, worse mode, over 488 uV a 10-bit LSB at the input | 1.3 uV, 0.003 LSB | 26.1 uV, 0.05 LSB | 0.5 uV, 0.001 LSB |
| comparator offset, 3 sigma | three times the 2 mV of the offset_sigma row | 6 mV, 15.96 LSB | 6 mV, 15.53 LSB | 6 mV, 16.47 LSB |
| sum | | 16.1 LSB | 19.1 LSB | 16.6 LSB |

With the iteration's sizes (the CI run above; 10-bit LSB of 0.401, 0.409 and 0.392 mV on vout) the terms are: injection difference 0.067, 0.046 and 0.017 mV, or 0.17, 0.11 and 0.04 LSB; reset residue 0, 0.090 mV (0.22 LSB) and 0; kick error 0.03, 0.03 and 0.04 LSB; comparator offset, 3 sigma of 2 mV, 14.96, 14.66 and 15.30 LSB; sum 15.2, 15.0 and 15.4 LSB at tt, ss_cold and ff_hot.

The code_error row takes the worst corner's sum of the first cut rounded up, 20 LSB, where it was 75 LSB before the hold load; with the iteration's sizes the worst sum is 15.4 LSB, and the row is left at 20 LSB. What the comparator's offset is in the core, against the comparator bench's 1.33 mV of 40 samples (the note "Comparator bench", section Offset), has two more parts. M4's threshold mismatch changes its channel charge and so the kick on its own side, about 2/3 C_ox W L / C_vout = 0.16 of M4's own term, which raises M4's 0.84 mV to about 0.98 mV. The hold load and vout's capacitance differ in the kit's mismatch by a few hundredths of a percent, a few tens of microvolts of the 42 to 75 mV kick. Both lie inside the 2 mV that the budget takes.

The vout and hold steps themselves are large: the kick is 56 mV at tt, 42 mV at ss_cold and 75 mV at ff_hot on each input, against 17, 12 and 23 mV with the 5 by 2.5 um M4 before, because M4's gate grew four times for the offset row. Each input stays more than 300 mV from either rail through it.

The reset residue is the largest term after the offset, and it comes from the top-plate switch. With the sampling phase's 1.54 us for the reset, vout and hold settle from the previous conversion's levels with a time constant of about 300 ns at ss_cold; a deck of hold_array and its switch alone at ss_cold, run once outside signoff and not committed, gave 278 ns. The sizer took about 120 ns from the on-resistance of a 1 um wide pfet scaled to 16.94 um; the wide device conducts less per micron at vcm with 1.62 V of supply. Vout starts the reset about 136 mV from vcm, hold about 2 mV, so vout is left about 1.3 mV above hold when the top plates open. With the first cut the residue stayed in the budget. The sizer's iteration now widens the top-plate switches until the residue at ss_cold is under a quarter LSB, and holds them there (above).

As a hand calculation: M4 leaves the linear region with its source at 0 for saturation with its source at V_R1 when compare rises, and its channel returns charge to its gate. The previous version of this note found about 33 fC for the 12.5 um2 gate at tt; scaled to the 51 um2 gate that is about 135 fC, onto about 1.75 pF on vout (33 units, C_S and M4's own gate), or 77 mV against the 56 mV the bench reads. The scaling keeps M4's bias of the previous design, while M4 now carries about four times the current at a lower V_R1; the hand value is meant to catch a factor of 2, not to predict the step.

## Simulation settings

The run needs tighter settings than ngspice's defaults, and each was found by a failure:

- reltol = 1e-4. The top plates float through the conversion, and Newton's tolerance on them is a charge error. At 1e-3 the code of the mid-scale input at tt moved by up to 13 LSB with the largest time step allowed.
- chgtol = 1e-16 C. With the default 10 fC, a latch node of a few fF can jump between time points without the truncation check seeing it. With long steps the flip-flop of the comparator changed state with no clock edge, and the input near vrefp converted to 31 instead of 59 at ff_hot in 6-bit mode.
- Event timing. ngspice advances Icarus at every converged time point before it accepts the point, and Icarus cannot step back, so a point refused after Icarus has seen an event prints "time reversal" and voids the run. The master clock, the sequencer's reset and a strobe that takes the decision therefore come from a d_source file that the deck's control section writes, all within a nanosecond of each tick, and a guard corner half a nanosecond before each tick keeps the step onto it short. The clock is a narrow pulse so its falling edge shares the guard. The sequencer comes after the bridges in the deck, which may still refuse a point when it is called.

## Cost

In the run above each 10-bit run took 111 to 114 s of ngspice analysis and each 6-bit run 67 to 73 s, 551 s or about 9.2 minutes of CPU for the six runs, with five runs sharing eight cores. That is far past the 3 minutes the bench was given. The cost is the tolerances above, which were all needed for a right answer, on about 330 transistors. It stands in signoff/pending.
