# Core layout

fogsize/layout/adc_core.py places and routes dac_array, hold_array, dac_switches and the comparator, and writes layout/adc_core.tcl, held equal to a fresh render by signoff. `make layout` draws it last, from the cells that Magic wrote before it.

![adc_core layout](adc_core_layout.png)

The picture is drawn by `make picture` from build/layout/adc_core.gds.

## Floor plan

- dac_switches lies along the bottom. Its bit inputs leave at the core's bottom edge, and its reference, vcm, control and supply pins sit at the core's right edge.
- The array stands above the strip, mirrored, so that its vx joint and vout bus face the middle of the strip, where the top-plate switches are. Its vx joint lies straight over vx's switch. hold_array stands on the other side of the axis through the middle of vout's and hold's switches, with its bus as far right of the axis as vout's bus is left of it.
- The comparator stands over both, centred on that axis.
- The core measures 757.7 by 212.8 um, 161231 um² by signoff's figure, past the core_area stretch row's 50000 um² (signoff/pending).

## Routing

- Each bottom-plate net rises from its exit on metal3 to a metal2 track of its own in a channel over the strip, runs along it to the array's bus and rises up that bus on metal3. The tracks cross vx, vout and hold only where those rise on metal5 between the arrays, and the MSB side's tracks all do, as the MSB switches lie right of the top-plate switches and the array's buses at its left.
- Under those risers a vss plate on metal4 covers the whole channel, one plate under vx and vout and one under hold, either side of vdd, each tied to the dummy chain of the array beside it where that chain meets its ring. Without the plates each crossing put 0.04 to 0.06 fF between an MSB bit's net and vout, and as much to vx and hold, alike for every bit, which made bit 5 0.1 % heavy against bits 6 to 9: with C_S trimmed, the MSB carries came out -0.04 to -0.12 LSB. With them, 0.007 fF is left for bits 5 to 8 and 0.021 fF for bit 9, whose track is the lowest, next to the risers' via4 pads; the first track now lies 3 um over the strip, 1 um further than before.
- vx rises on metal5 from its switch to the lowest point of the array's vx joint, 42 um over the channel and the array's two lowest rows, where it crosses vout's straps.
- vout and hold rise on metal5 from their switches as a pair mirrored about the axis, jog outward together over the arrays and rise to the comparator's inputs. Each has a branch of the same length to its own array's bus. vdd rises on metal4 up the axis between them, from the strip's vdd track to the comparator's.
- vss joins the strip's ring, the arrays' rings and the comparator's ring through metal1 bridges.
- compare and decision leave the comparator on metal4 at the core's top edge.
- Every port is labelled on metal in the top cell, and vout, vx and hold are labelled there too, on their metal5 routes.

## Checks

signoff judges the core as it judges the other cells. A run of `signoff run signoff/adc_core.toml --only drc,lvs,pex,spec,rebuilt` on the tree of this commit gave:

| check | result |
|---|---|
| drc | no violation |
| lvs | 465 devices and 20 ports match |
| pex | 5145 fF of wiring |
| area | 161231 um² |

The guard-ring check (`make guard`) runs on adc_core too and finds 164 MIM devices inside closed vss rings. tests/test_core_layout.py holds the pair's mirror image, vx's straight rise, a track for each bottom-plate net, the riser shields, the labels and the placement.

## Trims from the extraction

C_S and hold's trim unit are sized from the core's extraction at tt, in rounds of `make trim`: signoff's extraction of the core and the linearity bench's nominal weights at tt on it (`signoff sim signoff/adc_core.toml linearity --corner tt --samples 0`) go to `python3 -m fogsize trim`, which records the round in design/trim.toml and chooses the corrections that the sizer applies on the next render.

