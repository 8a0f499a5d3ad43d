# Conversion bench

The conversion bench runs the whole analog core as a converter for the first time. The SAR sequencer (rtl/sar_sequencer.v) runs in Icarus Verilog inside ngspice through d_cosim and drives the adc_core schematic through three back-to-back conversions. It runs at tt, ss_cold and ff_hot, in 10-bit mode and with `bits = 6`, so signoff makes six runs.

## Inputs

Each input lies half an LSB inside a 10-bit code that is also eight codes into a 6-bit code, so its ideal code is clear in both modes.

| input | 10-bit code | 6-bit code | fraction of the range |
|---|---|---|---|
| near vrefn | 24 | 1 | 0.023908 |
| mid-scale | 520 | 32 | 0.508307 |
| near vrefp | 1000 | 62 | 0.977068 |

The fractions and the ideal codes come from the behavioural SAR loop (fogsize.behavioural.convert) on the nominal weights of the drawn units in design/sizes.toml, and are written into benches/conversion.sp when it is rendered. That loop is the second simulation of the code error. The input steps to its next level two ticks before each sampling phase.

## Figures

| figure | meaning | row of our configuration |
|---|---|---|
| code_error_lsb | worst distance of a converted code from its ideal code, in LSB of the mode | at most 75 LSB, the offset budget below |
| compare_window_ns | shortest time compare is high | at least 1000 ns |
| headroom_mv | least distance of vx, vout and every bottom plate from either rail, from the end of the first sampling phase on | at least 150 mV |

The post script (`python3 -m fogsize.benches.conversion post`) reads the waveforms that the deck writes and prints these, with each code, the net of least headroom, and three offsets: the step of vout when the top plates are released (injection_mv), the step of vout across the compare edge at the trial nearest vcm (kick_mv), and the LSB as vout sees it, taken as 1/512 of vout's step at the MSB trial (lsb_mv). The first sampling phase is left out of the headroom because it pulls the top plates from the arbitrary levels of the initial operating point.

The compare window is checked by hand against the sequencer's ticks: 11 ticks of 96.15 ns give 1057.7 ns in 10-bit mode and 8 ticks of 138.9 ns give 1111.1 ns at `bits = 6`, which is what the bench prints. The headroom is set by vx at the input near vrefp, where vx falls to about vcm - (vin - vrefn) = 0.41 V, and the bench prints 417 mV.

## Results

From `signoff sim signoff/adc_core.toml conversion --schematic` on the schematics of this commit (the sharpener's and the flip-flop keeper's hvt pfets 1 um long).

| corner | mode | codes | ideal | code error | compare window | headroom |
|---|---|---|---|---|---|---|
| tt | 10 bit | 0, 483, 962 | 24, 520, 1000 | 38 LSB | 1057.7 ns | 417 mV (vx) |
| ss_cold | 10 bit | 0, 491, 972 | 24, 520, 1000 | 29 LSB | 1057.7 ns | 399 mV (bottom3) |
| ff_hot | 10 bit | 0, 465, 945 | 24, 520, 1000 | 55 LSB | 1057.7 ns | 417 mV (vx) |
| tt | 6 bit | 0, 30, 60 | 1, 32, 62 | 2 LSB | 1111.1 ns | 417 mV (vx) |
| ss_cold | 6 bit | 0, 30, 60 | 1, 32, 62 | 2 LSB | 1111.1 ns | 416 mV (vx) |
| ff_hot | 6 bit | 0, 29, 59 | 1, 32, 62 | 3 LSB | 1111.1 ns | 418 mV (vx) |

Every code lies below its ideal code by about the same amount, which is an offset and not a linearity error. The input near vrefn converts to 0 at every corner because the offset is larger than its code, so for that input the error is clipped.

## Offset budget

The code error is an offset as much as a linearity figure, and the core has offsets that no binding row limits. We hold the code error to the sum of three terms, each referred to vout and turned into LSB by the bench's lsb_mv.

| term | how it was found | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| top-plate injection | vout step when reset falls, before sample falls (injection_mv) | 1.81 mV, 4.1 LSB | 1.15 mV, 2.6 LSB | 3.44 mV, 7.8 LSB |
| kickback | vout step across the compare edge at the trial nearest vcm (kick_mv) | 16.52 mV, 37.3 LSB | 11.94 mV, 26.7 LSB | 23.22 mV, 52.9 LSB |
| comparator offset, 3 sigma | three times the 2 mV of the offset_sigma row, to which M4 is sized | 6 mV, 13.5 LSB | 6 mV, 13.4 LSB | 6 mV, 13.7 LSB |
| sum | | 54.9 LSB | 42.7 LSB | 74.4 LSB |

The code_error row takes the worst corner's sum, 75 LSB. Both the injection and the kickback raise vout, so the converter reads low, as the results show. The schematic has no mismatch, so the measured error is the first two terms: 41.4, 29.3 and 60.7 LSB at tt, ss_cold and ff_hot, against 38, 29 and 55 LSB measured. The kickback is most of the budget. It is left as it is here and cancelled in the core by the comparator work, after which this budget and the row shrink.

By hand, M4 (5 by 2.5 um) leaves the linear region with its source at 0 for saturation with its source at V_R1 when compare rises. About 33 fC of channel charge returns to a vout of about 1.6 pF at tt, 20 mV against the 16.5 mV the bench reads. Half the channel charge of the 16.9 um top-plate pfet and its overlap feedthrough give about 3 mV against the 1.8 mV read.

## Simulation settings

The run needs tighter settings than ngspice's defaults, and each was found by a failure:

- reltol = 1e-4. The top plates float through the conversion, and Newton's tolerance on them is a charge error. At 1e-3 the code of the mid-scale input at tt moved by up to 13 LSB with the largest time step allowed.
- chgtol = 1e-16 C. With the default 10 fC, a latch node of a few fF can jump between time points without the truncation check seeing it. With long steps the flip-flop of the comparator changed state with no clock edge, and the input near vrefp converted to 31 instead of 59 at ff_hot in 6-bit mode.
- Event timing. ngspice advances Icarus at every converged time point before it accepts the point, and Icarus cannot step back, so a point refused after Icarus has seen an event prints "time reversal" and voids the run. The master clock, the sequencer's reset and a strobe that takes the decision therefore come from a d_source file that the deck's control section writes, all within a nanosecond of each tick, and a guard corner half a nanosecond before each tick keeps the step onto it short. The clock is a narrow pulse so its falling edge shares the guard. The sequencer comes after the bridges in the deck, which may still refuse a point when it is called.

## Cost

In the run above each 10-bit run took 98 to 104 s of ngspice analysis and each 6-bit run 70 to 75 s, 518 s or about 8.6 minutes of CPU for the six runs, with six runs sharing eight cores. That is far past the 3 minutes the bench was given. The cost is the tolerances above, which were all needed for a right answer, on about 330 transistors. It stands in signoff/pending.
