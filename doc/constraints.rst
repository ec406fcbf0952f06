Latch constraints
=================

The isolation latch (sky130_fd_sc_hd__lpflow_inputisolatch_1) is transparent while SLEEP_B is high and holds while SLEEP_B is low, with Q following D. We give it three Liberty constraint groups: ``setup_falling`` and ``hold_falling`` of D against SLEEP_B falling, and the ``min_pulse_width`` of SLEEP_B high. Every value comes from our own ngspice runs in threshager/characterise/constraint.py, found by bisection on probes. A probe is one transient, judged by the voltage of Q at a fixed time and, where the rule asks for it, by a delay. The judgement never depends on a crossing that may be absent, so a probe whose D arrives too late simply fails and the bisection goes on (design review DR1).

Every probe has 8.4 fF on Q. The load is the same at the fresh corner, at every aged corner and on the netlist of a dcalc instance at its own shifts, so an aged value differs from the fresh one by aging alone (design review R6-5). A load taken from a corner's load axis follows that corner's max_capacitance (the fourth point was 8.41 fF fresh and 8.05 fF at tt_025C_1v80_10y_in50_summed), so the load is a fixed value. It is the fresh fourth point rounded to two digits, which moved no fresh value by more than one bisection step (0.73 ps), and it is about the input capacitance of four of the single-drive isolation pins (1.55 to 1.93 fF each at the fresh corner). The code holds it as ``constraint.OUTPUT_LOAD``, and a test fails when the two differ.

Definitions
-----------

These are the project's definitions. Times are taken where an input crosses the header's input threshold (50% here) and where Q crosses the header's delay threshold (50%). A level check means that v(Q) lies within 10% of the swing of the named level.

.. list-table::
   :header-rows: 1
   :widths: 14 26 30 30

   * - timing type
     - start
     - edges
     - a probe passes when
   * - ``setup_falling``
     - SLEEP_B high, D at the old level, Q equal to it from the operating point
     - D moves to the new level at T_D, SLEEP_B falls at T_C = T_D + s
     - Q passes the level check of the new level at the judge time, and the D-to-Q delay is present and at most 1.1 times the reference delay
   * - ``hold_falling``
     - SLEEP_B high, D at the level c to be kept, Q equal to it
     - SLEEP_B falls at T_C, D moves to the other level at T_D = T_C + h
     - Q passes the level check of c at the judge time, and the largest excursion of Q from c, from the start of the earlier edge to the judge time, stays within 10% of the swing
   * - ``min_pulse_width``
     - SLEEP_B low, D at its level, Q held at the opposite level by ``.nodeset``
     - SLEEP_B rises at T_R and falls at T_F = T_R + w
     - Q passes the level check of D's level at the judge time, and the SLEEP_B-to-Q delay is present and at most 1.1 times the reference delay

The setup is the least s, the hold the least h and the pulse width the least w at which a probe passes. The ``rise_constraint`` of the setup and hold tables is D rising (so the hold keeps c = 0), the ``fall_constraint`` is D falling. The pulse width is found with D high and with D low, and the larger of the two is the bisected width at that slew.

A written pulse width is never less than the full ramp of SLEEP_B at its slew, the time the header's driver waveform takes from rail to rail (``Setup.ramp_length``, which is slew / 0.6 for the kit header with its 20% and 80% slew thresholds). A narrower pulse is a triangle that never reaches the rail. At a 1.5 ns slew the bisected width is 0.352 ns, whose triangle peaks at 1.03 V, and the latch captures only because its SLEEP_B inverter trips near 1.0 V. OpenSTA would pass such a pulse, and the kit's own widths at its slower slews equal the full ramp (design review R6-4). The table therefore holds the greater of the bisected width and this floor.

A setup probe of a rising D, for example, looks like this::

          T_D            T_C = T_D + s      judge time
           |               |                   |
   D    ___/'''''''''''''''''''''''''''''''''''''''
   SLEEP_B ''''''''''''''''\___________________________
   Q    ______/''''''''''''''''''''''''''''''''''''''
              |<- D-to-Q delay, at most 1.1 x reference

