# Comparator bench

The comparator bench (`python3 -m fogsize.benches.comparator`) judges the rows resolution (at most 120 uV), decision_time (at most 1 us) and offset_sigma (at most 2 mV over 40 samples) on the comparator cell: two vtc and one tdc_flop, the reference side's edge clocking the flip-flop and the vout side's edge its data. Until the comparator has a layout, signoff runs it on the schematic. Signoff runs it once at each of tt, ss_cold and ff_hot and once for each of 40 mismatch samples at tt.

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

## Results

From `signoff sim signoff/adc_core.toml comparator --schematic` on the schematics of this commit (C1 2.10 pF, R1 5.73 by 91.68 um, M4 10.1 by 5.05 um, M6 7.4 by 1 um, a 132 fF load on each cmp_out).

| corner | trip point | time gain | resolution rising / falling | decision | M4 margin | V_R1 | ΔV_out |
|---|---|---|---|---|---|---|---|
| tt | +56 uV | 1.355 ns/mV | 8.9 / 31.1 uV | 404 ns | 352 mV | 179.3 mV | 1105.6 mV |
| ss_cold | +47 uV | 2.620 ns/mV | 10.9 / 57.1 uV | 671 ns | 136 mV | 156.0 mV | 1217.8 mV |
| ff_hot | +93 uV | 0.657 ns/mV | 5.8 / 37.1 uV | 227 ns | 548 mV | 200.7 mV | 950.2 mV |

| row | limit | worst | where |
|---|---|---|---|
| resolution | at most 120 uV | 57.1 uV | ss_cold, decision falling |
| decision_time | at most 1000 ns | 671 ns | ss_cold |
| offset_sigma | at most 2 mV | 1.33 mV | tt, sigma of 40 samples |

All three rows hold on the schematic. The decision time is set by the reference side's ramp, and ss_cold is the slowest corner, as expected. M4 stays in saturation until its own side's edge rises at every corner; the least margin is 136 mV at ss_cold, where the C1 node falls by 1.22 V before the edge, and it is the margin this design has least of: the load on cmp_out, sized for M6's noise (the note "Noise bench"), makes M6 carry more current at the crossing, so the C1 node falls further than the 1.10 V it fell with no load.

The falling decision needs 3.5 to 6.4 times the difference that the rising one needs. When the decision falls, the data edge comes just after the clock edge, while the latch that the clock edge shut regenerates. The cause within the flip-flop was not isolated; the trials below show that regeneration through the keepers sets it, and the keepers are short (0.42 by 0.15 um) so that a latch that shut half way regenerates fast. Working versions of the flip-flop, run through the same bench on an earlier M4, M6, R1 and C1 (5 by 2.5 um, 4 by 0.5 um, 0.69 um wide, 0.618 pF) before this commit, gave these falling resolutions; none is kept:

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
| window (rising) | tt 12.1, ss_cold 28.7, ff_hot 3.8 ps | tdc_flop alone driven by the recorded edges: 10.3, 29.2, 3.2 ps | within 2 to 16 % |
| resolution (rising) | 8.9, 10.9, 5.8 uV | the flip-flop alone's window over the measured time gain: 7.6, 11.1, 4.9 uV | within 2 to 16 % |
| window (falling) | 42.2, 149.5, 24.3 ps | tdc_flop alone, preset high and its data edge after the clock: 34.8, 129.5, 21.8 ps | within 10 to 18 % |
| resolution (falling) | 31.1, 57.1, 37.1 uV | the flip-flop alone's falling window over the measured time gain: 25.7, 49.4, 33.2 uV | within 10 to 18 % |
| resolution by equation (6) | on the window in place: 5.1, 6.5, 3.1 uV | on the flip-flop alone's window: 4.4, 6.6, 2.6 uV | |
| time gain | 1.355, 2.620, 0.657 ns/mV | M4's degenerated gain, gm / (1 + (gm + gmbs) R1), at mid-ramp: 1.375, 2.670, 0.669 ns/mV | within 2 % |
| time gain | | equation (6)'s own gain, R1 C1 ΔV_out / V_R1²: 2.36, 4.44, 1.22 ns/mV | 1.7 to 1.9 times the measured |
| decision time | 404 ns at tt | the ramp from the compare edge to the reference side's cmp_out crossing: 410 ns | within 2 % |
| decision time | 404 ns at tt | ΔV_out over the C1 node's mid-ramp slope: 1105.6 mV at 2.61 mV/ns, 423 ns | within 5 % |

