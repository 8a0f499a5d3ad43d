Review table
============

One row for each finding of the design review of the architecture, and one for each case of the second review. Each names the test or run that shows the fix, or says that the part is not built yet. A part that is not built yet also stands in signoff/pending.

Design review
-------------

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - finding
     - fix
     - shown by
   * - DR-1 flip-flop always latched 0
     - fixed roles: the vcm side clocks, the vout side is the data
     - partly: the comparator schematic wires the vcm side's edge to the clock and the vout side's to the data (``test_the_vcm_side_clocks_the_flip_flop``), and tdc_flop in ngspice takes whichever edge came first, in both orders (``test_the_flip_flop_takes_the_data_that_came_first``); the conversion bench converts inputs at both ends of the range at three corners; the comparator bench places ±1 mV cases about each run's trip point at tt, ss_cold and ff_hot and fails when the decision is low above the trip point or the vout side's cmp_out does not lead above it and lag below it (``test_a_swapped_sense_fails``, ``test_swapped_sides_fail``; comparator note, "Results")
   * - DR-2 noise missed C1's reset noise and did not repeat
     - .noise at a frozen mid-ramp bias, seeded trrandom over 1000 decisions, precharge kT/C in quadrature
     - the noise bench prints the ramp term from 1000 seeded decisions, the ramp term from the density, the precharge term and the M6 term separately at tt, ss_cold and ff_hot (``test_the_total_is_the_terms_in_quadrature``); the hand value sqrt(kT/C1 (2r + r^2)) and the trnoise run of ``make characterise`` stand beside them (noise note, "Second methods")
   * - DR-3 resolution measured the bench's own step
     - resolution from the flip-flop window and the time gain
     - the comparator bench gives the window in place and on tdc_flop alone driven by the recorded edges, each over the measured time gain, and feeds both windows with the measured V_R1, ΔV_out and R1 C1 into equation (6) through fogsize.equations (``test_equation_6_on_the_measured_window``; comparator note, "Second methods")
   * - DR-4 MSB termination sampled vin
     - the MSB termination stays on vrefn
     - partly: the array gives the MSB termination its own bottom-plate net (``test_msb_termination_is_its_own_net``, and lvs of dac_array), and the only switch of that net in dac_switches goes to vrefn (``test_the_msb_termination_never_sees_vin``); the linearity bench measures vin's weight on the adc_core schematic at 31.989 to 32.002 of the 33 units at vout over 40 samples at three corners (linearity note, "Results on the schematic")
   * - DR-5 a kT/C-sized unit fails DNL on mismatch
     - C_U sized for mismatch, effective area of at least 15 um²
     - the sizer sets C_U from the worst of 40 seeded samples of the array's weights at each cap corner and reports sigma(DNL) at 511/512 (``test_matching_binds_the_unit_at_the_specified_range``, ``test_sigma_of_the_sizer_against_the_formula``); the matching bound of fogsize.equations gives 0.33 LSB at the kT/C unit (``test_matching_bound_at_the_ktc_unit``) and agrees with a seeded Monte Carlo of the carry (``test_matching_bound_against_monte_carlo``); signoff's 40 samples of the linearity bench on the adc_core schematic give a worst DNL of 0.421 to 0.438 LSB at tt, ss_cold and ff_hot with C_S trimmed for the parasitic on vx, and a median of 0.18 LSB, beside the sizer's 0.587 and 0.18 LSB (linearity note, "Sizer comparison")
   * - DR-6 the DAC was given the whole phase to settle
     - 1/4 LSB settling before compare, tau at most about 60 ns at ss_cold
     - the sizer gives the bottom-plate switches the time left after an 11-tick compare window, 57 ns of tau at ss_cold, from ngspice on-resistance over the whole reference range (``test_switch_meets_its_tau``, ``test_settling_budget_just_inside_and_past_the_phase``); the conversion bench converts at ss_cold with the sequencer's timing; on the core's extraction at ss_cold no trial of the carry bench has a ramp mean that departs from its conversion's k and ramp offset by more than 0.038 LSB, against the settling rule's 1/16 LSB, the MSB trial of the conversion at the middle of code 511 among them (the note "Carry bench", section Results)
   * - DR-7 leakage and full C1 discharge broke 10 uW
     - hvt or long PMOS, discharge stops at cmp_out, leakage point at ff_hot
     - partly: every pfet of every cell that can hold the supply is hvt or at least 0.5 um long (``test_every_pmos_that_can_hold_the_supply_is_hvt_or_long``), each VTC ends its own discharge once its edge rises (``test_each_side_stops_its_own_discharge``), and the sizer's power estimate counts the leakage that ngspice gives at ff_hot (``test_whole_sizing_and_power``); the supply bench on the adc_core schematic gives 2.45 uW at ff_hot while converting with the sizes of the sizer's iteration (4.70 uW with the first cut) and prints the idle period's leakage apart, 0.116 uW (supply note, "Results"); on the extraction it does not run yet, as adc_core has no layout
   * - DR-8 the CI time table could not hold the fault runs
     - one process per linearity run, .ci/run prints each step's time
     - partly: .ci/run and ``make check`` print the time of install, pytest, build and signoff, and the conversion and supply benches print their analysis and post times; the linearity bench runs one process per sample and prints its ngspice, post and total CPU, 1.3 to 2.3 s of ngspice CPU a run (linearity note, "Cost")
   * - DR-9 benches probed unreachable nets
     - vout and vx labelled in the top cell, size faults patch design/sizes.toml
     - partly: vout and vx are ports labelled in dac_array's top cell (``test_every_port_labelled``, lvs) and nets of the adc_core schematic that the conversion and linearity benches read; the linearity bench fails with a message on a netlist without vout, a garbled netlist and a missing environment (``test_the_command_fails_without_vout``, ``test_the_command_fails_on_a_garbled_netlist``, ``test_the_command_fails_without_its_environment``); adc_core's layout is not built yet
   * - DR-10 the carry bench could not see transistor-level errors
     - offset taken out at code 16, at least 5 steps an edge, void without both codes
     - the carry bench reads each transition as the input plus the residue of the trial that tries it, so that an offset shared by every trial moves every transition alike and no DNL (``test_one_decision_against_its_residue_sign_is_not_a_fault``, ``test_an_offset_that_every_trial_of_a_conversion_shares_is_not_settling``); the run is void when a needed transition is missing (``test_a_missing_transition_voids_the_run``, ``test_a_code_two_away_from_its_place_fails``, ``test_transitions_moved_past_the_places_reach_void_the_run``) or code 16's transition lies more than 4 LSB from its ideal input (``test_code_16_more_than_four_lsb_from_its_ideal_input_voids_the_run``); the second method bisects each of the six transitions with whole conversions at ss_cold, 6 steps each, whose DNLs agree with the residues' within 0.042 LSB against the 1/16 LSB allowed (design/carry_bisection.toml; the note "Carry bench", section Second method); the bench prints the behavioural loop's DNL on its own weights beside each carry's, and the two differ by at most 0.052 LSB at tt and ss_cold and by up to 0.175 LSB at ff_hot, where leakage moves vout against hold between a conversion's MSB trial and its last (the note "Carry bench", section Results)
   * - DR-11 fault entries landed before they could be caught
     - each entry comes with its part, patches a source and rebuilds
     - open_bottom_plate_lvs and no_guard_ring patch the array's layout writer and rebuild with ``make layout``, caught by signoff's faults check; cs_equals_cu and c1_quarter patch the array's writer and the cell renderer, not design/sizes.toml, so that a resize leaves them applicable, and every patch is applied with ``patch --dry-run -p1`` in pytest (``test_every_patch_applies_to_the_tree``); open_bottom_plate_dnl stands in signoff/pending
   * - DR-12 the flip-flop's window was measured with sharp edges
     - resolution measured in place; a sharpening stage before the flip-flop
     - each VTC has its sharpening inverters between M6 and the flip-flop, with a weak long pfet in the first; the comparator bench measures the resolution in place on the comparator schematic at tt, ss_cold and ff_hot, 31 to 57 uV, and tdc_flop alone driven by the recorded edges, in both directions of the decision, as its second method (comparator note, "Results" and "Second methods"); on the comparator's extraction, with the sizes of the sizer's iteration, it gives 28.3, 54.2 and 35.9 uV in place at tt, ss_cold and ff_hot, and tdc_flop cut out of the same extraction gives 27.7 to 53.4 uV for the falling decision (comparator note, "After the sizer's iteration"); the sizer's iteration corrects its resolution estimate by the figure on the extraction
   * - DR-13 comparator cases were placed about vcm on mismatch samples
     - each run finds its trip point by bisection first
     - every comparator run bisects its trip point first and places each case about it; a planted offset of 3 mV in series with the input moves the trip point by 3 mV and keeps the time gain within 2 % (``test_a_planted_offset_still_gives_the_time_gain``); the 40 samples of the offset row lie from -3.6 to +3.0 mV (comparator note, "Offset")
   * - DR-14 fault entries named rows that fail for want of a layout
     - schematic items until the layout lands, extracted items after
     - cs_equals_cu names the dnl/schematic item, which the clean schematic passes, with ``make render`` as its build (signoff's faults check); it moves to the extracted item with the layout; c1_quarter names the noise item on the comparator's extraction, with ``make layout`` as its build, so that the quarter C1 reaches the GDS; with the sizes of the sizer's iteration it gives 243.1 uV at ff_hot against the row's 150 uV in signoff's faults check (noise note, "Fault")
   * - DR-15 the conversion bench's code limit lay inside offsets the design already has
     - the code error is held to a written offset budget
     - the offset budget in the conversion note ("Offset budget") gives each term at three corners, now the injection and kick left between vout and hold, the reset residue and 3 sigma of the comparator's offset, and the code_error row of our configuration holds the converted codes to it, 20 LSB, at tt, ss_cold and ff_hot in 10-bit and 6-bit mode (signoff's conversion bench); with the sizes of the sizer's iteration the worst sum is 15.4 LSB and every converted code is exact
   * - DR-16 weights from large floating steps carried M4's gate capacitance
     - weights measured about vout = vcm
     - the linearity bench measures each weight by .ac about vout = vcm; ``python3 -m fogsize.benches.linearity steps`` at ss_cold sample 1 shows weights from large floating steps 0.24 % apart and the DNL at 511/512 moved by 0.73 LSB with the 10.1 by 5.05 um M4 (linearity note, "Large floating steps"); on the core's extraction at ss_cold the carry bench's transistor-level conversions give +0.0645 LSB of DNL at 511, where the behavioural loop on the bench's .ac weights gives +0.0907 LSB (the note "Carry bench", section Results)
   * - DR-17 the carry residue at the edge was not the trial's transition
     - the residue is the gap 1 ns before compare rises; a trial whose ramp mean departs from k times its residue by more than 1/16 LSB voids the run; only an inverted pair voids for sign; inputs placed on the bench's own weights; whole-conversion bisection as the second method
     - the settling rule, taken against k from the large-gap trials and the ramp offset that every trial of a conversion shares (``test_a_trial_still_settling_voids_the_run_just_past_a_sixteenth``, ``test_a_drawn_trial_that_drifts_in_its_ramp_voids_the_run``, ``test_an_offset_that_every_trial_of_a_conversion_shares_is_not_settling``, ``test_k_is_taken_from_the_large_gaps``); the inverted pair, and single decisions against their residue's sign that do not void (``test_an_inverted_pair_voids_the_run``, ``test_one_decision_against_its_residue_sign_is_not_a_fault``); on the core's extraction k is 1.084 to 1.112 and the ramp offset -0.11 to +0.10 LSB; whole-conversion bisection at ss_cold, within 0.042 LSB of the residues' DNL at each of the four carries (the note "Carry bench", section Second method)
   * - DR-18 open_bottom_plate_dnl would crash instead of failing
     - the linearity deck solves a netlist with a floating bottom plate and prints a failing figure
     - the deck puts 1e15 ohm from every node to ground, and a schematic netlist with the first unit of bit 9 floating gives 32.98 LSB of DNL at code 511 and no error, where the bench had stopped on vout's bias at 0.62 V (``test_a_floating_bottom_plate_gives_a_failing_dnl_and_no_error``), while the clean weights stay within one part in a million (``test_the_shunt_leaves_the_clean_weights_as_they_were``; linearity note, "Method"); the fault open_bottom_plate_dnl patches the array's writer as open_bottom_plate_lvs does, is built with ``make layout`` and fails the dnl row on the core's extraction in signoff's faults check with all 120 values from 32.58 to 33.52 LSB and no error (linearity note, "Fault")
   * - DR-19 trimming C_S moves vout off hold, and hold could not be trimmed
     - hold_array carries a trim capacitor, sized in the same extraction loop as C_S, and |C(vout) - C(hold)| from the extraction is held to 0.6 fF
     - hold_array's 33rd unit is the trim, one unit drawn wider because the kit's smallest MIM device (about 9.2 fF) is larger than the femtofarads to follow (``test_the_trim_unit_takes_what_c_px_adds_to_vout``, ``test_the_trim_unit_follows_a_wrong_bridge``, ``test_the_trim_unit_grows_by_the_extractions_offset``); the hold block is drawn with the array's pitch, straps, shields and bus so that its units see vout's neighbours, and on signoff's extractions of dac_array, hold_array and dac_switches alone, before the trim from the core, ``python3 -m fogsize hold`` gave hold 10.44 fF below vout, a predicted kick error of 441 uV at ff_hot (the note "DAC switches and hold load layout", section Hold against vout; ``test_vout_sees_the_msb_units_and_the_bridge_in_series_with_the_lsb_side``, ``test_kick_error_of_the_review_case``); on the adc_core schematic the trim brought the conversion bench's kick error at ff_hot from 18.8 to 2.96 uV, against 21.1 and 2.5 uV that the capacitance difference predicts (conversion note, "With hold's trim unit"); the trim unit is now sized with C_S in the trim rounds on the core's extraction (``make trim``, design/trim.toml), as long as a unit and 5.82 um wide, and the extraction puts hold 0.31 fF below vout at tt, held to 0.6 fF by the row hold_balance of our configuration (``test_just_past_and_just_inside_the_row_on_either_side``); on the extraction the kickback row gives 7.0 uV at tt and 62.3 uV at ff_hot, against 8.5 and 22.4 uV that the capacitance difference at each corner's MIM edge predicts, and 159.7 uV at ss_cold in 10-bit mode against 1.0 uV, past the row's 122 uV, which stands in signoff/pending with what was seen (the note "Core layout", section Kickback)
   * - DR-20 a loop that stopped at once, watched too little and broke the size faults
     - a descent that steps a held first cut down, judges every constraint at ss_cold and ff_hot, and size faults that a resize leaves applicable
     - on stand-in figures a first cut that holds every constraint still steps down (``test_a_first_cut_that_holds_every_constraint_still_steps_down``), a step that saves under 2 % stops the descent and one that saves 2 % does not (``test_a_step_that_saves_under_two_percent_stops_the_descent``, ``test_a_step_that_saves_two_percent_goes_on``), a constraint that never holds ends it at the count with a non-zero exit that names it (``test_a_constraint_that_never_holds_ends_at_the_count_and_names_it``), and a missing or garbled figure stops it (``test_a_missing_figure_stops_the_descent``, ``test_a_garbled_power_stops_the_descent``); the constraints are every binding row with a bench at x1.25, our own rows in 10-bit and 6-bit mode, M4's margin, the reset residue and the 32-code carry, each at its worst place (``test_the_worst_corner_of_a_max_in_both_orders``, ``test_the_binding_constraint_in_both_orders``); the sizing note's iteration table ("Iteration") gives the five candidates of ``make size``, from 5.333 uW to 2.553 uW, with the constraints each broke, and an earlier run of the loop without the 2 % guard on the corrected estimates, whose folder is not kept, broke the decision time at its fourth candidate (805.6 ns at ss_cold) and the noise at its fifth (121.1 uV at ff_hot); c1_quarter and cs_equals_cu patch the cell renderer and the array's writer, so they apply after a resize (``test_every_patch_applies_to_the_tree``)
   * - DR-21 the supply hand check counted 13 decisions and credited returned power
     - decisions counted from the bench's compare edges, each side's C1 fall from its own waveform, and a source that takes power back counted as zero
     - the supply bench's second method counts ten decisions a conversion from its compare edges and takes each side's fall from its own C1 node, 1.12 V on each side at mid-scale and 1.110 V against 1.119 V near vrefp at tt, and its sum lies within 1.2 % of core_power_uw at tt with the first-cut sizes of commit bb482da and within 1.8 % with the sizes of the sizer's iteration (supply note, "Second method"; ``test_the_c1_and_cmp_out_terms_follow_the_drops``); core_power_uw counts vrefn and vcm, which take power back, as zero and prints net_power_uw beside it (``test_a_source_that_takes_power_back_counts_as_zero``), with each source's sign taken from a resistor deck in ngspice (``test_each_source_delivers_the_power_of_its_resistors``)
   * - DR-22 the MSB bit lines coupled to vout
     - a vss guard line on metal1 above and below each row's bottom-plate lines, joined to the ring at both ends, and a row of our own, msb_carry_error, that holds the MSB carries of the array's extracted weights to 0.1 LSB with the 31/32 carry made exact
     - the array_weights bench on signoff's extraction of dac_array, with nominal MIMs, gives 0.194 LSB at 511/512 on the array before the guard lines (commit 669c2a4) and 0.0017 LSB at 255/256 after them, 0.0016 to 0.0017 LSB over the three corners (the array's note, "Weights on the extraction"); the bench fails a case just past 0.1 LSB and passes one just inside (``test_just_past_and_just_inside_the_row``), finds the worst carry in either order (``test_worst_is_found_in_either_order``) and fails on a netlist that lacks a bit's net or is garbled (``test_broken_netlists_fail``)
   * - DR-23 views built only by ``make views`` never reached CI
     - every view is built by ``make build`` into build/, [[rebuilt]] compares the committed copy with that build, and ``make views`` only copies; a test that needs a built view makes its own
     - the render step writes build/render/views/adc_core.sym and the build step Magic's build/layout/adc_core.lef, and [[rebuilt]] holds views/adc_core.sym and views/adc_core.lef equal to them; the symbol's xschem test and the LEF script's test build what they need in their own temporary folders (``test_xschem_lists_the_nets_in_subckt_order_and_writes_no_body``, tests/test_lef.py); the datasheet, which no build step can make before signoff has run, is held to the run after signoff by ``make check`` (``test_a_figure_just_past_its_printed_digit_fails``, ``test_a_missing_row_fails``); ``make views`` also draws the layout again for the LEF, because a copy alone would keep the LEF of the previous layout; the Verilog-A model is not written yet
   * - DR-27 a subcircuit symbol wrote an empty adc_core into the netlist
     - adc_core's symbol is a primitive with a format string, and its test fails on an empty adc_core body
     - xschem netlists a test schematic that places the symbol and drives every pin, in batch and without a display, and the instance line lists the nets in the .subckt order of cells/adc_core.spice with no adc_core body in the netlist (``test_xschem_lists_the_nets_in_subckt_order_and_writes_no_body``); a copy of the symbol with vin and vrefp swapped fails on the order (``test_two_swapped_pins_fail``), and a copy of type subcircuit fails on the empty body that xschem then writes (``test_a_subcircuit_symbol_without_a_schematic_fails``)

