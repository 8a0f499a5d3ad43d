# Comparator bench

The comparator bench (`python3 -m fogsize.benches.comparator`) judges the rows resolution (at most 120 uV), decision_time (at most 1 us) and offset_sigma (at most 2 mV over 40 samples) on the comparator cell: two vtc and one tdc_flop, the reference side's edge clocking the flip-flop and the vout side's edge its data. Until the comparator has a layout, signoff runs it on the schematic. Signoff runs it once at each of tt, ss_cold and ff_hot and once for each of 40 mismatch samples at tt.

## Method

Each run is one ngspice process on signoff's header and netlist. The inputs are ideal sources: vinn at vcm, vinp at vcm plus the case's difference. Compare is high for 1 us and low for 480 ns, as in a 10-bit conversion at 50 kS/s.

- Trip point. A single compare from the operating point, bisected over ±30 mV about vcm in 15 steps, gives the trip point to about 2 uV. The run fails when every decision of the search was the same. Every later case is placed about the trip point, never about vcm (review DR-13).
- Paired compares. From here each case is the second of two compares. The first presets the flip-flop with the input 40 mV past the trip point the other way, so the measured compare must move the decision. The trip point is found again from each preset, within ±300 uV of the first in 10 steps, and the run fails when either end of that bracket gives the wrong decision: trip_up rises from a low preset, trip_down falls from a high one.
- Time gain. At the midpoint of trip_up and trip_down ± 1 mV, from the crossings of both cmp_out nodes through half the supply, in both orders: dt/dV_in = (lead above - lead below) / 2 mV, where lead is the reference side's crossing minus the vout side's. The run fails when the decision is low above the trip point or high below it (a swapped sense), or when the vout side does not lead above and lag below (swapped clock and data), review DR-1.
- Resolution, in place (review DR-12). For each direction of the decision, the delay from the flip-flop's clock edge (the reference side's sharpened edge, edge_n, through half the supply) to the decision's crossing of half the supply at 10 mV from the trip point is the base. A log bisection from 0.3 uV to 1 mV in 11 steps finds the least difference at which the decision is right and its delay is at most 1.2 times the base. resolution_uv is the worse direction. The delay is counted from the clock edge and not from the compare edge: the whole compare-to-decision delay is 117 to 547 ns, and 20 % of it is tens of nanoseconds of metastability, which needs an input difference far below what a transient can resolve. Review DR-3 defines the window by the growth of clock-to-Q, which is what the bench measures, with the comparator's own cmp_out edges and sharpening stages in place.
- Decision time. With the input at the resolution limit from the trip point, the time from the compare edge to the decision settling at 90 % (rising) or 10 % (falling) of the supply; decision_ns is the slower direction.
- M4 in saturation. On the +1 mV compare, vds - vdsat of each M4 from 2 ns after the compare edge until its own side's edge rises, when the side stops its own discharge on purpose. m4_margin_mv is the lesser of the two sides.
- Offset. A mismatch sample runs the trip-point bisection alone and prints offset_mv, the trip point's distance from vcm. Signoff takes the sigma of the 40 samples.

The counts are fixed: 15, 10 and 11 bisection steps and 16 steps for the flip-flop alone below. The simulation uses reltol 1e-5, trtol 1 and a 5 ns step limit, which put the trip point within about 1 uV of its converged value.

## Results

From `signoff sim signoff/adc_core.toml comparator --schematic` on the schematics of this commit.

| corner | trip point | time gain | resolution rising / falling | decision | M4 margin | V_R1 | ΔV_out |
|---|---|---|---|---|---|---|---|
| tt | +120 uV | 1.009 ns/mV | 11.3 / 46.1 uV | 283 ns | 478 mV | 248.3 mV | 973.6 mV |
| ss_cold | +80 uV | 2.083 ns/mV | 14.2 / 85.1 uV | 547 ns | 238 mV | 211.4 mV | 1102.5 mV |
| ff_hot | +149 uV | 0.440 ns/mV | 9.2 / 60.3 uV | 117 ns | 649 mV | 289.2 mV | 801.5 mV |

| row | limit | worst | where |
|---|---|---|---|
| resolution | at most 120 uV | 85.1 uV | ss_cold, decision falling |
| decision_time | at most 1000 ns | 547 ns | ss_cold |
| offset_sigma | at most 2 mV | 1.65 mV | tt, sigma of 40 samples |

All three rows hold on the schematic. The decision time is set by the reference side's ramp, and ss_cold is the slowest corner, as expected. M4 stays in saturation until its own side's edge rises at every corner; the least margin is 238 mV at ss_cold, where the C1 node falls by 1.10 V before M6 trips.