The flip-flop alone (templates/comparator_flop.sp.j2) is driven by the recorded edge_p and edge_n of the +1 mV compare, thinned to a piecewise-linear wave within 1 mV. Its data edge is moved against its clock edge, a bisection of 16 steps finds the lead at which it just decides high, and a log bisection finds the lead at which clock-to-Q has grown by 20 % over its value at a lead of 10 mV times the time gain. For the falling decision the first data copy leads the first clock edge by 20 ns more than the largest lag, so that the flip-flop starts high, and the window is the lag of the data behind the clock at which clock-to-Q of the falling output has grown by 20 %. In both directions the flip-flop alone gives 82 to 102 % of the window in place, so the falling side's larger window is the flip-flop's own, not the bench's.

Equation (6) on the measured windows gives 0.54 to 0.59 of the resolution from the window over the time gain, because its own gain, R1 C1 ΔV_out / V_R1², takes the ramp current's sensitivity to the input as 1/R1, the limit of a large gm. With M4's own gm and gmbs at mid-ramp the degenerated gain agrees with the measured one within 2 %.

With the earlier C1 of 0.571 pF the degenerated gain was only 0.65 to 0.87 of the measured one, and the mid-ramp slope gave a ramp 36 % too long at tt. C1 then also charged M4's source node when compare rose: the node goes from 0 to V_R1 through M4's gate capacitance, about 0.3 pF, and that charge moves with the input too. At tt the C1 node fell 286 mV in the first 9 ns while the source node rose to 228 mV (a deck of one compare at vcm + 200 uV on that run's tt header, run once outside signoff). With C1 at 2.10 pF that charge is a small share of C1's, and both second methods agree.

## Offset

The sizer sizes M4, M6 and R1 for the offset row from the kit's mismatch models (the sizing note): 60 copies of each device at tt give 4.26 mV um for M4, 5.75 mV um for M6 and 5.78 % um for R1, and each pair's term is referred to the input, R1's by k dR/R with k = I (1 + g_s R1) / g_m = 280 mV, M6's by k / ΔV_out. Its estimate is 0.84 mV from M4, 1.00 mV from R1 and 0.79 mV from M6, 1.53 mV in all. The bench's 40 samples at tt give a sigma of 1.33 mV, from -3.56 to +2.96 mV, 13 % under the estimate. A 10 mV source in series with one side's gate moved the trip point by 9.9 mV for M4 and by 3.0 mV for M6, against the referrals of 1 and k / ΔV_out = 0.26 that the estimate uses; a 1 % longer R1 on one side moved it by 2.07 mV, against k times 1 %, 2.8 mV (decks on the tt header and netlist of the third sizing's run below, with one side's copy of the vtc changed, run once outside signoff).

Three sizings led here, each measured by the same bench on 40 samples:

| sizing | offset sigma |
|---|---|
| M4 5 by 2.5 um for 2 mV alone, M6 4 by 0.5 um, R1 0.69 um wide | 4.22 mV |
| M4, M6 and R1 sized from the kit's mismatch, C1 0.571 pF | 1.65 mV |
| C1 2.10 pF and R1 of 16 squares for the noise row, the sharpener's input 0.42 by 0.15 um | 2.47 mV |
| the sharpener's input 1.4 by 0.5 um (this commit) | 1.33 mV |

R1 was the largest term of the first: 1 % on 0.69 um gives about 4 mV at the input. In the third the sharpener, the first inverter on cmp_out, set it. Its threshold decides when each side's edge leaves, and 10 mV on it moved the trip point by 0.27 mV at tt; the kit gives a 0.42 by 0.15 um nfet 52 mV of threshold sigma, and a 1.4 by 0.5 um one 5.2 mV. Making that nfet 100 times larger in area on twelve of the samples cut their spread from 2.08 to 0.82 mV, which found it. The sizer now draws the sharpener 1.4 by 0.5 um (nfet) and 0.84 by 2 um (hvt pfet), with the W / L of the first cut.

The costs are a larger M4 gate on vout (the kick on each input grew from 17 to 56 mV at tt, which the hold load cancels; the note "Conversion bench", section "Offset budget") and a larger M6 drain on cmp_out.

## Cost

In the run above each corner run took 39.3 to 42.6 s of CPU, most of it the in-place analysis and about 8 to 11 s the flip-flop alone in both directions, and the 40 samples took 149 s in all, 3.7 s each, which is the trip-point search alone. The 43 runs took 270 s of CPU, with a CI run sharing the machine's eight cores.
