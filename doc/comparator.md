# Comparator bench

The comparator bench (`python3 -m fogsize.benches.comparator`) judges the rows resolution (at most 120 uV), decision_time (at most 1 us) and offset_sigma (at most 2 mV over 40 samples) on the comparator cell: two vtc and one tdc_flop, the reference side's edge clocking the flip-flop and the vout side's edge its data. Signoff runs it on its extraction of the comparator's layout (the note "Comparator layout"), and `signoff sim ... --schematic` on the schematic. Signoff runs it once at each of tt, ss_cold and ff_hot and once for each of 40 mismatch samples at tt.

## Method

Each run is one ngspice process on signoff's header and netlist. The inputs are ideal sources: vinn at vcm, vinp at vcm plus the case's difference. Compare is high for 1 us and low for 480 ns, as in a 10-bit conversion at 50 kS/s.

- Trip point. A single compare from the operating point, bisected over ±30 mV about vcm in 15 steps, gives the trip point to about 2 uV. The run fails when every decision of the search was the same. Every later case is placed about the trip point, never about vcm (review DR-13).
- Paired compares. From here each case is the second of two compares. The first presets the flip-flop with the input 40 mV past the trip point the other way, so the measured compare must move the decision. The trip point is found again from each preset, within ±300 uV of the first in 10 steps, and the run fails when either end of that bracket gives the wrong decision: trip_up rises from a low preset, trip_down falls from a high one.
- Time gain. At the midpoint of trip_up and trip_down ± 1 mV, from the crossings of both cmp_out nodes through half the supply, in both orders: dt/dV_in = (lead above - lead below) / 2 mV, where lead is the reference side's crossing minus the vout side's. The run fails when the decision is low above the trip point or high below it (a swapped sense), or when the vout side does not lead above and lag below (swapped clock and data), review DR-1.
- Resolution, in place (review DR-12), with the flip-flop alone on the recorded edges as its second method in both directions (below). For each direction of the decision, the delay from the flip-flop's clock edge (the reference side's sharpened edge, edge_n, through half the supply) to the decision's crossing of half the supply at 10 mV from the trip point is the base. A log bisection from 0.3 uV to 1 mV in 11 steps finds the least difference at which the decision is right and its delay is at most 1.2 times the base. resolution_uv is the worse direction. The delay is counted from the clock edge and not from the compare edge: the whole compare-to-decision delay is 227 to 671 ns, and 20 % of it is tens of nanoseconds of metastability, which needs an input difference far below what a transient can resolve. Review DR-3 defines the window by the growth of clock-to-Q, which is what the bench measures, with the comparator's own cmp_out edges and sharpening stages in place.
- Decision time. With the input at the resolution limit from the trip point, the time from the compare edge to the decision settling at 90 % (rising) or 10 % (falling) of the supply; decision_ns is the slower direction.
- M4 in saturation. On the +1 mV compare, vds - vdsat of each M4 from 2 ns after the compare edge until its own side's edge rises, when the side stops its own discharge on purpose. m4_margin_mv is the lesser of the two sides.
- Offset. A mismatch sample runs the trip-point bisection alone and prints offset_mv, the trip point's distance from vcm. Signoff takes the sigma of the 40 samples.

The counts are fixed: 15, 10 and 11 bisection steps and 16 steps for the flip-flop alone below. The simulation uses reltol 1e-5, trtol 1 and a 5 ns step limit, which put the trip point within about 1 uV of its converged value.

The bench reads signoff's netlist to tell its two forms apart (fogsize/benches/netlists.py), and fails on any other. The schematic holds .subckt vtc, and the deck probes v(xdut.xreference.source) and @m.xdut.xreference.xm4.msky130_fd_pr__nfet_01v8[...]. The flat extraction holds the comparator alone, with Magic's devices X0, X1, ... and the inner nets written xreference_source. There each M4 is the one extracted device whose model, gate and pair of drain and source are the schematic's, mapped through the side's instance; none or two such devices fail the run. Where Magic names M4's source as its drain, the margin is -vds - vdsat, since ngspice gives vds in the netlist's order and vdsat, id, gm and gmbs in the channel's own direction. Signoff's netlist holds only the cell that the bench names, so on an extraction the flip-flop alone is cut out of that same extraction: the devices on xflop's inner nets, the resistors among its nets and the capacitors on an inner net or on decision, a capacitor's far end on any other net taken to vss. Each device of the schematic's tdc_flop must match at least one device cut out, as Magic may draw it as fingers, and each one cut out must match a device of the schematic's.

