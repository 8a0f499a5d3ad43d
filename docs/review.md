# Review table

One row for each finding of the design review of the architecture, and one for each case of the second review. Each names the test or run that shows the fix, or says that the part is not built yet. A part that is not built yet also stands in signoff/pending.

## Design review

| finding | fix | shown by |
|---|---|---|
| DR-1 flip-flop always latched 0 | fixed roles: the vcm side clocks, the vout side is the data | not built yet: tdc_flop, comparator and the comparator bench's ±1 mV cases |
| DR-2 noise missed C1's reset noise and did not repeat | .noise at a frozen mid-ramp bias, seeded trrandom over 1000 decisions, precharge kT/C in quadrature | not built yet: noise bench |
| DR-3 resolution measured the bench's own step | resolution from the flip-flop window and the time gain | not built yet: comparator bench |
| DR-4 MSB termination sampled vin | the MSB termination stays on vrefn | partly: the array gives the MSB termination its own bottom-plate net (`test_msb_termination_is_its_own_net`, and lvs of dac_array); the switches that hold it on vrefn and the linearity test of vin's weight are not built yet |
| DR-5 a kT/C-sized unit fails DNL on mismatch | C_U sized for mismatch, effective area of at least 15 um² | the sizer sets C_U from the worst of 40 seeded samples of the array's weights at each cap corner and reports sigma(DNL) at 511/512 (`test_matching_binds_the_unit_at_the_specified_range`, `test_sigma_of_the_sizer_against_the_formula`); the matching bound of fogsize.equations gives 0.33 LSB at the kT/C unit (`test_matching_bound_at_the_ktc_unit`) and agrees with a seeded Monte Carlo of the carry (`test_matching_bound_against_monte_carlo`); signoff's own 40 samples run once the linearity bench exists |
| DR-6 the DAC was given the whole phase to settle | 1/4 LSB settling before compare, tau at most about 60 ns at ss_cold | partly: the sizer gives the bottom-plate switches the time left after an 11-tick compare window, 57 ns of tau at ss_cold, from ngspice on-resistance over the whole reference range (`test_switch_meets_its_tau`, `test_settling_budget_just_inside_and_past_the_phase`); the carry bench at ss_cold is not built yet |
| DR-7 leakage and full C1 discharge broke 10 uW | hvt or long PMOS, discharge stops at cmp_out, leakage point at ff_hot | partly: M1 is hvt and M6 is 0.5 um long (`test_pmos_that_can_sit_off_are_hvt_or_long`), and the sizer's power estimate at ff_hot counts C1's charge, the array, the drivers and the leakage that ngspice gives at ff_hot (`test_whole_sizing_and_power`, `test_off_gate_between_references_leaks_far_less_than_a_pfet_at_zero_gate`); the supply bench is not built yet |
| DR-8 the CI time table could not hold the fault runs | one process per linearity run, .ci/run prints each step's time | partly: .ci/run and `make check` print the time of install, pytest, build and signoff; no bench runs yet |
| DR-9 benches probed unreachable nets | vout and vx labelled in the top cell, size faults patch design/sizes.toml | partly: vout and vx are ports labelled in dac_array's top cell (`test_every_port_labelled`, lvs); adc_core and the linearity bench are not built yet |
| DR-10 the carry bench could not see transistor-level errors | offset taken out at code 16, at least 5 steps an edge, void without both codes | not built yet: carry bench |
| DR-11 fault entries landed before they could be caught | each entry comes with its part, patches a source and rebuilds | open_bottom_plate_lvs and no_guard_ring patch the array's layout writer and rebuild with `make layout`, caught by signoff's faults check; the other three faults stand in signoff/pending |

## Second review

These cases were found by reading the plan. No part they concern is drawn yet, so no simulation of them was run. Each held for the plan as written, and the rule below is what the part must follow when it is built.

| case | held for the plan because | rule for the part | status |
|---|---|---|---|
| M6's noise is left out of the noise figure | the bench freezes the bias at mid-ramp, where M6 is off, and adds only the precharge term; the estimated M6 term (about 0.19 mV per side at r near 1) does not fall with C1 | the noise bench adds the drain-current noise of both M6 devices, integrated through the cmp_out crossing and referred to the input by the measured gain, and the sizer counts this term when it sizes M6 and the cmp_out load | not built yet (review:m6_noise) |
| kickback shifts the whole transfer curve | M4's channel charge returns to the floating vout when compare rises (about 29 fC on 1 pF, near 60 LSB), the vcm side is held by its port, and no row sees a common shift | the core cancels the kickback (an oppositely switched dummy on vout, or an equivalent), and the carry run is voided when the code-16 edge lies more than a stated few LSB from its ideal vin | not built yet (review:kickback) |
| the compare window can be shorter than the allowed decision time | in 8-bit mode at 50 kS/s a master-clock tick is 114 ns, so the longest window under 1 us is 909 ns, below the 1000 ns the decision_time row allows, and every locked corner runs 10 bits | compare stays high for at least 1 us in every mode, with ticks rounded up (11 ticks in 10-bit mode), the switch tau limit drops to about 55 ns, and a bench case runs below 10 bits | partly: the sizer holds compare at 1 us or more in 10, 8 and 6-bit mode and sizes the switches for the 57 ns of tau left with a 5 ns non-overlap (`test_compare_window_holds_the_decision_time_in_every_mode`); the sequencer and a bench case below 10 bits are not built yet (review:compare_window) |
