# Linearity bench

The linearity bench gives the binding rows dnl and inl and the stretch row enob. Signoff runs it once for each of 40 fixed-seed mismatch samples at tt, ss_cold and ff_hot, 120 runs, each a separate process (`python3 -m fogsize.benches.linearity`, a command bench on adc_core). Until adc_core has a layout, signoff runs it on the adc_core schematic, as the dnl/schematic, inl/schematic and enob/schematic items; the rows themselves stay in signoff/pending until the extracted core gives them.

## Method

One ngspice process reads signoff's header (models, corner, sample) and netlist and measures the weight of every bit group and of vin at vout, about vout = vcm, where every decision of the converter is made.

- vx, vout and hold float in the core. The deck holds each near vcm through 100 MOhm, which sets the operating point and is an open circuit at 100 kHz. The bench checks that the operating point puts both within 50 mV of vcm, and fails otherwise.
- Reset, sample and compare are low, so the top plates float, the comparator precharges and every group rests on vrefn until its bit is raised.
- For each group, its bit is raised (its bottom plate moves to vrefp), and an .ac at 100 kHz with 1 V on vrefp gives the group's weight as the real part of v(vout). vin's weight comes the same way with sample high and 1 V on vin, and the total with 1 V on vrefn and every bit low.
- The weights are simulated responses, never capacitor values read from the netlist, so any coupling between vout and vx counts.
- Before the groups, the same .ac with 1 V on vrefp and every bit low gives a baseline, which is taken off each group's weight. On an extraction vrefp's wiring reaches vout whichever bit is raised, while in a conversion vrefp stands still. On the schematic the baseline is about 1e-12 of a volt. On the first extraction of adc_core it was 0.195 LSB, and without it the bench gave 3.71 LSB of DNL at code 511 at tt where the weights alone give 1.12 LSB (the note "Core layout").
- ngspice puts 1e15 ohm from every node to ground (`.option rshunt`), so that a bottom plate that has lost its switch still has a DC path and the operating point is found. At 100 kHz that is far above the impedance of every capacitance that the weights are made of (1.6e9 ohm for 1 fF). Without it, a netlist with one floating plate left vout at 0.62 V and the bench stopped on its bias check; with it the same netlist gives 32.98 LSB of DNL at code 511 on the schematic at tt, a missing unit of bit 9 (tests/test_linearity.py), and the clean schematic's weights move by less than one part in a million.
- The behavioural SAR loop (fogsize/behavioural.py) turns the weights into transitions, and DNL and INL against the end-point line. ENOB comes from a coherent FFT of 4096 conversions of a sine of 67 cycles at 0.999 of full scale, with 150 uV rms of comparator noise, the noise row's limit, on every decision, drawn from a generator of seed 1.

The bench prints dnl_lsb, inl_lsb and enob_bits, the code of the worst DNL and INL (dnl_code, inl_code), and vin_units, vin's weight in units of the 33 unit capacitors that vout sees. With the MSB termination on vrefn (review DR-4), vin must weigh 32 of them. A missing node or port, a garbled netlist, a failed measure or an ngspice error exits non-zero with a message that names it (review DR-9), and the tests in tests/test_linearity.py run each of these.

## Results on the schematic

From `signoff sim signoff/adc_core.toml linearity --schematic --corner tt,ss_cold,ff_hot --samples 40` on the schematics with the sizes of the sizer's iteration, before the trims from the core's extraction, summarised then into design/linearity.toml by `python3 -m fogsize.benches.linearity summary`.

| corner | worst DNL of 40 | its sample and code | median DNL | worst INL | least ENOB | vin's units |
|---|---|---|---|---|---|---|
| tt | 0.430 LSB | 29, 511 | 0.182 LSB | 0.243 LSB | 9.40 bit | 31.997 to 32.002 |
| ss_cold | 0.421 LSB | 29, 511 | 0.177 LSB | 0.239 LSB | 9.40 bit | 31.990 to 31.995 |
| ff_hot | 0.438 LSB | 29, 511 | 0.185 LSB | 0.248 LSB | 9.40 bit | 31.997 to 32.002 |

All three rows hold on the schematic: DNL at most 0.9 LSB, INL at most 1.5 LSB and ENOB at least 9.0 bits. The worst sample is the same at each corner because signoff's samples draw the same mismatch at each corner. The ENOB of 9.40 bits is set by the 150 uV of comparator noise the bench assumes, which alone takes an ideal converter to 9.46 bits.

