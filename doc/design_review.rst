Design review
=============

Each row is a failing case found in the design, with its severity, the fix or the reason there is none, and the test or run that covers it. DR1 to DR11 come from the review of the architecture before any design work. R2-1 to R2-4 are the cases of the second review of the plan, R3-1 to R3-8 those found by the review of the first two cells once they were built, R4-1 to R4-3 those found while building the trends study, R5-1 to R5-6 those found while characterising the remaining four cells, R6-1 to R6-5 the cases of the third review, measured on the landed build, R7-1 to R7-4 those found while building the aging model, R8-1 to R8-5 those found while building the delay calculator, R9-1 to R9-5 those found by using a build as a new user would, R10-1 to R10-14 the cases of the fourth review, R11-1 to R11-8 those found while repairing the third review's cases, by a second round of use as a new user and by tests that picked a worst in one order only, R12-1 to R12-5 those found while building the rings and while moving the package into its stages, R13-1 to R13-5 those found while building the sub-grid's check, while timing Yosys netlists as written and while building Monte Carlo, R14-1 to R14-4 those found while speeding up the Monte Carlo ring and by a further round of use as a new user, and R15-1 that of an aged transition between load points. Where the part a case concerns is not built yet, the row names the pending item that carries the rule until it is.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A latch setup probe with D too late leaves Q low, its crossing measure fails and the rule that a failed measure stops the job ends the bisection at the first failing probe.
     - high
     - Probes are judged by the output voltage at a fixed time after the closing edge. A deck declares the measures that may be absent, and any other failed measure stops the job.
     - tests/test_spice.py (``test_measures_by_point``, ``test_failed_measure_outside_the_optional_list_stops``); tests/test_constraint.py (a missing crossing judges a fail without stopping, a failed required measure stops, the fresh latch's setup and hold pass at the value and fail 30% short); the [[fault]] ``crossing_required``, whose patch makes the crossing required and stops the bisection; the confirmation round of every build, which probes each value 30% short (reports/first_cells.md, section "Latch constraints"); signoff's arcs check of the setup, hold and pulse width at one grid point. The definitions are in doc/constraints.rst.
   * - DR2
     - The aging is smaller than the bounds meant to check it, so a calculator with no aging or double aging passes a 10% period bound and a 1 ps sigma bound.
     - high
     - Gates on the change from fresh: period change within 10% plus 0.5 ps, model change within 10% plus 0.2 ps, sigma within 10% plus 0.05 ps at a ring stage and at a slow point.
     - The model's gate: tests/test_playback.py (the change bound at and just past 10% plus 0.2 ps, which rows miss, and the gate on every arc of the four aged libraries) and the [[fault]] ``change_bound_doubled``. The ring gates: tests/test_ring.py (the clkinvkapwr_2 and isobufsrc_4 rings running and parked at ten years, mean and summed, and the period and change bounds just inside and just past) and reports/rings.md (all six cells, 24 gates, from ``thresh-ager ring-report -j 6``). The Monte Carlo gates: tests/test_montecarlo.py (the stage sigma of clkinvkapwr_2 and isobufsrc_4 against direct runs of the same 50 samples, at a ring stage's point and at a slow, heavy point, and the bound just inside and just past), the [[fault]] ``one_draw_per_instance``, and reports/montecarlo.md (every cell at 200 samples, and the ring's period sigma against 50 whole transistor-level rings).
   * - DR3
     - A plain operating point of the latch with SLEEP_B low follows D, so the held states never appear in the stress map or in leakage.
     - high
     - Each stored state is forced with ``.nodeset`` and the map fails when the operating point does not show the requested Q.
     - tests/test_latch.py (every held state shows its level, the leakage follows the held level and not D, swapped storage levels fail the operating point and a transient, hand duties of two latch devices); tests/test_constraint.py (a pulse-width probe whose state is not held stops); tests/cases/hand_shifts.toml with every latch device; the [[fault]] ``held_state_without_nodeset``.
   * - DR4
     - A parked ring of buffers holds every node at one level, and an assumed alternation marks the wrong devices.
     - medium
     - Parked node levels come from one DC operating point of the parked ring.
     - tests/test_ring.py (``test_a_parked_buffer_ring_holds_every_node_at_one_level``, the inverter ring's alternation, a node 10% of the supply from both rails refused) and the [[fault]] ``parked_levels_alternate``.
   * - DR5
     - Monte Carlo tails of relaxed devices pass the lowest shift level and stop the run.
     - medium
     - Shift levels of -80 to +120 mV and a range test with a sample just past each end.
     - tests/test_agingmodel.py (a shift just past each end fails, both ends are taken) and the [[fault]] ``model_extrapolates``. The Monte Carlo tails: a sample with a device outside the range stops its run naming the sample, device and shift (tests/test_montecarlo.py, ``test_a_shift_just_past_the_model_range_is_an_error_naming_sample_device_and_shift``), and reports/montecarlo.md counts such samples.
   * - DR6
     - The planned transient count overran the budgets, and a 3 ns window cuts off a 1.5 ns edge into 0.15 pF.
     - high
     - Each deck's window is sized from the output transition expected at its load and grown once when the output has not settled. The sub-grid and group dropping belong to the aging model.
     - tests/test_characterise.py (``test_window_grows_once``, ``test_window_that_stays_short_stops``, ``test_slow_edge_into_a_heavy_load_fits_its_window``, which sizes the window from the product's own estimate); the run counts and times of the six cells on 8 and on 2 workers against the budgets in reports/first_cells.md. The sub-grid and dropping: tests/test_agingmodel.py (the drop threshold at and just past 0.05 ps and 0.1%), the terms kept and dropped and the transients of the model in reports/aging_model.md.
   * - DR7
     - Model data of the latch reaches 516 kB of JSON. The figure is the count of the architecture's design review (finding DR7, 25,480 numbers), not a run of the project.
     - medium
     - The sub-grid, group dropping and four significant digits.
     - tests/test_modelbuild.py (every model in models/ and build/aging within 100 kB), the sizes in reports/aging_model.md. See R7-4.
   * - DR8
     - OpenSTA drops a SPEF net's total capacitance without a *CAP section, silently.
     - high
     - Wire capacitance on the driver's node with 1 mOhm to each load pin, and ``report_parasitic_annotation`` must show no unannotated driver. The calculator's SPEF reader refuses a total without *CAP, a coupling capacitor and any resistor above 1 mOhm.
     - tests/test_sta.py (no unannotated or partially annotated driver, and report_dcalc's loads agree with the calculator, fresh and aged); tests/test_spef.py (each refusal, the resistance limit just inside and just past); the [[fault]] ``spef_without_resistors``.
   * - DR9
     - OpenSTA cuts a ring at a pin of its choosing with a slew of zero.
     - high
     - Rings are timed in OpenSTA as an open chain of one lap with the converged loop slew on its input.
     - tests/test_ring.py (report_dcalc of the clkinvkapwr_2 and isobufsrc_4 chains within 0.1 ps of the calculator on every arc, fresh and with the SDF of two stresses) and reports/rings.md (all six chains). The latch ring's chain misses, row R12-1.
   * - DR10
     - The ``alter delvto`` cross-check overwrites the kit's own delvto of the PMOS and moves it the wrong way, so the cell gets faster.
     - medium
     - The deck reads each instance's delvto and alters it to that value minus the shift for a PMOS and plus the shift for an NMOS.
     - tests/test_delvto.py on the cards with the mobility terms zeroed (R6-2), with every PMOS and, separately, every NMOS shifted, and the [[fault]] ``delvto_sign`` in signoff/bti.toml, whose patch flips the sign of the change and fails the cross-check.
   * - DR11
     - Input duty and device stress duty were mixed up, so a PMOS held stressed got the relaxed occupancy and a corner named by device duty gave the wrong shift.
     - medium
     - Time constants are labelled stressed and relaxed for both types, device duty comes from the stress map, and corner names carry the input duty (``in50``).
     - tests/test_stress.py (``test_inverter_device_duty_is_not_its_input_duty``, ``test_isolation_gate_with_sleep_held_low``); the hand cases in tests/cases/bti_hand.toml and tests/cases/landing_hand.toml; tests/test_corners.py.
   * - R2-1
     - Aged libraries would repeat the fresh setup, hold and minimum pulse width of the latch, because the aging model holds delay and slew only and the SDF carries IOPATH delays only.
     - high
     - The latch's setup, hold and pulse width are always bisected on the aged latch netlist at the shifts in question and written to the aged Liberty and as SDF SETUP, HOLD and WIDTH checks. Every aged corner written from the model bisects them on its own aged latch netlist, and a dcalc instance at a stress of its own on a netlist of its own shifts, at the one constraint load that doc/constraints.rst gives for every corner. They are direct runs, so they have no model error to compare at unseen stresses, and their second simulation is the separate constraint deck of the characterisation (R10-12). A corner whose tables record another load than the fresh corner's is refused.
     - tests/test_aged.py (``test_latch_constraints_were_bisected_on_the_aged_netlist``, which also holds the load); tests/test_constraint.py (the bench of its own against the product's bisection); tests/test_dcalc.py and tests/test_sdf.py (the SDF checks of an instance at its own stress); reports/first_cells.md (section "Latch constraints", fresh against aged); signoff's arcs check at each aged corner.
   * - R2-2
     - A time unit or process sigma wrong in code that the ring and the calculator share passes both comparisons, and a hand case at ten years passes because the occupancy has saturated.
     - high
     - Corner shifts are compared with hand values at 1 s, where the occupancy is far from saturated, and at ten years, starting from the stress-time text. The drawn process shifts are tested against 0 mV mean and 10 mV sigma.
     - tests/test_bti.py and tests/cases/bti_hand.toml (1 s and ten years from "1s" and "10y"), tests/test_landing.py with tests/cases/landing_hand.toml, tests/test_variation.py. The rings: tests/test_hand_shifts.py (``test_ring_netlist_shifts``, every device of every instance of the clkinvkapwr_2 and isobufsrc_4 rings, running and parked, at "1s" and "10y", mean and summed) and the [[fault]] ``ring_time_in_hours``. Monte Carlo: tests/test_montecarlo.py (``test_process_shifts_at_the_point_of_use``, 10^5 process shifts read back from the gate sources of written sample netlists against 0 mV and 10 mV within 3 standard errors; ``test_bti_shifts_of_a_drawn_instance_against_the_exact_moments``), tests/test_bti.py (``test_defects_read_at_a_stress_time_give_the_hand_mean_and_sigma``, 10^5 draws of one device against the hand values at 1 s and ten years) and the [[fault]] ``process_sigma_doubled``.
   * - R2-3
     - An arc whose fresh delay passes through zero keeps a zero aged delay when the model stores relative changes, whatever the shift.
     - high
     - Each group's delay change is stored in ps and added to the fresh delay; relative changes are kept for slew only. Every playback takes the point next to each cell's least fresh delay among its unseen points.
     - tests/test_agingmodel.py (``test_the_change_of_a_zero_fresh_delay_is_kept``), tests/test_playback.py (``test_the_model_keeps_the_change_next_to_the_least_fresh_delay``), the figures in reports/aging_model.md (section "Next to the least fresh delay") and the [[fault]] ``relative_delay_change``.
   * - R2-4
     - The plan lets a class of arcs take up to twice the bound, so a missed arc could ship.
     - high
     - The architecture's section "Checks and bounds" now fixes every bound. The project sets no ``wider`` key in signoff/bti.toml. A cell whose tables miss the bound between grid points is left out of its library and written to build/left_out.json with its error, and ``thresh-ager left-out`` fails when it has no row in signoff/pending.
     - signoff/bti.toml; tests/test_leftout.py (a case at the bound and just past it); ``thresh-ager left-out`` in ``make test``.
   * - R3-1
     - Every deck read every section of the kit's model library through ``.lib``, about 10 s of each ngspice process.
     - high
     - Each deck includes a header written from the lines of the kit's tt section, with absolute paths.
     - tests/test_modelheader.py (drain currents through the header and through ``.lib`` agree, a missing or garbled section fails, and so does the kit nokit); the libraries of the CI sample came out identical to the committed samples; the time ratio in reports/first_cells.md.
   * - R3-2
     - ngspice's default gmin of 1 pS from every node adds about 1.8 pA a node, most of the leakage written.
     - medium
     - Operating points for leakage and the stress map run at a gmin of 1e-15 S, and ngspice's fallback to a transient operating point is switched off so that an unsolved point stops the run. The architecture's table still says "at the kit's gmin"; this is a departure from it.
     - tests/test_leakage.py (an operating point against the average supply current of a long transient, an unsolved point stops); the leakage table against the kit in reports/first_cells.md.
   * - R3-3
     - The landing test compares the gate sources with shifts from the same code, so a wrong stress duty or two swapped devices of one type pass it.
     - high
     - A hand table gives each device of each built cell its stress duty from the topology and its summed shift at 1 s and ten years at input duties 0, 0.5 and 1.
     - tests/test_hand_shifts.py with tests/cases/hand_shifts.toml, including a swap of two gate sources that must fail.
   * - R3-4
     - A wrong-sign point inside threshager/studies/delvto.py was a planted case in the product.
     - medium
     - The point was removed and became a patch applied to a copy.
     - The [[fault]] ``delvto_sign``.
   * - R3-5
     - The fresh-against-aged table mixed the process term (about 31 mV) with the BTI mean (about 36 mV), so it did not show the drift a ring on a wafer follows.
     - medium
     - A corner statistic ``mean`` (the BTI mean alone), and the report gives the change from fresh at ``mean``, ``process`` and ``summed`` from direct runs at three points.
     - tests/test_report.py (the change at ``mean`` against a second simulation on the stage-delay deck), tests/test_variation.py, tests/test_corners.py.
   * - R3-6
     - The output parser read a garbled number such as ``-3.29989e-1X`` as -3.
     - medium
     - A number must end at white space or the end of the line, and an expected measure whose value does not parse stops the job.
     - tests/test_spice.py (``test_garbled_number_stops``).
   * - R3-7
     - A build printed nothing for minutes, and grown windows and unmet refinement were only in a log list that nobody read.
     - low
     - Progress lines per finished stage on stderr, and the refinement result and grown windows kept in each cell's data and written to the report.
     - reports/first_cells.md (section "Grid refinement").
   * - R3-8
     - A delay or transition whose crossing measure was absent stopped with a bare KeyError, and max_capacitance had no second simulation.
     - low
     - A missing crossing stops with a message that names the edge, and max_capacitance is compared with a deck of its own at the written load.
     - tests/test_maxcap.py.
   * - R4-1
     - At the stacked corner after ten years, on the kit's cards, ``alter delvto`` slows a fanout-of-four clkinvkapwr_2 by 21% (rise) and 27% (fall) more than the gate sources do, and the fall delays lie 2.67% apart against the 2% bound. The bound applies to whole delays, so at the 50 mV NMOS point of tests/test_delvto.py it passes a gap of 13% in the change (9.18 ps from the gate sources against 10.35 ps from alter).
     - medium
     - The cause is the mobility term of the kit's mobMod 0 cards (R6-2). The cross-check runs both methods on cards whose mobility degradation terms are zeroed. There the stage agrees within 0.01%, and each change is well above 2% of its delay (8.0% rise, 16.9% fall), so a change off by a factor of 2 or of the wrong sign misses the bound. The kit-card point stays in signoff/pending as thresh-ager:fanout-alter-delvto.
     - tests/test_fanout.py (the kit-card report point as an expected failure, the zeroed-card point, the extra change on the kit's cards only, and the point with every input low on both card sets); tests/test_delvto.py; reports/trends.md.
   * - R4-2
     - The stage-delay decks passed a slew in ns where the header expects its own time unit. It is right only because the kit's unit is 1 ns.
     - low
     - The slew is converted by the header's time unit.
     - No test. Every header the project reads has a unit of 1 ns, so both readings give the same deck.
   * - R4-3
     - The ``alter delvto`` deck printed values to 7 digits, so a check of the set delvto to 1e-9 V held only for a shift that prints exactly, such as 50 mV.
     - low
     - The alter decks print 12 digits.
     - tests/test_fanout.py (``test_alter_moves_the_kit_value``, with shifts such as 75.21 mV).
   * - R5-1
     - clkbufkapwr_8 does not reach the 1.5 ns transition within the 1.6 pF of the max_capacitance sweep, and the build stopped.
     - medium
     - The sweep doubles its last load, at most three times, until the slowest edge reaches the target. clkbufkapwr_8 gets 1.13 pF.
     - tests/test_maxcap.py (a made-up driver found after two doublings, one just inside the third and one just past it, and the written load of clkbufkapwr_8 against a deck of the test's own, within 1% of 1.5 ns).
   * - R5-2
     - A latch that opens on a falling edge of its enable gets no enable arc at all, silently, because every stimulus starts with its pin low.
     - low
     - Such a latch is refused with a message. No cell of the library has one.
     - tests/test_latch.py (``test_a_latch_that_opens_on_a_falling_edge_is_refused``).
   * - R5-3
     - The hand-shift table compared netlists to 0.05 mV, and the latch's X0 and X1 lie 0.022 mV apart at ten years and input duty 0.5, so a swap of their gate sources passed.
     - medium
     - The tolerance is 0.01 mV, above the largest rounding seen (0.0019 mV), and a swap of X0 and X1 is among the mutations that must fail.
     - tests/test_hand_shifts.py.
   * - R5-4
     - Yosys maps a latch group with a clear or preset on a pin the cell lacks, with one state name, or two latch groups in one cell, without a word. A group whose enable and data_in are swapped maps as well, and nothing in the library shows it.
     - medium
     - synth/check_mapped.py refuses the first three forms. The swapped pins are not caught by the mapping check. The written group comes from cells.toml, and signoff's logic check simulates the latch against it.
     - tests/test_synth.py (garbled latch groups). The swapped case has no test of its own.
   * - R5-5
     - ngspice ignores a ``.nodeset`` on a node that does not exist with only a warning, so a wrong storage node name would run from whatever state the operating point finds.
     - medium
     - Every transient and probe that starts from a held level measures Q before its first edge and stops when Q is not at that level.
     - tests/test_constraint.py (``unknown_nodes``), tests/test_latch.py (``test_transient_whose_latch_does_not_hold_its_level_fails``).
   * - R5-6
     - signoff compares setup, hold and pulse width only roughly, so a tighter bound on them is the project's own to show.
     - medium
     - Each bisection ends within 0.73 ps, and every value is probed again 30% short of it in the same build and must fail there. A point where 30% of the value lies within twice the resolution is recorded as not judged.
     - The confirmations in reports/first_cells.md; tests/test_constraint.py.
   * - R6-1
     - An 11-stage clkinvkapwr_2 ring timed in OpenSTA from the built libraries gave its change from fresh 11.5% short of a transistor-level ring's at 10y_in50_summed, past the 10% plus 0.5 ps gate, while the period stayed within 3.4%.
     - high
     - The gates stay. Every ring was measured against them as built, with the header's ramp (R10-10) and the fresh pin capacitance kept at every corner. All 24 gates of the six cells pass, so no characterisation candidate was needed. The clkinvkapwr_2 ring is 1.8% fast fresh, its change at 10y running summed 2.0% short (share 0.19). The closest is isobufsrc_4 running mean, whose change is 9.9% above the ring's (share 0.94), row R12-2.
     - reports/rings.md from ``thresh-ager ring-report -j 6``; tests/test_ring.py for the two CI cells.
   * - R6-2
     - The ``alter delvto`` cross-check misses 2% on the fanout-of-four clkinvkapwr_2 stage at tt_025C_1v80_10y_in50_stacked (fall 2.67%, rise 1.86%). BSIM4 with mobMod 0 takes the effective field from Vgsteff + 2·Vth, so on the kit's cards a delvto that raises the threshold also lowers the mobility. At 1.8 V and 50 mV, delvto lowers the drain current 31.7% more than a gate source for the nfet_01v8 and 21.3% more for the pfet_01v8_hvt (tests/test_modelcards.py).
     - medium
     - The gate source stays the method, because trapped charge moves the flat-band voltage and leaves the depletion charge alone. threshager/kit/modelcards.py writes copies of the kit's cards under build/models with UA, UB, UC and UD, their temperature coefficients and every binning term zeroed in each BSIM4 card (the cards' TNOM is 30 C, so UA1 to UD1 would leave a mobility term at 25 C), and a header that includes them. ``delvto.compare`` and ``fanout.alter_check`` take the card set as an argument, and on the zeroed cards both methods must agree within 2% (0.01% on the fanout stage, 0.003% and 0.000% at the PMOS and NMOS points). On the zeroed cards the drain currents agree to 0.0000%. The kit-card difference stays in signoff/pending with its cause.
     - tests/test_modelcards.py (a hand-written card in tests/cases, garbled cards and include trees refused, every reachable BSIM4 card free of the terms, the kit's files changed only in those values, and the drain-current drop of each device type more than 15% apart on the kit's cards and less than 0.5% apart on the zeroed ones); tests/test_fanout.py (``test_alter_agrees_with_the_gate_sources_on_zeroed_cards``, ``test_alter_slows_more_on_the_kit_cards_only`` and the kit-card expected failure); tests/test_delvto.py on the zeroed cards with the [[fault]] ``delvto_sign``; reports/trends.md.
   * - R6-3
     - Leakage of isobufsrc_4 in !A&SLEEP is 11.0 pW against the kit's 0.48 pW, and at tt_025C_1v80_10y_in50_summed twenty of the 22 states rise 28 to 37% (clkinvkapwr_2 with A high from 8.13 to 11.14 pW). Nothing in the report said why.
     - low
     - Leakage stays a comparison with the kit, not a bound. ``thresh-ager report`` breaks clkinvkapwr_2 with A high down by transistor, fresh and aged, in one operating point with the leakage's options and each terminal behind a 0 V source (reports/first_cells.md, section "Aged leakage by device"). The three PMOS carry it as gate-induced drain leakage entering at VPB, and the gate sources raise their gates by 66.3 mV, so their GIDL rises 37.5%.
     - tests/test_deviceleakage.py (the devices' sum against the written leakage for four states at both corners within 0.1% or 0.001 pW, X1's aged to fresh GIDL against BSIM4's formula by hand within 1e-6, a terminal left out, a missing or garbled value, an output off its level, an unknown cell or state and a missing netlist refused, each limit just inside and just past); tests/test_report.py (the section by hand, the carriers in both orders); the [[fault]] ``gidl_at_the_drain_only``.
   * - R6-4
     - At a 1.5 ns SLEEP_B slew the written minimum pulse width of inputisolatch_1 was 0.352 ns, a triangle that peaks at 1.03 V. The latch captures only because its SLEEP_B inverter trips near 1.0 V, and OpenSTA passes such a pulse.
     - medium
     - A written pulse width is never less than the full ramp of SLEEP_B (slew / 0.6 for the kit's header), so the pulse reaches the rail. The record keeps the bisected width beside the floor, and the confirmation probes 30% short of the bisected width (doc/constraints.rst). At 1.5 ns the fresh latch now gets 2.5 ns.
     - tests/test_constraint.py (``test_pulse_width_just_inside_and_past_the_floor``, ``test_floor_is_the_full_ramp_from_the_slew_thresholds``, ``test_confirmation_where_the_floor_holds_probes_short_of_the_bisected_width``, ``test_floored_pulse_width_reaches_the_rail``); tests/test_aged.py (``test_latch_constraints_were_bisected_on_the_aged_netlist``).
   * - R6-5
     - The latch's constraints were bisected at the fourth point of each corner's load axis, which follows max_capacitance (8.41 fF fresh, 8.05 fF aged when aged corners were characterised directly), so an aged change mixed BTI with a 4% load change, and the constraint document gave a third figure. The only ngspice test of setup and hold took any value between -1 and 1 ns and judged it with the product's own probe, so a push-out of 1.5 instead of 1.1 passed.
     - medium
     - One load on Q at every corner and for a delay-calculator instance, given once in doc/constraints.rst (8.4 fF) and held as ``constraint.OUTPUT_LOAD``. Every table records its load, ``constraint.common_load`` refuses an aged corner or instance whose load differs from the fresh corner's, and a kept instance result at another load is bisected again. Setup of D rising and falling, hold of D rising and the pulse width (bisected at 122 ps, and the build's floored width at 1.5 ns) are held at one grid point to a testbench of the test's own within 2 ps.
     - tests/test_constraint.py (``test_constraint_load_is_the_documents``, ``test_corners_of_different_constraint_loads_are_refused`` just past equality in both orders, ``test_table_without_a_load_is_refused``, ``test_one_slew_bisects_as_the_build``, ``test_setup_and_hold_against_the_bench`` and the pulse-width bench tests); tests/test_dcalc.py (``test_latch_checks_at_a_stress_of_its_own``); tests/test_aged.py; the [[fault]] ``push_out_loose``.
   * - R7-1
     - The sum of single-group changes misses the change bound where a stage's PMOS and NMOS groups contend under a slow input. On clkinvkapwr_2 with both groups at +80 mV, at 1.5 ns and 0.5 fF, the stage-delay deck gives a rise change of 61.07 ps against 51.70 ps from the two groups alone, 1.49 times the bound of 10% plus 0.2 ps.
     - high
     - Each PMOS group and NMOS group of one channel-connected stage is also measured with both shifted at every level. The model holds their interaction and takes it as c(s1 + s2)·s1·s2, with c from the level pairs. With it the same point gives 61.07 ps.
     - tests/test_modelbuild.py (``test_pair_term_against_a_second_deck``) and the [[fault]] ``pair_terms_left_out``.
   * - R7-2
     - Bilinear interpolation of a delay change on the 4 by 4 sub-grid misses the change bound between sub-grid points, where the slew-dominated and the load-dominated regions of a table meet. At tt_025C_1v80_10y_in50_summed the plain bilinear change misses the bound at 59 of 850 edges and points of clkinvkapwr_2 (worst 1.90 times it) and at 23 of 716 of inputiso0p_1 (worst 1.94), by the scan of ``thresh-ager aging-report`` in reports/aging_model.md.
     - high
     - A delay change also takes the bend of the fresh transition between sub-grid points (the full grid's fresh transition less its bilinear value on the sub-grid), scaled by the change over the fresh transition, which never nears zero. The same scan then finds 10 of 850 over the bound on clkinvkapwr_2 (worst 1.23) and 5 of 716 on inputiso0p_1 (worst 1.04). At the playback's unseen points the delay change of every cell holds, at worst 0.79 of the bound. The form was chosen on such scans of these two cells at this corner and at playback draw d2. No fix yet for the remaining points, short of a denser sub-grid than the architecture's.
     - tests/test_agingmodel.py (``test_delay_change_takes_the_bend_of_the_fresh_transition``); the playback gate at every build; the scan in reports/aging_model.md, a score and not a gate.
   * - R7-3
     - The change of a transition cannot be held to 10% plus 0.2 ps by interpolation between table points. Where the fresh output transition is comparable to the input slew, its relative change falls to near zero between regions where it is about the same. The dip follows the line where the fresh output transition is about 0.4 of the input slew, which crosses the table diagonally, so it is not a valley narrower than one grid interval: bilinear interpolation of the relative change misses over about half of clkinvkapwr_2's table (R10-8). On clkinvkapwr_2 under playback draw d2 over its whole grid (a run not kept in the project) the valley lay where the fresh output transition is about 0.4 of the input slew, with about 4% on both sides. The scan of ``thresh-ager aging-report`` at tt_025C_1v80_10y_in50_summed finds the transition's change past 10% plus 0.2 ps at 441 of 850 edges and points of clkinvkapwr_2 (worst 38.8 times) and at 85 of 716 of inputiso0p_1 (worst 3.7), and the playback at its unseen points up to 9.48 times (isobufsrc_4).
     - medium
     - The bound stays (R10-8). The transition's whole value holds to 5% or 2 ps at every unseen point, and its change is measured at every build. Each arc whose transition change misses stands on signoff/pending with its worst share until the model holds it, and ``thresh-ager left-out`` fails when one is not listed. Its effect on timing reaches the next stage's delay, which the period-change gates of the rings measure (reports/rings.md).
     - reports/aging_model.md (the transition's change at the unseen points and in the scan); tests/test_playback.py (``test_which_rows_miss``, the transition misses by arc); ``thresh-ager left-out`` in ``make test``.
   * - R7-4
     - The latch's model came to 198 kB at four significant digits in its first build (``thresh-ager build`` with the first writer), with every value indented and each term kept on both edges of an arc, against the 100 kB limit.
     - medium
     - Terms are dropped from each edge of an arc on their own, values are written no finer than 0.01 ps and 0.001% (near the measures' own accuracy at reltol 1e-4), slew changes in percent, integral values without a fraction and each array of numbers on one line without indentation. The latch's model came to 91.4 kB, the largest, until the sub-grid's check of R10-7 took four models past the limit again (R13-2).
     - tests/test_modelbuild.py (``test_each_model_fits_the_limit``, four cells listed as expected failures); the sizes in reports/aging_model.md.
   * - R8-1
     - An aged Liberty written from the model's own fresh tables, which hold four significant digits, differs from the fresh Liberty by up to 5×10⁻⁴ of a value at the same shifts of zero, 0.5 ps on a 1 ns delay against the 0.1 ps bound between report_dcalc and the calculator.
     - high
     - An aged table is the fresh characterisation plus the model's change at each grid point, in the Liberty and in the calculator alike. The model's fresh tables only check that a model file belongs to the build.
     - tests/test_aged.py (``test_aged_tables_are_the_model_at_the_corner_shifts``); tests/test_sta.py at tt_025C_1v80_10y_in50_summed.
   * - R8-2
     - OpenSTA ends a path at a latch's data pin, where its setup check lies, and starts another at the latch's enable with an arrival of zero. A calculator that carried arrivals through D to Q would report a worst path that OpenSTA does not have, and its arrival could not be compared.
     - medium
     - The calculator follows OpenSTA. The data arc still carries its slew to Q.
     - tests/test_dcalc.py (``test_worst_path_of_the_design``); tests/test_sta.py (every calculator path against OpenSTA's path to the same endpoint and edge).
   * - R8-3
     - Yosys writes ``assign f = a`` for a feed-through port. Folding the output into the input's net loses the output's load and its SPEF entry, and OpenSTA then finds net ``a`` partially annotated.
     - medium
     - The Verilog reader refuses two ports joined by an assign, with the advice to buffer the feed-through.
     - tests/test_verilog.py.
   * - R8-4
     - A latch's setup, hold and pulse width at a stress that no aged corner was built at cannot come from the aging model, which holds delay and slew only, so an SDF at such a stress would have no checks for it.
     - medium
     - The checks come from the aged corner built at exactly the instance's shifts, else they are bisected on a netlist of the instance's own shifts after its landing test and kept under build/dcalc, keyed by the netlist's text. Without a run the calculator names the instance as unchecked.
     - tests/test_dcalc.py (``test_latch_checks_at_a_stress_of_its_own``, where a stand-in replaces the bisection); tests/test_sta.py (``test_sdf_of_every_instance_at_its_own_stress``); the bisection itself at 10y_summed in reports/dcalc.md, section "Latch checks at a stress of its own".
   * - R8-5
     - OpenSTA times a hold check at the least slews that reach its pins and takes a latch output's slew from the enable arc alone, not from the data arc. A calculator that carried the greatest slew of every arc missed report_dcalc by 0.25 ps on the hold of D rising at u7 of the test design and by 0.16 ps on the delay of u8, which Q drives.
     - medium
     - The calculator carries the least slews beside the greatest, times hold with them, and leaves the data arc out of a latch output's slew unless nothing else drives it.
     - tests/test_sta.py (every arc, check and path arc within 0.1 ps, fresh and at tt_025C_1v80_10y_in50_summed).
   * - R9-1
     - Ctrl-C during characterisation did nothing. SIGINT sent to the process group 75 s into a build left it starting new decks, because only the main thread saw KeyboardInterrupt and the pools went on, and SIGTERM left one ngspice orphaned. Ctrl-C during the operating points printed a 30-line traceback.
     - high
     - SIGINT and SIGTERM set a stop that refuses every new run and ends each child process by its id. Children run in a session of their own, so the terminal's signal never reaches them half-handled. The command prints one line of what was kept and exits with 128 plus the signal. Files are written under a temporary name and renamed.
     - tests/test_interrupt.py (SIGINT to the group after four kept runs exits 130 with one line and no ngspice left, and the rerun simulates only the rest and gives the build's own tables; SIGTERM during the first run exits 143); tests/test_runcache.py (a stop ends a running child and refuses the next run, a failed rename keeps the old file); the [[fault]] ``stop_leaves_runs_going``.
   * - R9-2
     - A rerun repeated every ngspice run, so a stopped build started again from nothing.
     - medium
     - Each finished run's output is kept in build/cache under a hash of its deck, every file the deck includes down to the kit's model files, ngspice's version and the project's. A key that differs is never reused, and a kept output that does not parse again is dropped and simulated again.
     - tests/test_runcache.py (an unchanged deck is reused, a changed deck, netlist or file two includes down is simulated again, five garbled records are refused, failed runs are not kept); the [[fault]] ``cache_key_without_includes``.
   * - R9-3
     - ``make build`` installed into the first python3 on PATH and could replace another checkout's install.
     - low
     - The Makefile makes .venv from that python3 and installs into it, and CI puts .venv on PATH for signoff's fault tests.
     - .ci/run, which runs ``make build`` and ``make test`` on a clean clone.
   * - R9-4
     - An unknown cell reached ``signoff extract`` before it failed, ``thresh-ager liberty`` before a build gave a bare ``[Errno 2]``, ``thresh-ager report`` did not say that it reads the sign-off report, and a corner at ``1e-5s`` was refused though the stress time is valid.
     - low
     - Cells and corners are checked while the arguments are read, with the known cells listed. The two commands name the command to run first, and a corner's stress time is judged by the one parser of stress times.
     - tests/test_cli.py; tests/test_corners.py.
   * - R9-5
     - The normalized driver waveform was declared but no cell named it, and the cells had no cell_footprint and the output pins no max_transition, which flows expect.
     - low
     - Every cell names the waveform in driver_waveform_rise and driver_waveform_fall and carries the kit's footprint. An output pin's max_transition is its slowest edge at the greatest input slew and max_capacitance, and an input's is the greatest slew its tables cover.
     - tests/test_liberty.py (hand values off the grid and past the last load, the worst edge and arc in both orders, garbled names and missing data fail); signoff's liberty check, which reads every written library.
   * - R10-1
     - A design in which two cells drive one net was timed without a word, the later driver overwriting the earlier, and an input port that a cell also drives was taken as a port.
     - high
     - The calculator refuses a net with two drivers and an input port that a cell drives, naming both.
     - tests/test_dcalc.py (``test_a_net_with_two_drivers_is_refused`` in both orders, ``test_an_input_port_driven_by_a_cell_is_refused``).
   * - R10-2
     - The aging model's tests give rise and fall the same made-up terms and flat fresh tables, and two tests derive their expected aged values with the model's own aged_point, so an edge mix-up passes.
     - high
     - The made-up model's fall edge has its own change table and fresh values (twice the rise delay, twice the transition), a made-up model on a 7 by 7 grid over its 4 by 4 sub-grid has curved transitions of each edge's own shape, and the aged values in tests/test_aged.py and tests/test_dcalc.py are composed in the test from the terms at sub-grid points or from a level's table, never by aged_point.
     - tests/test_agingmodel.py (``test_the_fall_edge_reads_its_own_terms``, ``test_the_bend_of_each_edge_by_hand`` on both edges, the fall axes and the full-grid fall values); tests/test_aged.py (``test_aged_tables_are_the_model_at_the_corner_shifts``, both edges); tests/test_dcalc.py (``test_aged_lookup_is_bilinear_on_the_aged_grid``, both edges). A bend read from the rise transition, or a change read from the rise terms, was planted by hand and failed these tests.
   * - R10-3
     - A kept latch-constraint record whose netlist matches but whose constraint list is empty or lacks a group gave the instance fewer SDF checks, and the command exited 0. The dcalc report paired the checks of three timings with zip, which stops at the shortest.
     - medium
     - A kept record or a bisected list whose groups differ from the fresh constraints' is bisected again or refused, a timing refuses such a list, and the dcalc report refuses checks that are missing or differ between its three timings.
     - tests/test_dcalc.py (``test_latch_checks_at_a_stress_of_its_own``: an empty and a short kept list are bisected again, a short bisection and a short list given to a timing stop).
   * - R10-4
     - The playback's worst pick returned a row that was not a number when it came first and raised when it came second.
     - medium
     - Every row is checked before the pick, the first included.
     - tests/test_playback.py (``test_worst_refuses_a_row_that_is_not_a_number_in_both_orders``).
   * - R10-5
     - ``--input-duty 0.5`` without ``--stress`` timed the design fresh and labelled it fresh.
     - low
     - A uniform duty without a stress time and statistic is refused, before anything is read.
     - tests/test_dcalc.py (``test_stress_labels_and_refusals``, ``test_the_command_refuses_a_duty_without_a_stress``).
   * - R10-6
     - CI writes four cells from committed data, and a changed stress map or BTI parameter would leave their committed data at the old shifts.
     - high
     - Each committed data file (models/CELL.data.json, written by ``make models`` beside the aging model) carries a SHA-256 of every deck template, every source file of the spice, shifts, characterise and model stages, the cell's extracted netlist, the model header and the shifts of every corner it holds, and of the model file. A build that reads a committed cell computes them again and stops on any difference, naming what changed and ``make models``.
     - tests/test_committed.py (the committed data of every cell is current; a changed deck, a new deck, a changed stage source, a changed corner shift and another model are each refused; missing, garbled or short data is refused).
   * - R10-7
     - A new-seed score found three rows past the delay-change bound, rising delays in the last slew interval at the lightest load (clkinvkapwr_2 A to Y, shares 1.24 and 1.01; isobufsrc_4 SLEEP to X, 1.09).
     - high
     - The sub-grid of every model starts at 4 by 4 and is checked at the full-grid point nearest the middle of each interval, in each axis and in both, against direct runs at the shifts of the four aged corners. A delay change that misses by more than half its bound (5% of the direct change plus 0.1 ps) adds its point, and the new intervals are checked in turn until a round adds nothing. In the build of this change the check took clkinvkapwr_2 to 9 by 10 points in three rounds, isobufsrc_4 to 10 by 9, and the latch to its whole 8 by 7 grid. The three score rows are in the playback's fixed list as draws s1 to s3, each at its cell and point; they pass at 0.10, 0.30 and 0.19 of the change bound, and no arc is left out. A check that needs a left-out arc fails and names it: ``thresh-ager dcalc`` and the ring refuse such an arc at a stress.
     - tests/test_modelbuild.py (the middle point of an interval, the points checked, a share just past half the bound, the worst check in both orders and with a share that is no number, the values a miss adds, and the CI sample's built models ending within half the bound); tests/test_playback.py (``test_the_score_cases_are_kept_as_found``, ``test_the_score_cases_pass_the_gate``, a score case on the grid refused); the [[fault]] entries ``subgrid_never_refined`` and ``score_cases_dropped``; reports/aging_model.md, sections "The sub-grid's check" and "Playback at unseen points".
   * - R10-8
     - The transition's change misses 10% plus 0.2 ps at 164 of 896 new-seed rows and at 441 of 850 scan points of clkinvkapwr_2.
     - medium
     - The bound stays, and the rows are computed at every build. Each arc whose transition change misses stands on signoff/pending with its worst share and where it lies, and ``thresh-ager left-out`` fails when a miss has no row, when a row gives another share, or when a row stands for an arc that no longer misses. The sub-grid's check of R10-7 took the arcs that miss from 8 to 3, and its check of the aged transition (R15-1) to 2 (worst 1.15, inputiso1n_1 A to X fall), and the scan's misses on clkinvkapwr_2 to 109 of 702 points at tt_025C_1v80_3y_in80_summed. The equivalent-load form of the architecture was tried on the playback's rows and the scan (reports/aging_model.md, section "The transition's change in an equivalent-load form, a trial"). It takes the misses of inputiso0p_1 from 2 rows to 1 and of the scan from 109 to 100 and from 19 to 16 points, but it adds misses on four cells (clkbufkapwr_8 from 3 rows to 7, the latch from 0 to 6), so the model keeps the relative form and the rows stay listed.
     - tests/test_playback.py (``test_transition_misses_keep_each_arcs_worst_in_both_orders``, ``test_pending_rows_for_transition_misses``); tests/test_equivalentload.py (the equivalent load by hand, inside, past the last load and below the first; a row that hardly follows load just past 1%; the trial's change by hand off the grid in both axes and in the last interval); ``thresh-ager left-out`` in ``make test``.
   * - R10-9
     - A sampled 0.135% quantile from 50 samples lies near 2.1 sigma, and a ring-period sigma bound of 10% plus 0.5 ps passes a doubled variance.
     - medium
     - Monte Carlo reports the mean, the sigma and the 95% interval on the sigma at each stress time, and puts μ + 3σ of the samples beside the corners, labelled as such; no sampled quantile is given as a 3σ point. The ring's period sigma is held to the transistor-level rings' within 10% plus 0.05 ps, and a stage's within 10% plus 0.05 ps at a ring stage's point and where the direct sigma passes 3 ps.
     - tests/test_montecarlo.py (the interval on sigma against the chi-square table, the sigma bound just inside and just past, the ring table's label, the stage comparisons of clkinvkapwr_2 and isobufsrc_4); reports/montecarlo.md (every cell at 200 samples, and 50 whole rings of clkinvkapwr_2 at ten years); the [[fault]] ``one_draw_per_instance``.
   * - R10-10
     - Shaping the characterisation edge like a stage's output would close the ring's last few percent, but the kit header's normalized_driver_waveform is a ramp.
     - medium
     - The edge stays the header's ramp, and reports/rings.md states the residual of every ring with an open chain simulated in ngspice beside it.
     - reports/rings.md (sections "Fresh period and frequency" and "The residual of NLDM timing under the header's ramp").
   * - R10-11
     - The path gate's aged netlists are renamed, shifted copies that were simulated without the Vth landing test, while the README says every aged netlist passes it. The rings' copies, written the same way, had the same gap.
     - medium
     - Every copy that ``pathsim`` writes, for a path or a ring, passes the landing test before the deck runs, the copies of one cell in one ngspice run, and the run stops naming the copy that misses.
     - tests/test_pathsim.py (``test_a_copy_that_misses_its_shift_is_not_simulated``, a copy written at 1.1 times its shifts); tests/test_landing.py (a renamed copy read by its own subcircuit name); the [[fault]] ``copies_not_landed``.
   * - R10-12
     - Row R2-1 said the aged latch constraints are compared with direct runs at unseen stresses, yet they are direct runs themselves.
     - low
     - Row R2-1 now says that the constraints are always bisected at the shifts in question, with the constraint deck as their second simulation.
     - Row R2-1.
   * - R10-13
     - The playback's draw d2 informed the choice of the bend form (R7-2), yet the playback section calls every draw unseen.
     - medium
     - Each draw carries what is known of it and the choices of form: d2 is named as the draw whose rows informed the bend form, and d5 (7e5 s, input duty 0.45, seed 9105) was added after every choice of form, so the gate holds a draw no choice has seen. reports/aging_model.md gives the draws with that column.
     - tests/test_playback.py (``test_the_gate_holds_a_draw_no_choice_of_form_has_seen``, and the gate on every arc of the aged libraries, now with d5's rows).
   * - R10-14
     - .ci/run on a clean clone with 2 cores took 37.5 minutes, 28.3 of them in the build, against 12 minutes for the CI sample's characterisation, which leaves no room for rings and Monte Carlo.
     - high
     - CI measures only clkinvkapwr_2 and inputiso0p_1 in ngspice, fresh and aged (3,277 transients), and writes the other four cells from their committed data under the digest of R10-6. Every library is still written afresh, byte-identical to one whose six cells were all measured in the same run, and signoff judges all six cells. With the rings and before this change, .ci/run on a clean clone of 60515a9 took 49 minutes on 2 cores (build 28.0, tests 12.9, signoff 8.4).
     - The closing note of this change gives the CI build time on 2 cores; tests/test_committed.py.
   * - R11-1
     - ``thresh-ager build --cells sky130_fd_sc_hd__lpflow_clkinvkapwr_2 --corners tt_025C_1v80`` rewrote build/lib/bti_tt_025C_1v80.lib with one cell instead of six, and build/left_out.json and build/cells/summary.json with its own, so ``make build`` found the library up to date. ``thresh-ager liberty --cells`` did the same.
     - high
     - A build or ``liberty`` of fewer cells than the list in signoff/bti.limits.toml works in build/partial, laid out like build/, and its first line says so. A folder of its own was chosen over a merge, because a merge puts cells of two builds, possibly with models from different sources, into one library and one left-out list.
     - tests/test_cli.py (a build of one and of five made-up cells leaves every file of a made-up six-cell build unchanged byte for byte and writes only under build/partial, a ``liberty`` of one and of five does the same, and a build and a ``liberty`` of all six write build/lib and no build/partial).
   * - R11-2
     - The short names of the README and the reports (clkinvkapwr_2, lpflow_clkinvkapwr_2) were refused by ``--cells``, ``--model-cells`` and ``--scan-cells``, and a cell named twice by two of its names would have been built twice at once into the same files.
     - low
     - The full name and both short names are taken and turned into the full name, and a name repeated after that is dropped. The error lists every cell with its short names.
     - tests/test_cli.py (both short names and the full name through netlists, build and aging-report, eight near names refused, the list in the error of every cell command, ``test_short_names_become_the_full_name``).
   * - R11-3
     - ``-j 0`` silently meant the default while ``THRESHAGER_WORKERS=0`` was refused, and ``-j -3`` wrote two netlists before it failed.
     - low
     - One worker count for both routes, a whole number of 1 or more, checked before anything runs, with the same words either way. ``-j`` wins over the variable.
     - tests/test_cli.py (``-j 1`` and ``THRESHAGER_WORKERS=1`` taken, ``-j`` at 0, -1, two, 1.5 and empty and the variable at 0, -1 and two refused by every command with ``-j``, with no file written).
   * - R11-4
     - Without PDK_ROOT, ``signoff extract`` of all six cells ran before the error. A missing ngspice or signoff was found at the first run, a kit without its LEF failed only after the fresh characterisation, and ``thresh-ager model`` before a build failed with a bare ``[Errno 2]``.
     - medium
     - Each command checks the kit (PDK_ROOT, device models, Liberty, LEF) and the tools it needs on PATH (ngspice, signoff while a cell is not extracted, sta for dcalc-report) in one step after its arguments are read. ``model`` checks its fresh data first and names ``thresh-ager build``.
     - tests/test_cli.py (a stand-in signoff on PATH is called when the kit is found and not without PDK_ROOT or with a PDK_ROOT that holds no sky130A, for five commands, each of the three kit files missing, ngspice missing for seven commands, signoff missing only while a cell is not extracted, ``test_model_before_a_build_names_the_build``).
   * - R11-5
     - Progress printed "all cells 2/22" and the total grew to 378 as the build went on.
     - low
     - Every line counts the runs started so far ("N of the M runs started so far are done"). A count made up front is not sound, because grid refinement and grown windows add runs as the build goes.
     - tests/test_progress.py (counts after runs are added, and one cell at two corners counted apart).
   * - R11-6
     - tests/test_maxcap.py drove every edge with one slope, so max_capacitance passed with min and max swapped in the least-transition pick or in the worst-edge check, and with the convergence measured on the first edge instead of the picked one.
     - medium
     - Made-up drivers whose rise and fall edges differ, in both orders, and one with a bent edge that passes the target at the found load.
     - tests/test_maxcap.py (``test_slower_edge_sets_the_load_in_either_order``, ``test_other_edge_past_the_target_at_the_found_load``); the [[fault]] ``maxcap_other_edges_least``.
   * - R11-7
     - The last check of max_capacitance sized every window from the first edge's estimate, so a slower second edge (the inverter's rising output) got a window sized for the faster one. No window grew in the build.
     - low
     - The window comes from the larger of the two edges' estimates.
     - tests/test_maxcap.py (``test_slower_edge_sets_the_load_in_either_order[rise]``).
   * - R11-8
     - The latch group test accepted ``latch ("IQ")`` with one state name.
     - low
     - Both names, IQ and IQ_N, are asserted as written.
     - tests/test_liberty.py (``test_latch_group_and_its_arcs``).
   * - R12-1
     - OpenSTA takes a latch output's slew from its enable arc and carries none through D to Q. In the inputisolatch_1 ring's open chain, with SLEEP_B tied high, every D after the first sees 0 ps, and report_dcalc gives D to Q up to 27.18 ps (fall) and 16.76 ps (rise) shorter than the calculator, which carries the D to Q transition. The transistor-level ring bears the calculator out (fresh period 0.25% apart).
     - medium
     - None in the calculator, whose ring period holds its gate with the carried slew. The miss stands in signoff/pending as ``thresh-ager:ring-latch-opensta``. With the calculator's SDF read, OpenSTA's annotated delays agree within 0.0005 ps.
     - tests/test_ring.py (``test_report_dcalc_of_the_latch_ring_agrees_with_the_calculator``, an expected failure); reports/rings.md.
   * - R12-2
     - The isobufsrc_4 ring's change from fresh came out 9.5% above the transistor-level ring's at ten years running summed (share 0.93 of its gate) and 9.9% above at running mean (share 0.94), and its fresh period 2.7% slow where the inverter rings are fast. One lap of the same chain simulated in ngspice from a ramp at the mean loop slew changes by 196.86 ps, against the calculator's 212.08 ps and the closed ring's 193.63 ps, so most of the excess lies in the aged tables at the stages' own points and not in the loop (reports/rings.md, open chain table). Since the sub-grid's check of R10-7 the calculator's change is 209.26 ps, 8.1% above the ring's at running summed, and the worst share is 0.79.
     - medium
     - None needed for the gate, which passes. The figure is kept in reports/rings.md as the change closest to its gate.
     - tests/test_ring.py (``test_ring_gate`` on isobufsrc_4); reports/rings.md.
   * - R12-3
     - The calculator timed a ring as slow as the gates allow: three laps of every stage's aged table points for each of 40 stresses, 4.1 s on one core against the 1 s budget.
     - low
     - Stages of one cell at equal shifts share their table points across laps and instances, equal instances share their shifts, and the last lap's timing is kept. The same 40 points take 0.97 s.
     - reports/rings.md, section "Cost".
   * - R12-4
     - The ring's OpenSTA script was found from the module's own file (``Path(__file__).parents[1]``), which is site-packages once the package is installed without ``-e``, so ``thresh-ager ring-report`` from an installed package would look for sta/ring.tcl there. The tests import the checkout's own package and could not show it.
     - medium
     - The script is taken from the checkout (``paths.project_root()``), as every other OpenSTA run and deck template is.
     - ``thresh-ager ring`` run from a package installed from a wheel into its own folder (the closing note of this change); tests/test_ring.py (``test_report_dcalc_agrees_with_the_calculator``).
   * - R12-5
     - setuptools builds into build/python and keeps what it built before, so after the move a wheel of the package held the 55 old flat modules and the old cells.toml beside the new subpackages.
     - medium
     - ``make install`` removes build/python before it installs.
     - A wheel built after the change holds only __init__.py, build.py and cli.py at the top and cells.toml only under kit/ (the closing note of this change); tests/test_layout.py for the checkout.
   * - R13-1
     - The aged libraries' delay changes missed the change bound at full-grid points, not only between them. At tt_025C_1v80_10y_in100_summed the model's change of clkinvkapwr_2 A to Y rise at 1.0754 ns and 4.7 fF missed by 3.28 times half the bound (1.64 times the bound), with the NMOS group shifted 67.5 mV and the PMOS group 30.4 mV. The playback's draws never set the two that far apart, and the whole value's gate of 5% or 2 ps let the table through.
     - high
     - The sub-grid's check of R10-7 runs at the shifts of all four aged corners, in00 and in100 among them, so every aged library's grid points between sub-grid points are held to half the change bound where the check reaches them.
     - The first round of each model in reports/aging_model.md, section "The sub-grid's check"; tests/test_modelbuild.py (``test_the_built_sub_grid_check_ends_within_half_the_bound``).
   * - R13-2
     - The sub-grid's check costs runs and size. The CI sample's two models took 8,329 transients against 2,528 before it, and the build's characterising stages 9,106 against 3,289. Four models pass the 100 kB limit of R7-4 (the latch's 275 kB on its whole grid with its every-group term of R15-1, isobufsrc_4 153 kB, inputiso1n_1 120 kB, inputiso0p_1 107 kB), and the committed data of three committed cells comes to 204 to 400 kB against the architecture's 100 kB.
     - medium
     - None yet: the sizes stand on signoff/pending as ``thresh-ager:committed-size``, and each model past the limit is a listed expected failure of ``test_each_model_fits_the_limit``. A sub-grid of each arc's own, or of each term's, would hold fewer points.
     - tests/test_modelbuild.py (``test_each_model_fits_the_limit``); signoff/pending; the CI build time in the closing note of this change.
   * - R13-3
     - The SDF writer refused an instance whose Verilog name is escaped (``\u1.g``) as not a plain identifier, so a Yosys netlist with such an instance could not be timed, although the Verilog reader and the SPEF took it.
     - medium
     - Such a name is written with a backslash before each character that is not a letter, digit or underscore, and before a leading digit, and read back the same way.
     - tests/test_sdf.py (``test_an_escaped_verilog_instance_name_is_escaped_and_read_back``); tests/test_dcalc_command.py (OpenSTA reads the escaped names of tests/cases/bus_yosys.v with the SPEF and the SDF).
   * - R13-4
     - ``thresh-ager --project DIR`` set the checkout only after the arguments were read, so a command whose arguments name a cell by its short name (``montecarlo --cell clkinvkapwr_2``) failed from outside the checkout, the name being looked up where there was none.
     - medium
     - ``--project`` is read first and the checkout set before the command's arguments are parsed; THRESHAGER_ROOT is restored afterwards, also when the arguments are refused.
     - tests/test_dcalc_command.py (``test_project_from_outside_the_checkout``, a Monte Carlo of a cell named by its short name from outside the checkout).
   * - R13-5
     - The Monte Carlo ring's ten stress times with 200 samples took 17.4 s in one process in the run of reports/montecarlo.md made at commit c91d737, against the 10 s asked for, because each sample times the whole ring twice (two laps of the loop slews) through the calculator, and every instance of every sample reads its own table points through the aging model.
     - low
     - The calculator keeps what does not change from one table point or lap to the next. Each term's cubic basis at an instance's shifts serves every grid point of the arc (``ArcModel.change`` with ``bases``), and a term's delay and slew curves share one basis. A ring's instance order, net duties and net loads are taken once for its laps, the net loads in one pass over the pins. A net's least transition is the greatest one where the two slews are equal, and a cell's pin directions are taken once. The periods are bit for bit those before: the ring's CSV at seed 2026 and every figure of reports/montecarlo.md but the times came out the same. In the run of reports/montecarlo.md the ring took 8.91 s, the median of three runs (7.96 to 9.19 s). Two earlier runs, before the check of a ring's loads was added, gave 7.37 s (7.30 to 9.03 s) on a quiet machine and 9.70 s (9.58 to 9.90 s) beside a clean clone's CI and a full build. callgrind counted 0.49 of the instructions of the code before the fix, over two stress times of the same run. ``-j N`` still shares the stress times among processes.
     - reports/montecarlo.md, section "Cost" (``thresh-ager montecarlo-report``, the median of three ring runs, tested by ``test_the_ring_time_is_the_median_of_its_runs``); tests/test_agingmodel.py (``test_kept_bases_give_each_point_the_change_of_its_own_shifts``, both orders); tests/test_montecarlo.py (``test_a_ring_shared_among_processes_gives_the_same_periods``).
   * - R14-1
     - ``thresh-ager dcalc --from INSTANCE/PIN`` at an instance's output pin stopped with a Python TypeError, because the path search called the cell's pin directions as a function. Every test started a path at a port or found the error message of a pin that was not connected.
     - medium
     - The directions are read as the mapping they are.
     - tests/test_dcalc_command.py (``test_a_path_from_an_instance_output_pin``: ``--from _02_/Y --to flag.out`` on tests/cases/bus_yosys.v gives the one arc of _04_).
   * - R14-2
     - ``thresh-ager dcalc --from`` or ``--to`` naming no port or pin of the design, or a port that no path can start or end at, was refused only after the timing, so on sta/allcells.v at 10y it came after about 100 s of bisecting the latch's constraints in ngspice on eight cores.
     - low
     - The ends are read and refused before any timing or bisection (``dcalc.path_ends``), and ``montecarlo --design`` reads them before drawing.
     - tests/test_dcalc_command.py (``test_ends_are_refused_before_any_latch_is_bisected``: an unknown pin, an input port as the end and an output port as the start, none of them printing a bisection).
   * - R14-3
     - ``thresh-ager montecarlo`` took options that its kind of run does not read (``--from`` with ``--ring``, ``--spef`` with ``--cell``, ``--slew`` with ``--design``) without a word, and refused ``--direct`` without ``--cell`` only after the whole run.
     - low
     - Each such option is refused by name before the run, as is ``--direct`` without ``--cell``.
     - tests/test_montecarlo.py (``test_the_command_refuses_bad_input``, one case for each kind of run).
   * - R14-4
     - A ring whose wire loaded a stage past its table (``ring clkinvkapwr_2 --stages 3 --wire 10``) failed with a negative loop slew and no cause, since the calculator extrapolated the table as OpenSTA does until the slew fell below zero. ``dcalc`` extrapolated past a table's greatest slew or load without a word.
     - medium
     - A ring that loads any stage past its table's greatest load is refused, naming the stage, its load and the table's end. ``dcalc`` still extrapolates as OpenSTA does, and names on standard error every arc timed past its table's greatest slew or load (``dcalc.past_tables``).
     - tests/test_dcalc_command.py (``test_an_arc_just_past_its_table_is_named``, at each end and just past it; ``test_dcalc_warns_of_a_load_past_the_table``); tests/test_ring.py (``test_a_wire_that_loads_a_stage_past_its_table_is_refused``).
   * - R15-1
     - At 10y_in50_stacked the latch's D to Q fall transition missed 5% or 2 ps between load points (5.03%): two groups cancelled alone, not together.
     - high
     - The latch's model holds every group shifted at once.
     - tests/test_aged.py, tests/test_modelbuild.py, [[fault]] ``every_group_term_left_out``.
