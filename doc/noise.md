# Noise bench

The noise bench (`python3 -m fogsize.benches.noise`) judges the row noise (at most 150 uV rms, input-referred) on the comparator cell. Signoff runs it on its extraction of the comparator's layout (the note "Comparator layout"), once at each of tt, ss_cold and ff_hot, and `signoff sim ... --schematic` on the schematic. It prints input_noise_uv and each of its terms.

## Method

Each run makes five ngspice processes on signoff's header and netlist, three of them at once. It reaches M4's source and the devices M4 and M6 on the schematic or on the flat extraction as the comparator bench does (the note "Comparator bench").

- Levels. Two compares from the operating point at vcm ± 1 mV give the time gain from the leads of the two sharpened edges (edge_n minus edge_p through half the supply), and the trip point where the lead is zero. A third compare at that trip point records each side's C1 node, cmp_out, edge, M4's source and the drain currents of M4 and M6, and its remaining lead moves the trip point once more. From it come each side's ramp (compare edge to its edge), the C1 node's mid-ramp slope and drop, V_R1, and M6's current through the crossing. The run fails when the vout side does not lead above vcm and lag below it, or when the trip point lies outside the ±1 mV.
- Frozen biases. Each C1 node and each cmp_out is held by a source through a noiseless 1 ohm resistor, whose voltage is the current noise into the node.
  - Ramp: compare high, the C1 node at vdd less half its drop, cmp_out low. `.noise` from 1 kHz to 10 GHz, with each side's own input as the source, gives that side's input-referred density S(f). The ramp term from the density is the integral of S(f) |sinc(π f T)|² over the band, the variance of the mean of the noise over the side's ramp T, summed over both sides.
  - Precharge: compare low, the C1 nodes released, so M1 holds them at vdd. `.noise` of each C1 node integrated from 100 kHz to 100 GHz is the noise that M1 leaves on C1 (DR-2); over the C1 node's slope and the time gain it is an input-referred term.
  - M6: compare high, the C1 node and cmp_out frozen at eight points of the recorded crossing, where M6's current is 1/128 to all of its value at the edge, halving back from it. `.noise` at 10 MHz gives the current noise into cmp_out at each point. Its ratio to 2 q I of M6's current there, interpolated in time, scales 2 q I(t) of the transient; half of that, integrated up to the edge, is the variance of the noise charge on cmp_out. Over M6's current at the edge it is a time, and over the time gain an input-referred term (second review, M6 noise).
- Decisions. A seeded trrandom source in series with vinp, whose sigma is the ramp term from the density, takes a new value in the middle of each precharge and holds it through the compare. vinp alternates between the trip point plus and minus 1.57 times that sigma, where a decision of a probit with a known trip point tells most about sigma. We make 300 compares (a count), as three single-threaded ngspice processes of 100 that run at once, each in its own folder (decisions_1 to decisions_3) with its own seed (1, 2 and 3). Each decision is read as the order of the two sharpened edges, so the flip-flop's memory, whose trip points from the two presets differ by 11 to 46 uV in the comparator bench, does not bias it. With gaussian noise the fractions of ones above and below are Φ(±δ/σ), so σ = 2δ / (z+ − z−). This is the ramp term, and its standard error is carried from the two fractions. The run fails when every decision on one side was the same, when the fractions are in the wrong order, when a side does not fire in a compare, or when a part's data file is missing or garbled.

The total is the ramp term from the decisions, the precharge term and the M6 term, each of both sides, in quadrature.

A source that changes within the ramp is not the device noise it stands for. Held for a twentieth of the ramp, it reached the C1 node through M4's source capacitance at frequencies where the discharge path's own noise does not, and the decisions gave 1.2 to 1.8 times the ramp term from the density at tt, ss_cold and ff_hot (100 decisions, an earlier design with C1 0.571 pF). Held for each compare it gives the density's term within 6 %.

Each part seeds its source with `setseed` in its control section. The first `.option seed` of a deck wins, and signoff's header carries one, so the deck's own `.option seed` of the earlier bench was never read. It asked for the header's value, so the earlier figures are unaffected.