The sizes are those that the sizer's ngspice iteration chose (the sizing note, section Iteration). With the first-cut sizes of commit bb482da the same run gave a worst DNL of 0.578 to 0.586 LSB (sample 16, code 511), a median of 0.314 to 0.316 LSB and a worst INL of 0.354 to 0.357 LSB. The fall comes from C_S: the first cut drew it for no parasitic on vx, and the LSB group weighed 0.65 % less than half of the next group, because the top-plate reset switch of vx loads vx with its drain junction and overlap, about 0.19 of a unit as the weights showed. That put 0.20 LSB at every 32-code carry and at 511/512 in the schematic without mismatch. The iteration now trims C_S from the nominal weights at tt, (32 C_U + C_PX) / 31 with C_PX 14.8 fF, and the weights run of its chosen candidate (tt, no mismatch, in build/iteration/iteration_4 of that `make size`) gives a carry of 0.026 LSB at 31/32 and a worst DNL of 0.026 LSB without mismatch. The trim rounds on the core's extraction have since drawn C_S for the extracted value (the note "Core layout").

`python3 -m fogsize weights` runs the same trim on an extraction's capacitors. On signoff's extraction of dac_array alone in the clean-clone CI run of commit 4d37478 (build/signoff/adc_core/netlists/dac_array.spice there), it gives a bridge of 1.0751 units between vx and vout, where 1.0420 are drawn, because the wiring of vx and vout couples them, and a parasitic on vx of 0.912 units, from which the trim asks for a bridge of 1.0617 units. Without mismatch that extraction has -0.380 LSB at 31/32 and -0.574 LSB at 511/512. The array alone lacks the top-plate switch of vx in dac_switches, whose junction and overlap add about 0.32 units on the schematic, and the bottom-plate wiring to the switches, so C_S is not trimmed from it: the adc_core layout trims it from its own extraction with the same function. Of the 0.57 LSB at 511/512, 0.19 LSB stayed after that trim, an error of the MSB bits' own weights from the coupling of their bottom-plate lines to vout; the array now draws vss guard lines beside those lines, and the array_weights bench holds what a trim leaves at the MSB carries to 0.1 LSB (the array's note, "Weights on the extraction").

## Results on the extraction

signoff now judges the three rows on adc_core's extraction. From `signoff sim signoff/adc_core.toml linearity` on the extraction of the commit that wrote design/linearity.toml, with C_S and hold's trim from the trim rounds (the note "Core layout", section Trims from the extraction), summarised into that file:

| corner | worst DNL of 40 | its sample and code | median DNL | worst INL | least ENOB | vin's units |
|---|---|---|---|---|---|---|
| tt | 0.397 LSB | 38, 511 | 0.162 LSB | 0.252 LSB | 9.38 bit | 31.991 to 31.995 |
| ss_cold | 0.419 LSB | 37, 511 | 0.208 LSB | 0.286 LSB | 9.41 bit | 31.972 to 31.979 |
| ff_hot | 0.498 LSB | 38, 511 | 0.193 LSB | 0.295 LSB | 9.38 bit | 31.990 to 31.994 |

Without mismatch the extraction's worst carry at tt is +0.021 LSB (the last trim round), so the worst of 40 is again the largest MSB mismatch at 511/512. It lies below the schematic's at tt and ss_cold and 0.06 LSB above it at ff_hot. C_S is trimmed at tt, and the wiring beside the MIMs does not follow their edge loss at the other cap corners (on the array alone the untrimmed 31/32 carry moves by 0.044 LSB between the high and low cap corners, by the array_weights bench); the nominal weights at ss_cold and ff_hot were not run here. vin weighs 31.97 to 31.99 of the 33 units, a little less than on the schematic, because the extraction's wiring on vout and vx does not sample vin.

## Second methods

| figure | second method | where |
|---|---|---|
| weights | ratios of the weights within each side of the bridge against the ratios of the MIM areas of design/sizes.toml, within 0.02 %; across the bridge within 2 %, since the vx parasitic counts there | `test_the_schematic_weights_follow_the_mim_areas`, tt, no mismatch |
| vin's weight | 32 of 33 units within 0.01 unit | the same test |
| DNL | code density of a noiseless slow ramp at 16 samples a code against DNL from the transitions on the same weights, within 1.5/16 LSB for C_S = 32/31, 1 and 33/31 units | `test_code_density_agrees_with_the_transitions` |
| DNL | the C_S = C_U hand case: +0.94 LSB at every 32-code carry with ideal units; the bench gives +0.941 LSB at a code that is 31 modulo 32 | `test_the_bridge_equal_to_the_unit_gives_the_hand_case` |
| ENOB | ideal weights against the hand value: 141 uV of quantisation noise and 150 uV of comparator noise give 206 uV against a sine of 177 mV rms, 58.7 dB or 9.46 bits; the bench gives 9.46 within 0.03 bits, and 10.0 bits with no noise | `test_enob_of_ideal_weights_against_the_hand_value` |

## Large floating steps

