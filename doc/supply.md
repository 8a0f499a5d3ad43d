# Supply bench

The supply bench measures the power of the analog core while it converts at 50 kS/s, the figure of the core_power row (at most 10 uW, the core from the supply and the references). Like the conversion bench, it runs the SAR sequencer (rtl/sar_sequencer.v) in Icarus Verilog inside ngspice through d_cosim, and it drives the adc_core schematic in 10-bit mode at tt, ss_cold and ff_hot. Both decks are rendered from the same macros (templates/sequencer.j2), so the timing, the references and the sequencer's events are the conversion bench's (the note "Conversion bench", Simulation settings).

## Runs

Each run makes three conversions and then idles for one period.

| period | input | measured |
|---|---|---|
| first conversion | middle of code 512 | no, it starts from the operating point |
| second conversion | middle of code 512, mid-scale | core_power_uw and each source's share |
| third conversion | middle of code 1000, near vrefp | core_power_uw and each source's share |
| idle | held | leakage_uw |

The inputs come from the behavioural SAR loop on the nominal weights, as in the conversion bench. The start input falls half way through the third conversion, so the sequencer holds its end phase through the idle period, with compare low, the top plates floating and the bits at the last code. Each period is read from half a tick before its phase boundary for exactly one period (20 us), so every edge of one conversion lies inside one window.

## Figures

The post script (`python3 -m fogsize.benches.supply post`) reads the waveforms that the deck writes and integrates each source's power, v times i at the simulator's own time points, over each period.

| figure | meaning |
|---|---|
| core_power_uw | the mean power that vdd, vrefp, vrefn and vcm deliver over a period at the worse of the two inputs, with each source that takes power back counted as zero |
| net_power_uw | the signed sum of the same four sources at the worse input |
| SOURCE_uw_mid, SOURCE_uw_top | each source's mean power with its sign, at mid-scale and near vrefp, vin among them |
| vin_power_uw | vin's power at the worse input, printed apart because it belongs to the input's source |
| pj_per_conversion | core_power_uw times the period |
| leakage_uw | the idle period's power, counted as core_power_uw is |
| vdd_pj_compare, vdd_pj_precharge, vdd_pj_rest | vdd's energy in a period while compare is high, in the 300 ns after each fall of compare, and in the rest |
| hand_* | the second method below |

A source that takes power back is counted as zero because a reference buffer on a tag cannot return it to the supply. The signed sum is printed beside it, and the report names every source that took power back. ngspice gives the current of a voltage source flowing into its positive node, so a source that delivers power carries a negative current. `test_each_source_delivers_the_power_of_its_resistors` runs a resistor deck with the bench's five sources through ngspice and checks each sign, one of them a source that takes power back.

The run fails when end_conv does not rise exactly three times, when compare does not rise exactly ten times in a measured period or rises at all in the idle period, when a compare never falls, and on a missing, garbled or short data file or a missing setting (tests/test_supply.py).

## Results

From `signoff sim signoff/adc_core.toml supply --schematic` on the schematics of the first-cut sizes that commit bb482da holds (C1 2.10 pF, M4 10.1 by 5.05 um, a 132 fF load on each cmp_out). Powers are in uW.

| corner | core_power_uw | worse input | vdd | vrefp | vrefn | vcm | net | vin | pJ a conversion | leakage |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.026 | mid-scale | 4.949 | 0.076 | -0.045 | 0.000 | 4.981 | 0.003 | 100.5 | 0.0007 |
| ss_cold | 5.403 | mid-scale | 5.316 | 0.087 | -0.050 | 0.000 | 5.353 | 0.000 | 108.1 | 0.0004 |
| ff_hot | 4.702 | mid-scale | 4.635 | 0.066 | -0.041 | -0.001 | 4.661 | 0.006 | 94.0 | 0.115 |

Near vrefp the core takes 4.962, 5.231 and 4.633 uW. The row holds at every corner with at least 1.85 times margin, and ss_cold is the worst corner. vdd delivers 98.5 % of the core's power at tt. vrefp delivers 0.076 uW at mid-scale and vrefn returns 0.045 uW of it. Near vrefp vcm takes back 0.031 uW as well, because the input has stepped up from mid-scale, so the sampling phase raises the bottom plates and pushes charge from the top plates into vcm, and vin delivers 0.055 uW.