The compare stays high for 1.1 ramps, the precharge lasts 100 ns, and the transient runs at reltol 1e-4 with steps of at most 20 ns. On an earlier design the lead of the two edges moved by up to 100 ps from one noiseless compare to the next at reltol 1e-4, so the bench used reltol 1e-5, 5 ns steps, 1.5 ramps and 150 ns. On the extraction of the present sizes, twenty noiseless compares at reltol 1e-4 repeated their leads within 0.15 ps at ss_cold and ff_hot (runs outside signoff on the netlists of the runs below, before commit d597dd9). We ran the 300 decisions of each corner again with the old settings and the same seeds (commit d597dd9, outside signoff, on the header and netlist of each run below). No decision changed, and the leads moved by at most 1.6, 4.2 and 1.5 ps at tt, ss_cold and ff_hot, where the noise spreads the lead by 72, 102 and 53 ps rms. Each decision then costs about half the analysis time.

## Results

From `signoff sim signoff/adc_core.toml noise --schematic` (run nz7) on the schematics of the commit before the layout (C1 2.10 pF, a 132 fF load on each cmp_out, M4 10.1 by 5.05 um, M6 7.4 by 1 um). The same sizes with the flip-flop's buffered data give 56.4, 37.6 and 94.3 uV on the schematic (run nz_s2) and 53.3, 36.1 and 86.9 uV on the extraction (run nz_x1); every term of both is in the note "Comparator figures, schematic and extraction". The wiring adds to C1 and to cmp_out, and the extraction's time gain is 6 to 9 % higher, so every term is lower there.

| corner | input_noise_uv | ramp, decisions | ramp, density | precharge | M6 | time gain |
|---|---|---|---|---|---|---|
| tt | 56.4 uV | 44.7 uV | 43.0 uV | 17.2 uV | 29.8 uV | 1.264 ns/mV |
| ss_cold | 37.7 uV | 32.3 uV | 30.7 uV | 10.5 uV | 16.3 uV | 2.550 ns/mV |
| ff_hot | 95.6 uV | 69.5 uV | 66.6 uV | 30.2 uV | 58.3 uV | 0.591 ns/mV |

The row holds on the schematic at every corner, 95.6 uV at worst at ff_hot, and on the extraction, 86.9 uV at worst at ff_hot. The standard error of each ramp term from the decisions is 4.9 %.

With the sizes that the sizer's ngspice iteration chose (C1 0.917 pF, a 91 fF load on each cmp_out, R1 5.73 by 275.04 um, M4 8.20 by 4.15 um, M6 6.65 by 0.85 um), `signoff sim signoff/adc_core.toml noise --corner CORNER` on signoff's extraction of the comparator at commit d597dd9 gives the table below. The runs are nz_p_tt, nz_p_ss_cold and nz_p_ff_hot, each a copy of build/signoff/adc_core.sim.noise taken after its run.

| corner | input_noise_uv | ramp, decisions | ramp, density | precharge | M6 | time gain | ones above and below |
|---|---|---|---|---|---|---|---|
| tt | 66.6 uV | 52.3 uV | 52.6 uV | 26.4 uV | 31.6 uV | 1.368 ns/mV | 0.920, 0.040 |
| ss_cold | 44.7 uV | 37.2 uV | 37.4 uV | 16.5 uV | 18.4 uV | 2.739 ns/mV | 0.920, 0.040 |
| ff_hot | 113.6 uV | 84.3 uV | 84.7 uV | 46.2 uV | 60.5 uV | 0.626 ns/mV | 0.920, 0.040 |

The row holds at 113.6 uV at ff_hot. The standard error of each ramp term from the decisions is now 7.5 %, against 4.9 % with the 1000 decisions at plus and minus one sigma. It is 1.53 times the old figure, so one standard error is now 3.9, 2.8 and 6.3 uV of the ramp term at tt, ss_cold and ff_hot, where it was 2.7, 1.9 and 4.4 uV. The bench prints it on the decisions' line.

The earlier method gave these figures on the same extraction, in the clean-clone CI run of commit 667bcc2. The levels, the density and the precharge and M6 terms are the same in both, and only the ramp term from the decisions moves.

| corner | input_noise_uv, 1000 decisions | input_noise_uv, 300 decisions | ramp, 1000 decisions | ramp, 300 decisions |
|---|---|---|---|---|
| tt | 68.6 uV | 66.6 uV | 54.9 uV | 52.3 uV |
| ss_cold | 46.1 uV | 44.7 uV | 38.9 uV | 37.2 uV |
| ff_hot | 117.2 uV | 113.6 uV | 89.1 uV | 84.3 uV |

The 1000 decisions gave 1.04 to 1.05 times the density's term and the 300 give 0.995 times it, each within its own standard error. Note that the three corners share their seeds and their offset in sigmas, and the circuit adds little of its own to the lead, so their decisions agree compare by compare and the fractions are the same at every corner. The sampling error of the decisions is therefore one error common to the corners, not three independent ones.