Each table is indexed as Liberty expects it. Index 1 is the SLEEP_B slew (``related_pin_transition``) and index 2 the D slew (``constrained_pin_transition``). The pulse width has one index, the SLEEP_B slew.

The reference delay of a setup or hold point is the D-to-Q delay at the same slews with SLEEP_B held high, so the closing edge is out of the way. Setup and hold of the same D edge share it. The reference of a pulse width is the SLEEP_B-to-Q delay of a pulse that never falls. Both references also give the output transition (20% to 80%, derated as the header says). Where a reference delay is negative, the 10% push-out is taken on its magnitude, so the limit is always later than the reference.

The judge time is

   t_J = t_late + r_1 + r_2 + 2 (d_ref + t_ref)

where t_late is the later of the probe's two input threshold times, r_1 and r_2 are the full ramps of its two edges, and d_ref and t_ref are the reference delay and output transition. By then both inputs have reached their rails and an output that switched at the reference pace has had twice its delay and transition to settle, so a Q still outside 10% of its rail has not switched or is metastable. The rule lives in ``judge_time`` only.

Bisection
---------

All bisections of a run move in lockstep. Each round takes one probe of every bisection, and the probes of a round share decks (up to 10 probes a deck) spread over the pool of ngspice workers.

.. list-table::
   :header-rows: 1

   * - timing type
     - bracket, hard end to easy end (ns)
     - halvings
     - resolution (ps)
   * - ``setup_falling``, ``hold_falling``
     - -3 to +3
     - 13
     - 0.73
   * - ``min_pulse_width``
     - 0 to +3
     - 12
     - 0.73

The count of halvings is the least that brings the bracket within 1 ps. Round 0 first measures the reference delays, because the judge time depends on them, and then probes both ends of every bracket. The easy end must pass and the hard end must fail, or the run stops with an error that names the table, the point and the bracket. After the halvings we report the passing end of the bracket.

A confirmation round then probes every bisected value 30% short of it (``value - 0.3 * abs(value)``), and that probe must fail. A confirmation that passes stops the run and names the point. Where 30% of the value lies within twice the resolution, the probe could not tell the two apart, so it is not run and the point is recorded as "not judged" in the table's record.

Where the floor holds, the confirmation still probes 30% short of the bisected width, not of the written one. A pulse 30% short of the floor is wider than the bisected width and would pass, which says nothing about the bisection. The probe short of the bisected width still shows that the bisection found the width at which the latch stops capturing, and the floor then only adds margin on top of a value we know.

Decks
-----

decks/constraint.sp.j2 drives D with a PWL source and SLEEP_B with a B source that takes the lower of a rising and a falling PWL wave. The times and levels of every wave are parameters, changed per probe with ``alterparam`` and ``reset`` as in decks/arc.sp.j2, and an edge that is not probed is held or parked past the stop time. A pulse narrower than its ramps then becomes a triangle that does not reach the rail, whatever the shape of the header's driver waveform. A fixed set of PWL points could draw that triangle only for a linear edge.

The ``.nodeset`` that holds a stored Q is part of a deck and can't be altered between probes, so the pulse-width probes go into decks of their own stored level. Setup, hold and reference probes start transparent and need no nodeset, so they share decks. The stored states come in from the caller as a mapping of stored Q level to node voltages, and the module names no internal node.

.. list-table::
   :header-rows: 1

   * - measure
     - of
     - kind
   * - ``q0``
     - v(Q) at 25 ps, before the first edge
     - required, checked against the start state
   * - ``qend``
     - v(Q) at the judge time
     - required
   * - ``peak``
     - MAX (c = 0) or MIN (c = 1) of v(Q) from the first edge to the judge time, hold only
     - required
   * - ``delay``
     - D or SLEEP_B threshold to Q threshold
     - may be absent in a probe
   * - ``delay``, ``slope``
     - delay and 20% to 80% transition of a reference
     - demanded after the state check