Weights from large steps at a floating vout would carry M4's gate capacitance, which changes along the quarter volt that the MSB group moves vout (review DR-16). `python3 -m fogsize.benches.linearity steps` measures both ways on one header and netlist, once, at ss_cold sample 1 of the first-cut run of commit bb482da. The steps deck releases vout and vx after a hold at vcm and raises and lowers each group in turn.

| figure | about vcm (the bench) | large floating steps |
|---|---|---|
| largest difference of a bit weight, scaled to bit 9 | | 0.24 % |
| DNL at 511/512 | -0.063 LSB | -0.792 LSB |
| worst DNL | +0.234 LSB | -0.792 LSB |

A 0.24 % difference in weights moves the mid-scale carry by 0.73 LSB, in line with the review's reckoning of 0.5 LSB for 0.1 % at 511/512, and it is why the bench measures about vcm. That run was on the first-cut sizes of commit bb482da, with M4 10.1 by 5.05 um from the offset sizing (the note "Comparator bench", section Offset), and its larger gate gives a larger difference here than the 0.10 % that the 5 by 2.5 um M4 of the previous commit gave. In a conversion each decision is taken with vout near vcm, where the gate holds the charge it held when the top plates were released, so the nonlinear gate moves no transition.

## Sizer comparison

The sizer estimates a worst DNL of 40 samples of 0.587 LSB from its own numpy draws, seeds 1 to 40, with the kit's MIM mismatch per unit area and no parasitic on vx, and a median of 0.18 LSB. With C_S trimmed the schematic has almost no systematic error left, and the bench's median of 0.177 to 0.185 LSB agrees with the sizer's median. The bench's worst of 40 is 0.421 to 0.438 LSB, 0.15 LSB below the sizer's. The two worst figures come from different draws (numpy against the kit's mismatch models in ngspice), and the worst of 40 is set by the single largest MSB mismatch at 511/512, so they differ by more than the medians do. Before the trim the bench's worst of 40 lay within 2 % of the sizer's, but only because the systematic 0.2 LSB at 511/512 added to the worst kit sample: run once outside the sizer on its own draws with that parasitic (0.19 of a unit on vx, on the first-cut sizes), the sizer's worst stayed at 0.56 LSB while its median rose from 0.18 to 0.33 LSB. The sizer's figure is therefore the more pessimistic of the two, and C_U is not resized on the bench's figure.

## Cost

Each run costs 1.3 to 2.3 s of ngspice CPU with the library load (0.5 to 1.1 s of analysis) and 0.01 s of post, within the 5 s each run was given (review DR-8). The 120 runs of the first-cut run of commit bb482da took 181 s of ngspice CPU in all, with Python's start, about 0.7 s a run, on top. Each run prints its step times: ngspice, post and the total of the process with ngspice. On the core's extraction each run costs about 3.1 s of CPU in all, 368 s over the 120 runs of the clean-clone CI run of commit bd42775.

## Fault

cs_equals_cu (tests/faults/cs_equals_cu.patch) gives the bridge the unit's geometry where the cells are rendered and where the array's layout is written, so that a resize leaves the patch applicable, and signoff's faults check redraws the layout with `make layout` and expects the dnl row on the core's extraction to fail. By the hand case above it puts about +0.94 LSB at every 32-code carry on the schematic; on the extraction, C_S trimmed for 2.1 units of parasitic on vx falls to 1 unit with its wiring still beside it, and that moves the carries by much less: without mismatch at tt the bench gives +0.456 LSB at every 32-code carry, where the trimmed core has +0.021 LSB. With mismatch the row still fails, but only just: in a run of signoff's faults check on this commit's tree the worst of 120 was 1.017 LSB at ss_cold, sample 30, and only 2 of the 120 values lay past 0.9 LSB. The architecture's reckoning of +0.94 LSB assumed a C_S with no wiring beside it; here 7.06 fF of wiring beside C_S stays when its MIM takes the unit's size, which takes half the fault's error away.

open_bottom_plate_dnl (tests/faults/open_bottom_plate_dnl.patch) is the patch of open_bottom_plate_lvs: the first unit of bit 9 loses its via to its line, and its bottom plate floats. Built with `make layout`, it must fail the dnl row on the extraction. In the same faults run all 120 values failed, from 32.58 to 33.52 LSB (ff_hot, sample 38). Without mismatch at tt the opened unit moves the DNL at code 511 from +0.021 to +33.01 LSB, bit 9's weight from 511.93 to 480.04 LSB, 31.89 LSB of the unit's 32: the floating plate still moves vout by about 0.1 LSB when its line moves, through the wiring that it still couples to. The deck's shunt gives the floating plate its operating point (section Method), so the bench prints the figure and exits cleanly.