The bench's time gain is taken on the sharpened edges that the flip-flop sees, and it is 7 % under the comparator bench's, which is taken on cmp_out through half the supply: the sharpener switches at about 0.7 V, and a side with more input reaches it with a steeper cmp_out, so its edge leads its cmp_out crossing by less.

## Second methods

| figure | bench | second method | agreement |
|---|---|---|---|
| ramp term | decisions: 52.3, 37.2, 84.3 uV (runs nz_p_tt, nz_p_ss_cold, nz_p_ff_hot) | the density integrated over each side's measured ramp: 52.6, 37.4, 84.7 uV | 0.07 standard errors low at each corner |
| ramp and precharge at tt (run nz7) | sqrt(44.7² + 17.2²) = 47.9 uV | sqrt(kT/C1 (2r + r²)) of both sides with r = V_R1/ΔV_out = 0.162 and C1 = 2.12 pF from M4's current over the C1 node's slope: 37.0 uV | the bench is 1.29 times the hand value |
| ramp term, repeated | trrandom, 300 decisions on the schematic at tt: 56.88 uV | trnoise of the same density, 300 decisions on the same levels in the same run: 58.74 uV, against the density's 57.16 uV | +1.86 uV, +0.43 of trrandom's standard error of 4.29 uV |
| M6 density (run nz7) | 0.60 to 0.70 of 2 q I at the edge | shot noise 2 q I of M6's current | the kit's model gives less than shot noise in moderate inversion |

The hand value takes the ramp current's sensitivity to the input as 1/R1 and the noise of R1 alone; the bench's time gain is that of M4 degenerated by R1, which the comparator note finds 1.7 to 1.9 times lower than equation (6)'s, and M4's own channel noise adds. Both raise the bench's figure over the hand value.

The trnoise run (`make characterise`) uses trnoise sampled once a period from time 0 and linear between samples, scaled so that its mean over a ramp has the same sigma as the trrandom source. It does not repeat under a seed, which is why CI uses trrandom (DR-2). The run measures the levels once on the committed schematic at tt, then makes the seeded decisions and the trnoise decisions on them, 300 each in three processes, and prints both ramp terms with their standard errors. It ran once, at commit a7b9c1f, in the folder build/characterise/trnoise. The trnoise decisions gave 58.74 uV (standard error 4.35 uV), the seeded ones 56.88 uV (4.29 uV) and the density 57.16 uV. The two sets of decisions differ by +1.86 uV, which is 0.43 of the seeded decisions' standard error and 0.30 of the standard error of the difference, so they agree within their standard error. The run took 115.9 s of CPU and 41 s of wall time. The earlier trnoise run, with 1000 decisions on the schematic of the first-cut sizes, gave 45.1 uV against the density's 43.0 uV.

## Sizing

The sizer's noise estimate was first kT/C1 (2r + r²) at ff_hot, which left out M6. On the earlier design (C1 0.571 pF, no load on cmp_out) this bench gave 144.7, 82.2 and 312.2 uV at tt, ss_cold and ff_hot, with M6's term alone 105, 57 and 216 uV: as the second review estimated from reading the plan, as large as the rest. M6 charges cmp_out in weak to moderate inversion while the C1 node falls slowly, and its noise charge up to the edge does not fall with C1. It falls with the load on cmp_out, as sqrt(1 / (C_out V_swing)), while M6's current at the edge grows with C_out and the edge keeps its rate.

The sizer now counts three terms (sizing note): the ramp's 4kT (R1 + γ/g_m) over twice C1 ΔV_out / I, the precharge's kT/C1 times (k/ΔV_out)², and M6's (n U_T k/ΔV_out)² ρ q / (C_out V_swing), with n = 2.5, ρ = 0.65 and V_swing = 0.85 V from this bench on the earlier design. It shares the noise between C1 and a MIM load on cmp_out for the least charge a decision. The first cut scaled each term by what this bench measured over it on that earlier design at ff_hot (2.75, 1.98 and 1.45 in variance), where the short ramp and M4's source capacitance made the formulas low; it gave C1 2.10 pF and 132 fF on each cmp_out, an estimate of 120 uV at ff_hot against the 95.6 uV measured here, and a power estimate of 4.19 uW at ff_hot.

The sizer's ngspice iteration (sizing note, section Iteration) takes the scales from this bench on the comparator's extraction of each candidate instead, each term at the worse of ss_cold and ff_hot, 2 % inside the row's margin. Its chosen candidate has scales of 0.823, 0.948 and 1.250 in variance, C1 0.917 pF, a 91 fF load on each cmp_out and 0.70 of the variance to C1, and this bench gave it 116.7 uV at ff_hot on the extraction (ramp 88.4, precharge 46.2 and M6 60.5 uV), against the 120 uV that the sizer's margin of x1.25 on the 150 uV row allows.