A required measure that fails stops the run through ``spice.run_job``, and the error names the deck, its log and the start states of its probes. When ``q0`` is not the level the probe starts from, the run stops with an error that names the state, for example "the operating point does not hold stored Q=0 with D=1 and SLEEP_B low (.nodeset ...)" (design review DR3). The reference measures are read after this check, so a lost state is reported as such rather than as a missing delay.

Results
-------

``latch_constraints(setup, data_pin, enable_pin, output, load, slews, nodesets)`` bisects every case at the given slews and returns three ``ConstraintTable`` records: setup, hold and pulse width. The characterisation calls it through ``characterise.latch_constraints(setup, nodesets)`` with the constraint load and the three slews 0.01, 0.122474 and 1.5 ns, and writes the tables into the cell data of its corner. The Liberty writer and the SDF checks of the delay calculator read them from there. A table serialises with ``dataclasses.asdict`` and is read back by ``from_dict``.

A table holds its Liberty indices and values, with ``rise_constraint`` and ``fall_constraint`` as [related][constrained] and None where an edge has no value. The pulse width has one index, so its values are a list over the SLEEP_B slew. Each table also names the load on Q it was bisected at. Wherever two corners meet, the aged corner written against the fresh one or a dcalc instance's tables against the fresh ones, ``constraint.common_load`` refuses a pair whose loads differ, even by the last bit. A kept result of a dcalc instance at another load is bisected again, and a table that records no load does not read.

The ``bisection`` record says how the values were found: the bracket, the count of halvings and rounds, the resolution, and the confirmation of every point. The pulse width record also holds the widths with D high and with D low, the wider of them (``bisected``) and the full ramp (``floors``), so a report can show which of the two set each written width. At the fresh corner the bisection sets it at 10 ps and 122 ps (0.254 and 0.248 ns, against ramps of 0.017 and 0.204 ns), and the floor sets it at 1.5 ns (2.5 ns, against a bisected 0.352 ns).

A pulse-width probe starts from a held state that the deck forces with ``.nodeset``, from the latch's DC operating point at that level. That is the state of a latch that has held for a long time. A latch that has only just closed is slower to open. We measured this on the fresh corner netlist in ngspice 45 at the constraint load, SLEEP_B and D at 10 ps slew, and the pulse width stepped in 0.25 ps and judged by the definitions above. With D low, the level that sets the written width, the least passing width was 254.25 ps from the ``.nodeset`` and 260.50 ps when the held state came from a real close of SLEEP_B 1 ns (or 10 ns) before the pulse, with D falling 0.3 ns after the close. Each was judged against its own reference delay (354.14 ps and 360.59 ps). A real close therefore needs about 6 ps more (6.25 ps). With D high the two were 110.25 ps and 111.00 ps. The close leaves the node between the two NMOS of the D input stack (a_381_47) at about -0.3 V, because the falling D pulls it below ground as its own NMOS turns off, while the NMOS on the buffered SLEEP_B is already off. At DC that node sits near 0 V. The held state from the ``.nodeset`` with that node alone started at -0.33 V (by ``.ic``) needed 261.00 ps, so its charge accounts for the difference. It leaks away slowly, and in a transient of the same netlist with a 100 ns step limit it was still at -0.07 V 100 µs after the close. The written widths are for the long hold. A design that opens the latch within microseconds of closing it needs the extra margin. The decks of this measurement were written for it alone and are not kept in the project.

The setup, hold and pulse-width probes each cost one transient, and ``setup.runs`` and ``setup.transients`` count them. tests/test_constraint.py covers the bisection, the judgement, the floor and the load check without ngspice. In ngspice it bisects the fresh latch at one slew of both pins (122 ps), holds the result to the build's tables at that grid point within the resolution, and compares the setup of D rising and of D falling, the hold of D rising and the pulse width there with a bench of the test's own. That bench loads the kit through ``.lib``, builds its own edges and judges by these definitions with its own reference delays, and a probe 2 ps on the easy side of each written value must pass there and one 2 ps on the hard side must fail. It also shows that the build's floored width at 1.5 ns reaches the rail and passes, and that the bisected width under it lies within 2 ps of the bench's own edge. The module also covers a required measure that fails and stored states that the operating point does not hold.