Second review
-------------

These cases were found by reading the plan. Each held for the plan as written, and the rule below is what the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 20 30 30 20

   * - case
     - held for the plan because
     - rule for the part
     - status
   * - M6's noise is left out of the noise figure
     - the bench freezes the bias at mid-ramp, where M6 is off, and adds only the precharge term; the estimated M6 term (about 0.19 mV per side at r near 1) does not fall with C1
     - the noise bench adds the drain-current noise of both M6 devices, integrated through the cmp_out crossing and referred to the input by the measured gain, and the sizer counts this term when it sizes M6 and the cmp_out load
     - the noise bench integrates the kit's drain-current noise into cmp_out at eight frozen points through the crossing, referred by the charging current and the measured gain, and the sizer counts the term and shares the noise between C1 and a MIM load on cmp_out (noise note; sizing note); it runs on the comparator's extraction too, where the bench finds M6 among the extracted devices, and with the sizes of the sizer's iteration M6's term is 31.6, 18.4 and 60.5 uV of 68.4, 46.2 and 116.7 uV at tt, ss_cold and ff_hot; the iteration scales the sizer's M6 term by the figure on the extraction (noise note, "Results"; sizing note, "Iteration")
   * - kickback shifts the whole transfer curve
     - M4's channel charge returns to the floating vout when compare rises (about 29 fC on 1 pF, near 60 LSB), the vcm side is held by its port, and no row sees a common shift
     - the core cancels the kickback (an oppositely switched dummy on vout, or an equivalent), and the carry run is voided when the code-16 edge lies more than a stated few LSB from its ideal vin
     - cancelled on the schematic: the comparator's reference input is the node hold, 33 units reset and released with vout by a copy of its top-plate switch (``test_the_comparator_compares_vout_with_hold``, ``test_the_hold_load_has_the_units_that_vout_sees``); the kick of 42 to 76 mV lands on both inputs, and the kickback row of our configuration holds the error it leaves to 122 uV at three corners in both modes, 26 uV at worst (conversion note, "Results"); on the core's extraction it holds at tt and ff_hot (7.0 and 62.3 uV) and is missed at ss_cold in 10-bit mode (159.7 uV, adc_core:spec:kickback in signoff/pending); the carry run is void when code 16's transition lies more than 4 LSB from its ideal input (``test_code_16_more_than_four_lsb_from_its_ideal_input_voids_the_run``), and on the core's extraction it lies +0.41, +0.34 and +0.43 LSB from it at tt, ss_cold and ff_hot (the note "Carry bench", section Results)
   * - the compare window can be shorter than the allowed decision time
     - in 8-bit mode at 50 kS/s a master-clock tick is 114 ns, so the longest window under 1 us is 909 ns, below the 1000 ns the decision_time row allows, and every locked corner runs 10 bits
     - compare stays high for at least 1 us in every mode, with ticks rounded up (11 ticks in 10-bit mode), the switch tau limit drops to about 55 ns, and a bench case runs below 10 bits
     - the sizer holds compare at 1 us or more in 10, 8 and 6-bit mode (``test_compare_window_holds_the_decision_time_in_every_mode``); the sequencer gives at least 1 us at N = 1, 6 and 10 under Icarus (``test_conversions_meet_the_timing``), and the conversion bench's compare_window row holds it at three corners in 10-bit and 6-bit mode