## Fault

c1_quarter (tests/faults/c1_quarter.patch) halves the side of each C1 unit where the cells are rendered from design/sizes.toml, about a quarter of its area, so that a resize leaves the patch applicable, and signoff redraws the layout from it with `make layout`, so the quarter C1 reaches the GDS and the extraction. It names the noise item on the extraction (review DR-14); before the layout it named the noise/schematic item. With the first-cut sizes, run once outside signoff on a patched copy, `signoff sim signoff/adc_core.toml noise --schematic --corner ff_hot` gave 185.4 uV against the row's 150 uV, and signoff's faults check on the extraction gave 160.4 uV at ff_hot in the clean-clone CI run on commit 624abed, against 86.9 uV without the fault. With the sizes of the sizer's iteration, in the clean-clone CI run of commit 4d37478, the fault gives 243.1 uV at ff_hot on the extraction (ramp 212.3, precharge 85.3 and M6 82.2 uV), 132.5 uV at tt and 83.1 uV at ss_cold, against 116.7, 68.4 and 46.2 uV without it. The catch is wider than with the first cut, because the iteration sized C1 to the noise row's margin, so a quarter of it leaves no slack.

With 300 decisions we planted the fault in a copy of commit d597dd9 (`patch -p1` and `make layout`) and ran `signoff sim signoff/adc_core.toml noise --corner CORNER` there at each corner (runs nz_q_tt, nz_q_ss_cold and nz_q_ff_hot, copies of that copy's build/signoff/adc_core.sim.noise). Signoff's faults check in the clean-clone CI run of commit b703bda on two cores gave the same 233.8 uV at ff_hot and counted the fault caught.

| corner | input_noise_uv | ramp, decisions | ramp, density | precharge | M6 | without the fault | 1000 decisions, commit 4d37478 |
|---|---|---|---|---|---|---|---|
| tt | 127.0 uV | 109.3 uV | 109.9 uV | 46.7 uV | 44.8 uV | 66.6 uV | 132.5 uV |
| ss_cold | 79.9 uV | 69.0 uV | 69.4 uV | 29.0 uV | 27.8 uV | 44.7 uV | 83.1 uV |
| ff_hot | 233.8 uV | 201.6 uV | 202.6 uV | 85.3 uV | 82.2 uV | 113.6 uV | 243.1 uV |

The row fails at ff_hot, 84 uV past its 150 uV, and one standard error of the ramp term there is 15 uV. As before, tt and ss_cold hold.

## Cost

Every figure below comes from the bench's own step lines, which count the CPU of the Python process and of every ngspice process it waited for.

| corner | 1000 decisions, analysis | 1000 decisions, whole bench | 300 decisions, analysis of the three parts | 300 decisions, whole bench | wall time |
|---|---|---|---|---|---|
| tt | 466.6 s | 477.3 s | 66.9 s | 71.4 s | 29 s |
| ss_cold | 516.9 s | 529.8 s | 75.7 s | 80.0 s | 31 s |
| ff_hot | 418.6 s | 428.0 s | 64.6 s | 69.0 s | 28 s |

The 1000 decisions are those of the clean-clone CI run of commit 667bcc2 and the 300 those of runs nz_p_tt, nz_p_ss_cold and nz_p_ff_hot. The whole bench now takes 69 to 80 s of CPU a corner, inside the 120 s of the CI budget, and 220 s for the three corners against 1435 s. In the spec check of the clean-clone CI run of commit b703bda on two cores it took 83.5, 85.3 and 65.3 s at tt, ss_cold and ff_hot (the note "CI budget"). The levels take about 2 s of analysis, the frozen biases 0.1 s and the Python process 0.4 s, where it took 7 to 9 s with 1000 decisions. The wall time is that of `signoff sim` on eight shared cores. The three parts run at once, so a corner's wall time is about two fifths of its CPU here, and on two cores the parts share them.

A decision costs about 0.22 to 0.25 s of analysis, where it cost 0.42 to 0.52 s with the old settings. Fewer decisions give the rest of the saving. The c1_quarter runs took 59.5, 67.0 and 71.5 s of CPU at ff_hot, tt and ss_cold, because the quarter C1 shortens each ramp. The trnoise run makes twice the decisions of a corner, outside CI.