- C_S: the sizer's trim function (fogsize.sizer.array.bridge_trim, the one the sizer's iteration runs on the schematic) takes the bench's bit weights and the extraction's capacitance between vx and vout, over the unit as the extraction gives it (bottom5 to vout), and gives the parasitic C_PX on vx. The sizer then draws C_S's MIM for (32 C_U + C_PX) / 31 with the extraction's wiring counted: 2.93 fF beside each unit, from its bottom-plate wiring to its own top net, and 7.06 fF beside C_S, from the wiring of vx and vout.
- hold: the extraction's |C(vout) - C(hold)|, with vx floating and every other net held, MOSFETs left to their models (the hold_balance bench, row hold_balance of our configuration, at most 0.6 fF at tt), is added to what the sizer's reckoning of vout asks of the trim unit, round by round.
- A round stops the loop when every nominal 32-code carry lies within 0.05 LSB and the hold difference within 0.6 fF; the corrections then stay as they are.

| round | C_S (um) | trim (um) | C_PX (fF) | carry 31/32 | worst carry | C(vout) - C(hold) |
|---|---|---|---|---|---|---|
| 1 | 4.76 x 4.76 | 4.68 x 4.68 | 104.64 | -0.671 | -0.687 at 767 | 13.28 fF |
| 2 | 4.67 x 4.73 | 5.28 x 5.28 | 104.06 | +0.014 | +0.014 at 287 | 1.67 fF |
| 3 | 4.70 x 4.70 | 5.36 x 5.36 | 104.15 | +0.021 | +0.021 at 863 | 0.85 fF |
| 4 | 4.70 x 4.70 | 5.39 x 5.39 | 104.15 | +0.021 | +0.021 at 863 | 0.26 fF, held |
| 5 | 4.70 x 4.70 | 6.24 x 4.66 | 104.15 | +0.021 | +0.021 at 863 | -4.04 fF |
| 6 | 4.70 x 4.70 | 5.82 x 4.66 | 104.15 | +0.021 | +0.021 at 863 | 0.31 fF, held |
| 7 | 4.70 x 4.70 | 5.82 x 4.66 | 104.15 | +0.021 | +0.021 at 863 | 0.31 fF, held |

Round 1 was drawn with the sizes of the schematic's iteration and the riser shields above. In rounds 1 to 4 the trim unit was square, and hold_array took its pitch from its widest device, so each larger trim moved every hold unit away from its neighbours and the hold block grew from 4373 to 5045 um². From round 5 the trim keeps the unit's length, 4.66 um, and takes the rest in its width, and only the dummy column's gap widens for it, so the hold units keep the array's pitch (4337 um²). That change moved hold by 4.3 fF, which round 6 took back. Rounds 1 to 6 ran the same commands one at a time; round 7 is `make trim` run whole on the drawing of round 6, and it changed nothing.