## Results

From `signoff sim signoff/adc_core.toml comparator --schematic` (run cmp_s2) on the schematics of the first-cut sizes that commit bb482da holds (C1 2.10 pF, R1 5.73 by 91.68 um, M4 10.1 by 5.05 um, M6 7.4 by 1 um, a 132 fF load on each cmp_out, the flip-flop's data buffered). The same bench on the extraction (run cmp_x2) and the difference of every figure are in the note "Comparator figures, schematic and extraction".

| corner | trip point | time gain | resolution rising / falling | decision | M4 margin | V_R1 | ΔV_out |
|---|---|---|---|---|---|---|---|
| tt | +80 uV | 1.343 ns/mV | 3.0 / 8.2 uV | 404 ns | 351 mV | 179.3 mV | 1105.6 mV |
| ss_cold | +61 uV | 2.617 ns/mV | 3.0 / 14.0 uV | 671 ns | 136 mV | 156.0 mV | 1217.8 mV |
| ff_hot | +102 uV | 0.647 ns/mV | 3.1 / 9.0 uV | 228 ns | 538 mV | 200.7 mV | 950.2 mV |

| row | limit | worst | where |
|---|---|---|---|
| resolution | at most 120 uV | 14.0 uV | ss_cold, decision falling |
| decision_time | at most 1000 ns | 671 ns | ss_cold |
| offset_sigma | at most 2 mV | 1.33 mV | tt, sigma of 40 samples |

All three rows hold on the schematic, and on the extraction (52.9 uV, 719 ns and 1.22 mV). The decision time is set by the reference side's ramp, and ss_cold is the slowest corner, as expected. M4 stays in saturation until its own side's edge rises at every corner; the least margin is 136 mV at ss_cold, where the C1 node falls by 1.22 V before the edge, and it is the margin this design has least of: the load on cmp_out, sized for M6's noise (the note "Noise bench"), makes M6 carry more current at the crossing, so the C1 node falls further than the 1.10 V it fell with no load.

### After the sizer's iteration

The sizes that the sizer's ngspice iteration chose (the sizing note, section Iteration: C1 0.917 pF, R1 5.73 by 275.04 um, M4 8.20 by 4.15 um, M6 6.65 by 0.85 um, a 91 fF load on each cmp_out) give these figures on signoff's extraction of the comparator, from the spec check of the clean-clone CI run of commit 4d37478:

| corner | trip point | time gain | resolution rising / falling | decision | M4 margin | V_R1 | ΔV_out |
|---|---|---|---|---|---|---|---|
| tt | -109 uV | 1.390 ns/mV | 12.9 / 28.3 uV | 448 ns | 369 mV | 224.3 mV | 1092.9 mV |
| ss_cold | -52 uV | 2.748 ns/mV | 13.9 / 54.2 uV | 762 ns | 147 mV | 191.2 mV | 1206.2 mV |
| ff_hot | -136 uV | 0.650 ns/mV | 15.8 / 35.9 uV | 241 ns | 585 mV | 259.5 mV | 934.1 mV |

The resolutions are in place, each direction's window over the time gain; the flip-flop alone on the recorded edges gives 13.4 / 27.7, 13.8 / 53.4 and 14.8 / 34.7 uV. All three rows hold: resolution 54.2 uV against 120, decision_time 762 ns against 1000 and offset_sigma 1.15 mV against 2. The iteration stepped R1 three times longer to hold the decision time at ss_cold at x1.25 (800 ns) with a third of the first cut's C1, so the decision time, not the noise, sets R1. M4's least margin from saturation is 147 mV at ss_cold, against the 50 mV that the iteration holds.

The falling decision needs 2.8 to 4.6 times the difference that the rising one needs. When the decision falls, the data edge comes just after the clock edge, while the master's input gate shuts. The master node follows d through that gate with the gate's RC, so a data edge just after the clock still moves the node. The flip-flop samples a copy of d buffered by two inverters of driver size, through an input gate of the same size, so that RC is small. That change came from the extraction, where the node's wiring made the RC about five times the schematic's (the note "Comparator layout"), and it also cut the worst falling resolution on the schematic from 57.1 to 14.0 uV at ss_cold. Earlier versions of the flip-flop, driven straight from the sharpener's edge and run through the same bench on an earlier M4, M6, R1 and C1 (5 by 2.5 um, 4 by 0.5 um, 0.69 um wide, 0.618 pF), gave these falling resolutions; only the short keepers are kept:

| flip-flop | falling resolution |
|---|---|
| keepers 0.5 um (nfet) and 1 um (pfet) long | 175 uV at ff_hot |
| keepers 0.15 um long (kept) | 72 uV at ff_hot, 49 uV at tt, 93 uV at ss_cold |
| short keepers, pfet keeper 0.84 um wide | 70 uV at ff_hot |
| clock inverters twice as wide | 165 uV at ff_hot |
| master input pfet on the clock | 89 uV at ff_hot |
| a sharper second sharpening stage | 82.8 uV at ss_cold against 93.2 uV |

## Second methods

| figure | measured in place | second method | agreement |
|---|---|---|---|
| window (rising) | tt 3.99, ss_cold 7.97, ff_hot 2.02 ps | tdc_flop alone driven by the recorded edges: 4.32, 8.63, 2.33 ps | within 8 to 15 % |
| resolution (rising) | 2.97, 3.04, 3.12 uV | the flip-flop alone's window over the measured time gain: 3.21, 3.30, 3.60 uV | within 8 to 15 % |
| window (falling) | 11.00, 36.74, 5.83 ps | tdc_flop alone, preset high and its data edge after the clock: 9.88, 36.10, 5.72 ps | within 2 to 10 % |
| resolution (falling) | 8.19, 14.04, 9.01 uV | the flip-flop alone's falling window over the measured time gain: 7.36, 13.79, 8.85 uV | within 2 to 10 % |
| resolution by equation (6) | on the window in place: 1.69, 1.80, 1.66 uV | on the flip-flop alone's window: 1.83, 1.95, 1.91 uV | |
| time gain | 1.343, 2.617, 0.647 ns/mV | M4's degenerated gain, gm / (1 + (gm + gmbs) R1), at mid-ramp: 1.375, 2.670, 0.669 ns/mV | within 2 to 3.3 % |
| time gain | | equation (6)'s own gain, R1 C1 ΔV_out / V_R1²: 2.36, 4.44, 1.22 ns/mV | 1.7 to 1.9 times the measured |
| decision time | 404 ns at tt | the ramp from the compare edge to the reference side's cmp_out crossing: 410 ns | within 2 % |
| decision time | 404 ns at tt | ΔV_out over the C1 node's mid-ramp slope: 1105.6 mV at 2.61 mV/ns, 423 ns | within 5 % |

The flip-flop alone (templates/comparator_flop.sp.j2) is driven by the recorded edge_p and edge_n of the +1 mV compare, thinned to a piecewise-linear wave within 1 mV. Its data edge is moved against its clock edge, a bisection of 16 steps finds the lead at which it just decides high, and a log bisection finds the lead at which clock-to-Q has grown by 20 % over its value at a lead of 10 mV times the time gain. For the falling decision the first data copy leads the first clock edge by 20 ns more than the largest lag, so that the flip-flop starts high, and the window is the lag of the data behind the clock at which clock-to-Q of the falling output has grown by 20 %. In both directions the flip-flop alone gives 90 to 115 % of the window in place, so the falling side's larger window is the flip-flop's own, not the bench's.

Equation (6) on the measured windows gives 0.53 to 0.59 of the resolution from the window over the time gain, because its own gain, R1 C1 ΔV_out / V_R1², takes the ramp current's sensitivity to the input as 1/R1, the limit of a large gm. With M4's own gm and gmbs at mid-ramp the degenerated gain agrees with the measured one within 3.3 %.

With the earlier C1 of 0.571 pF the degenerated gain was only 0.65 to 0.87 of the measured one, and the mid-ramp slope gave a ramp 36 % too long at tt. C1 then also charged M4's source node when compare rose: the node goes from 0 to V_R1 through M4's gate capacitance, about 0.3 pF, and that charge moves with the input too. At tt the C1 node fell 286 mV in the first 9 ns while the source node rose to 228 mV (a deck of one compare at vcm + 200 uV on that run's tt header, run once outside signoff). With C1 at 2.10 pF that charge is a small share of C1's, and both second methods agree.

## Offset

The sizer sizes M4, M6 and R1 for the offset row from the kit's mismatch models (the sizing note): 60 copies of each device at tt give 4.26 mV um for M4, 5.75 mV um for M6 and 5.78 % um for R1, and each pair's term is referred to the input, R1's by k dR/R with k = I (1 + g_s R1) / g_m = 280 mV, M6's by k / ΔV_out. Its estimate is 0.84 mV from M4, 1.00 mV from R1 and 0.79 mV from M6, 1.53 mV in all. The bench's 40 samples at tt give a sigma of 1.33 mV, from -3.06 to +2.71 mV, 13 % under the estimate (run cmp_s2), and 1.22 mV, from -2.00 to +3.61 mV, on the extraction (run cmp_x2). A 10 mV source in series with one side's gate moved the trip point by 9.9 mV for M4 and by 3.0 mV for M6, against the referrals of 1 and k / ΔV_out = 0.26 that the estimate uses; a 1 % longer R1 on one side moved it by 2.07 mV, against k times 1 %, 2.8 mV (decks on the tt header and netlist of the third sizing's run below, with one side's copy of the vtc changed, run once outside signoff).

With the sizes of the sizer's iteration (M4 8.20 by 4.15 um, M6 6.65 by 0.85 um, R1 5.73 by 275.04 um) the sizer estimates 1.60 mV, and the 40 samples on the extraction give a sigma of 1.15 mV, from -2.04 to +2.28 mV, in the clean-clone CI run of commit 4d37478. M4's area fell by a third, and the longer R1 cut R1's term.

Three sizings led here, each measured by the same bench on 40 samples:

| sizing | offset sigma |
|---|---|
| M4 5 by 2.5 um for 2 mV alone, M6 4 by 0.5 um, R1 0.69 um wide | 4.22 mV |
| M4, M6 and R1 sized from the kit's mismatch, C1 0.571 pF | 1.65 mV |
| C1 2.10 pF and R1 of 16 squares for the noise row, the sharpener's input 0.42 by 0.15 um | 2.47 mV |
| the sharpener's input 1.4 by 0.5 um (commit bb482da) | 1.33 mV |

R1 was the largest term of the first: 1 % on 0.69 um gives about 4 mV at the input. In the third the sharpener, the first inverter on cmp_out, set it. Its threshold decides when each side's edge leaves, and 10 mV on it moved the trip point by 0.27 mV at tt; the kit gives a 0.42 by 0.15 um nfet 52 mV of threshold sigma, and a 1.4 by 0.5 um one 5.2 mV. Making that nfet 100 times larger in area on twelve of the samples cut their spread from 2.08 to 0.82 mV, which found it. The sizer now draws the sharpener 1.4 by 0.5 um (nfet) and 0.84 by 2 um (hvt pfet), with the W / L of the first cut.

The costs are a larger M4 gate on vout (the kick on each input grew from 17 to 56 mV at tt, which the hold load cancels; the note "Conversion bench", section "Offset budget") and a larger M6 drain on cmp_out.

## Cost

In run cmp_s2 each corner run took 42.9 to 45.4 s of CPU, most of it the in-place analysis, and the 43 runs took 298 s of CPU. On the extraction (run cmp_x2) each corner run took 47.6 to 51.3 s, and the 43 runs 329 s.