Of vdd's 99.0 pJ a period at tt, 88.0 pJ flows in the 300 ns after compare falls, when M1 recharges both C1 nodes, 9.6 pJ while compare is high (cmp_out, the sharpeners, the flip-flop and the logic) and 1.4 pJ in the rest. C1's charge is therefore the dominant term, as the architecture expects. The leakage is negligible at tt and 0.115 uW at ff_hot, 2.4 % of the core's power there.

### After the sizer's iteration

With the sizes that the sizer's ngspice iteration chose (C1 0.917 pF, M4 8.20 by 4.15 um, a 91 fF load on each cmp_out; the sizing note, section Iteration), in the spec check of the clean-clone CI run of commit 4d37478, on the adc_core schematic. Powers are in uW.

| corner | core_power_uw | worse input | vdd | vrefp | vrefn | vcm | net | vin | pJ a conversion | leakage |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.411 | mid-scale | 2.335 | 0.076 | -0.044 | 0.000 | 2.367 | 0.003 | 48.2 | 0.0007 |
| ss_cold | 2.553 | mid-scale | 2.466 | 0.086 | -0.050 | 0.000 | 2.503 | -0.002 | 51.1 | 0.0004 |
| ff_hot | 2.449 | mid-scale | 2.384 | 0.066 | -0.040 | -0.001 | 2.408 | 0.006 | 49.0 | 0.116 |

Near vrefp the core takes 2.363, 2.449 and 2.396 uW. The worst corner is still ss_cold, at 2.553 uW against 5.403 uW with the first cut, and the row holds with 3.9 times margin. vdd delivers 96.9 % of the core's power at tt. The leakage at ff_hot is unchanged, 0.116 uW, and is now 4.7 % of the core's power there.

### On the core's extraction

signoff now runs the bench on adc_core's extraction. In a run of signoff's spec check on the tree of the commit that brought the core into signoff's configuration, the core takes 3.52 uW at least and 4.11 uW at most, at ff_hot, over the three corners, against 2.41 to 2.55 uW on the schematic above, and the row holds with 2.4 times margin. The extraction adds the wiring's capacitance to every node that the supply charges each conversion; the per-source figures of that run were not kept.

## Second method

We add up the terms of the core's power from charges and capacitances, each from the bench's own waveforms and the drawn sizes, and the post script prints them at every corner. The comparison is made at tt.

| term | how it is found |
|---|---|
| C1 | the decisions are counted from the bench's compare edges, ten a conversion. For each decision and each side, the fall of that side's C1 node from compare's rise to its lowest point before compare falls, times C1 at the corner's cap (2.101 pF at tt) and M6's gate (62 fF), times vdd, is the charge M1 draws back from vdd |
| cmp_out | each side's rise of cmp_out in each compare window, times its load (the MIM of the cmp_out load and 25 fF of devices, 132 fF at tt), times vdd |
| array | an ideal split array of the drawn units and bridge is stepped through the bench's own states, read in the middle of every phase (reset, sample and each bit). The charge into each bottom plate times its source's level, and the change of the top nodes' charge times vcm while reset is high, give each source's energy. Sources that return energy count as zero, as in the bench |
| drivers | the gate capacitance that each control input moves inside the core at one toggle (the switches, inverters and NANDs of its chain in dac_switches, and compare_b, run and run_b in each side of the comparator), plus the sharpener's second inverter, the NOR and the flip-flop's input at each edge, times vdd²/2 for each toggle counted in the bench. Junctions and wiring are left out |
| leakage | the bench's idle period |

| term, uW at tt | mid-scale | near vrefp |
|---|---|---|
| C1 | 4.369 | 4.343 |
| cmp_out | 0.428 | 0.428 |
| array | 0.064 | 0.048 |
| drivers | 0.216 | 0.200 |
| leakage | 0.001 | 0.001 |
| sum | 5.077 | 5.019 |
| bench | 5.026 | 4.962 |
| sum over bench | 1.010 | 1.012 |

The sum lies within 1.2 % of the bench at tt, against the 20 % that the check allows, which would catch a lost side or a factor of 2. The mean C1 fall is 1.12 V on each side at mid-scale. Near vrefp the vout side falls 1.110 V against the vcm side's 1.119 V, because on the first trials vout lies far below vcm and its M4 is starved. The C1 term alone, 87.4 pJ a period, stands beside the 88.0 pJ that vdd delivers in the 300 ns after compare falls.