The falling decision needs 4 to 7 times the difference that the rising one needs. When the decision falls, the data edge comes just after the clock edge, while the latch that the clock edge shut regenerates. The cause within the flip-flop was not isolated; the trials below show that regeneration through the keepers sets it, and the keepers are short (0.42 by 0.15 um) so that a latch that shut half way regenerates fast. Working versions of the flip-flop, run through the same bench on the earlier M4, M6 and R1 before this commit, gave these falling resolutions; none is kept:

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
| window (rising) | tt 11.4, ss_cold 29.5, ff_hot 4.0 ps | tdc_flop alone driven by the recorded edges: 10.4, 30.8, 3.2 ps | within 4 to 25 % |
| resolution (rising) | 11.3, 14.2, 9.2 uV | the flip-flop alone's window over the measured time gain: 10.3, 14.8, 7.3 uV | within 4 to 25 % |
| resolution by equation (6) | on the window in place: 7.3, 9.4, 5.6 uV | on the flip-flop alone's window: 6.6, 9.8, 4.4 uV | |
| time gain | 1.009, 2.083, 0.440 ns/mV | M4's degenerated gain, gm / (1 + (gm + gmbs) R1), at mid-ramp: 0.801, 1.811, 0.285 ns/mV | 0.65 to 0.87 of the measured |
| time gain | | equation (6)'s own gain, R1 C1 ΔV_out / V_R1²: 1.565, 3.146, 0.722 ns/mV | 1.5 to 1.6 times the measured |
| decision time | 283 ns at tt | the ramp from the compare edge to the reference side's cmp_out crossing: 285 ns | within 1 % |

The flip-flop alone (templates/comparator_flop.sp.j2) is driven by the recorded edge_p and edge_n of the +1 mV compare, thinned to a piecewise-linear wave within 1 mV. Its data edge is moved against its clock edge, a bisection of 16 steps finds the lead at which it just decides high, and a log bisection finds the lead at which clock-to-Q has grown by 20 % over its value at a lead of 10 mV times the time gain. The window it gives matches the window in place for the rising decision, which is the direction the flip-flop alone can be driven in. The falling direction, with the data edge just after the clock edge, has no such second method yet.

Equation (6) on the measured windows gives 0.61 to 0.66 of the resolution from the window over the time gain, because its own gain, R1 C1 ΔV_out / V_R1², takes the ramp current's sensitivity to the input as 1/R1, the limit of a large gm. With M4's own gm and gmbs at mid-ramp the degenerated gain is 0.65 to 0.87 of the measured one. What it leaves out is the charge that C1 gives to M4's source node when compare rises: the node goes from 0 to V_R1 through M4's gate capacitance, about 0.3 pF with the 10.65 by 5.35 um M4, and that charge moves with the input too. At tt the C1 node falls 286 mV in the first 9 ns while the source node rises to 228 mV, and then at 2.5 mV/ns (a deck of one compare at vcm + 200 uV on the tt header of the run above, run once outside signoff). By hand, 0.3 pF times dV_R1/dV_in of about 0.75 over the 1.5 uA ramp current adds about 0.15 ns/mV, against the 0.21 ns/mV between the model and the measurement. With the earlier 5 by 2.5 um M4 the model agreed within 1 to 4 %.

The decision time agrees with the measured ramp. The mid-ramp slope alone, R1 C1 ΔV_out / V_R1 = 388 ns at tt, is 36 % long for the same reason: 286 mV of the 974 mV drop happen in the first nanoseconds.

## Offset

The sizer sizes M4, M6 and R1 for the offset row from the kit's mismatch models (the sizing note): 60 copies of each device at tt give 4.24 mV um for M4, 5.75 mV um for M6 and 5.79 % um for R1, and each pair's term is referred to the input, R1's by k dR/R with k = I (1 + g_s R1) / g_m = 357 mV, M6's by k / ΔV_out. Its estimate is 0.80 mV from M4, 1.14 mV from R1 and 0.80 mV from M6, 1.60 mV in all. The bench's 40 samples at tt give a sigma of 1.65 mV, from -3.32 to +4.67 mV, within 3 % of the estimate.

Before this sizing, with M4 5 by 2.5 um, M6 4 by 0.5 um and R1 0.69 um wide, the same 40 samples gave 4.22 mV, against 2 mV at which M4 alone had been sized. R1 was the largest term: 1 % on 0.69 um gives about 4 mV at the input. The sizer now draws R1 2.85 um wide, a width the kit's xhigh_po is drawn in, and sizes M4 and M6 from what R1 leaves. The costs are a larger M4 gate on vout (the kick on each input grew from 17 to 74 mV at tt, which the hold load cancels; conversion note, "Offset budget"), a larger M6 drain on cmp_out and a C1 drop that reaches 1.10 V at ss_cold.

## Cost

In the run above each corner run took 37.6 to 38.6 s of CPU, of which 35.4 to 36.5 s are the in-place analysis and 3.0 to 3.3 s the flip-flop alone, and the 40 samples took 154 s in all, 3.9 s each, which is the trip-point search alone. The 43 runs took 268 s of CPU, 41 s on eight cores.