- vx's extracted parasitic is 104.15 fF, 2.117 units of the extraction's 49.20 fF unit, against the 14.8 fF that the schematic's iteration found. The extraction's capacitors put 93.6 fF on vx beside its units and C_S (65.5 fF to vss, 13.4 fF to vcm, 7.2 fF to the reset switch's gate), and the other 10.5 fF are the junctions and overlaps of vx's reset switch, which ngspice's models hold. On the schematic the same switch showed 14.8 fF.
- That moved C_S from 4.76 um a side (48.22 fF of MIM, drawn for the schematic's 14.8 fF) to 4.70 um (47.05 fF), and with its 7.06 fF of wiring the bridge from 1.1255 to 1.0998 units, where 1.1006 are asked. The LSB side's 2.2 % excess at 31/32 went with it (-0.67 LSB to +0.02 LSB).
- hold's trim unit went from 4.68 by 4.68 um (the schematic's value) to 5.82 by 4.66 um, 11.76 fF more than the MIMs alone ask.

## Figures on the extraction

From the run of signoff's spec check named under Checks, all rows on the core's extraction:

| row | worst | where | limit |
|---|---|---|---|
| dnl | 0.498 LSB | ff_hot, sample 38 of 40 | 0.9 |
| inl | 0.295 LSB | ff_hot, sample 38 of 40 | 1.5 |
| enob (stretch) | 9.38 bit | tt, sample 40 of 40 | at least 9 |
| core_power | 4.11 uW | ff_hot (3.52 uW at least) | 10 |
| headroom | 371.6 mV | ss_cold, 10-bit mode | at least 150 |
| compare_window | 1057.7 ns | 10-bit mode | at least 1000 |
| kickback | 159.7 uV, missed | ss_cold, 10-bit mode | 122 |
| code_error | 1 LSB | 10-bit mode, every corner | 20 |
| msb_carry_error | 0.0017 LSB | ff_hot | 0.1 |
| hold_balance | 0.31 fF | tt | 0.6 |

In 10-bit mode the worst conversion lands one code below its input's ideal code at each corner, and at ss_cold all three do, as the inputs lie half an LSB inside their codes and the comparator's offset with the reset's injection difference (0.17 mV at vout at ss_cold, 0.44 LSB) moves the transitions by more than that; the code_error row holds such offsets to 20 LSB.

### Kickback

The kick error that the capacitance difference predicts is the difference over vout's capacitance, times the kick on each input, over vout's step for a step at the input (the bench's LSB at vout over the ideal LSB). The difference is taken at each corner's MIM edge (hold_balance at the cap corner), the kick and gain from the conversion bench's 10-bit run at the same corner:

| corner | C(vout) - C(hold) | kick | gain | predicted | bench, 20 ns after the edge | bench, before the first side fires |
|---|---|---|---|---|---|---|
| tt | 0.314 fF | 36.8 mV | 0.770 | 8.5 uV | 2.0 uV | 7.0 uV |
| ss_cold | 0.052 fF | 27.5 mV | 0.790 | 1.0 uV | 36.5 uV | 159.7 uV |
| ff_hot | 0.575 fF | 49.7 mV | 0.747 | 22.4 uV | 61.9 uV | 62.3 uV |

At tt the bench and the prediction agree. At ff_hot and ss_cold the bench finds more than the capacitance difference explains, and at ss_cold the reading just before the first side fires is past the kickback row's 122 uV, which stays in signoff/pending. Read off the same run's waveforms at ss_cold (`signoff sim signoff/adc_core.toml conversion --corner ss_cold --at bits=10 --samples 0`), the difference between vout and hold moves by at most 2.2 uV from 100 ns to 500 ns after the edge at each of the nine trials within 1 mV of hold, and moves in the last 180 ns before the first side fires, by -0.073 mV at the trial 0.017 mV above hold and by -0.017 mV at the trial 0.057 mV below it, the pair that brackets the trip point. In those 180 ns both inputs fall by about 0.8 mV as M4's drains fall, and vout falls further than hold at both trials. The decisions of that pair follow their gaps' signs: at the trial 0.017 mV above hold the vout side's edge came first (680.48 ns against 680.70 ns after compare rose), at the trial 0.057 mV below it the hold side's (680.66 against 680.68 ns). The whole trip point, the comparator's offset with the kick, therefore lies between -0.057 and +0.017 mV at vout, -73 to +22 uV at the input, while the reading just before the first side fires puts the kick's trip gap alone at 0.126 mV at vout, outside that bracket. Taking the mean of the difference over the ramp, from 20 ns after the edge to the first side's firing, in place of its value at either instant, the same pair gives a trip gap of -0.018 mV, 22.6 uV at the input. Which reading stands for the decision, and what part of the late move comes from the comparator's own layout, was not settled in this issue; the bench still takes the worse of its two readings, as it did on the schematic, and the kickback row stays open with its figure.

## Cost

From the clean-clone CI run of commit bd42775 (eight cores, six of them given to it): signoff's spec check took 743 s and its faults 1319 s. On the core's extraction the conversion bench took 1013 s of analysis over its six runs (679 s on the schematic), the supply bench 596 s over its three, the linearity bench 368 s of CPU over its 120 runs (3.1 s a run), the hold_balance bench and the array_weights bench under a second each. Of the faults, cs_equals_cu and open_bottom_plate_dnl each took about 6.5 minutes, a layout build and the linearity bench's 120 runs on the extraction (379 and 385 s of CPU), beside c1_quarter's 21.8 minutes. The same commit under `taskset -c 0,1` took 64.7 minutes, past the 60 of the architecture's CI budget (spec check 33.1 minutes, faults 28.6 minutes), which signoff/pending recorded as ci:two_core_budget until the noise bench's cheaper decisions brought the two-core run of commit b703bda, with the carry bench, to 49.7 minutes (the note "CI budget").