The array term can also be held against each reference on its own. Near vrefp the ideal array gives 0.048 uW from vrefp, -0.027 uW from vrefn and -0.031 uW from vcm, where the bench gives 0.063, -0.042 and -0.031 uW. The vcm figures agree, and the references carry about 0.015 uW more in the bench, which the switches' junctions and the bottom-plate wiring that the ideal array leaves out can account for. We have not separated them.

At the other corners the sum over the bench is 0.917 at ss_cold and 1.079 at ff_hot. At ss_cold vdd delivers 96.6 pJ in the 300 ns after compare falls, where the C1 term is 86.9 pJ, so about 10 pJ a period, 0.5 uW, flows while C1 recharges and is in no term. M6 stays on until M1 brings its gate back within a threshold of vdd, while M7 already pulls cmp_out low, and the sharpener sees cmp_out fall slowly, so crowbar current in those devices is the likely cause. We have not measured it device by device. At ff_hot the sum is 0.37 uW above the bench, and the idle period's leakage and the drivers' gate capacitance are the least certain terms there.

With the iteration's sizes the same sum at tt is C1 1.872, cmp_out 0.294, array 0.064, drivers 0.224 and leakage 0.001 uW at mid-scale, 2.455 uW against the bench's 2.411, 1.018 of it (1.021 near vrefp); at ss_cold 0.937 and at ff_hot 1.036 (the same CI run). C1's recharge is still the dominant term, 76 % of the sum at tt.

## Beside the sizer's estimate

The sizer estimates the core's power at ff_hot only (the sizing note). The table is for the first-cut sizes of commit bb482da.

| uW at ff_hot | sizer | second method, mid-scale | bench |
|---|---|---|---|
| comparator, C1 and cmp_out | 3.813 | 4.635 | |
| array | 0.063 | 0.061 | |
| drivers | 0.275 | 0.261 | |
| leakage | 0.041 | 0.115 | |
| core | 4.193 | 5.072 | 4.702 |

The sizer is 11 % under the bench at ff_hot. Its comparator term takes each side's C1 drop as M6's trip at ff_hot, 0.890 V, where the bench's C1 nodes fall 0.97 V on average, and its leakage is about a third of the idle period's. The bench's worst corner is ss_cold, which the sizer does not estimate.

With the iteration's sizes the estimate also counts the comparator's logic (the flip-flop, the sharpeners and the compare line): comparator 1.769, logic 0.177, array 0.063, drivers 0.296 and leakage 0.041 uW, 2.346 uW at ff_hot against the bench's 2.449 uW, 4 % under it, in the CI run above. The iteration does not minimise the estimate but the bench's figure at the worse of ss_cold and ff_hot.

## Cost

Each corner takes 161 to 167 s of ngspice analysis when the three corners run side by side on an otherwise idle machine, about 8.2 minutes of CPU for the three, and 204 to 226 s in the run of the Results, which shared the machine with the test suite. With the iteration's sizes each corner took 138 to 142 s of analysis in the clean-clone CI run of commit 4d37478. The post script takes about 1 s. The three periods of conversion cost about 16 000 time points each and the idle period about 4 000. The deck needs the conversion bench's tolerances (reltol 1e-4, chgtol 1e-16) to convert correctly, and the architecture's CI budget gives the supply bench at most 3 conversions a corner, which it uses. Each run writes a 27 MB data file into its run folder.

A clean-clone `.ci/run` with the supply bench and the first-cut sizes, before the sizer's iteration, under `taskset -c 0,1` took 63.8 minutes, about 4 minutes over the 60 that the architecture allows on two cores: install 7 s, pytest 192 s, build 12 s, signoff's spec check 1987 s and its faults 1626 s. The supply bench's three runs took 148 to 169 s of analysis there and ran beside the comparator and noise benches. The faults' serial path, c1_quarter rerunning the noise bench's three corners in one job, was most of the 27 minutes of faults. The overrun stood in signoff/pending as ci:two_core_budget. With the sizes of the sizer's iteration a clean-clone `.ci/run` of commit f35d585 under `taskset -c 0,1` took 56.3 minutes: install 5 s, pytest 172 s, build 18 s, signoff's spec check 1715 s and its faults 1468 s, c1_quarter again the longest of them. That is 3.7 minutes inside the 60, so the row is gone; the margin is small, and the carry bench of the architecture's bench table is not in it yet. The benches and the faults' serial path are each still over their own shares of the budget, and the noise bench over its CPU a corner (signoff/pending, ci:step_budgets and ci:noise_cpu).
