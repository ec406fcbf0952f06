Latch constraints
=================

The isolation latch (sky130_fd_sc_hd__lpflow_inputisolatch_1) is transparent while SLEEP_B is high and holds while SLEEP_B is low, with Q following D. We give it three Liberty constraint groups: ``setup_falling`` and ``hold_falling`` of D against SLEEP_B falling, and the ``min_pulse_width`` of SLEEP_B high. Every value comes from our own ngspice runs in threshager/constraint.py, found by bisection on probes. A probe is one transient, judged by the voltage of Q at a fixed time and, where the rule asks for it, by a delay. The judgement never depends on a crossing that may be absent, so a probe whose D arrives too late simply fails and the bisection goes on (design review DR1).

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

The setup is the least s, the hold the least h and the pulse width the least w at which a probe passes. The ``rise_constraint`` of the setup and hold tables is D rising (so the hold keeps c = 0), the ``fall_constraint`` is D falling. The pulse width is found with D high and with D low, and the table keeps the larger at each slew.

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

A confirmation round then probes every value 30% short of it (``value - 0.3 * abs(value)``), and that probe must fail. A confirmation that passes stops the run and names the point. Where 30% of the value lies within twice the resolution, the probe could not tell the two apart, so it is not run and the point is recorded as "not judged" in the table's record.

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

``latch_constraints(setup, data_pin, enable_pin, output, load, slews, nodesets)`` returns one ``ConstraintTable`` for each timing type. It serialises with ``dataclasses.asdict`` and is rebuilt by ``from_dict``.

.. list-table::
   :header-rows: 1

   * - field
     - contents
   * - ``pin``, ``related_pin``
     - D and SLEEP_B, or SLEEP_B twice for the pulse width
   * - ``timing_type``
     - ``setup_falling``, ``hold_falling`` or ``min_pulse_width``
   * - ``related_slews``, ``constrained_slews``
     - index 1 and index 2 in ns (index 2 is empty for the pulse width)
   * - ``rise_constraint``, ``fall_constraint``
     - values in ns as [related][constrained], a list over the SLEEP_B slew for the pulse width, None where not defined
   * - ``bisection``
     - bracket, halvings, rounds, resolution, the confirmation of every point, and the pulse widths with D high and D low

For example, the fresh latch at one load:

.. code-block:: python

   held = {0: {"xdut.a_476_47": 1.8, "xdut.a_629_21": 0.0},
           1: {"xdut.a_476_47": 0.0, "xdut.a_629_21": 1.8}}
   tables = constraint.latch_constraints(setup, "D", "SLEEP_B", "Q", 0.0091, [0.01, 0.122474, 1.5], held)

The setup, hold and pulse-width probes each cost one transient, and ``setup.runs`` and ``setup.transients`` count them. tests/test_constraint.py covers the bisection and the judgement without ngspice, and in ngspice a setup and hold of the fresh latch, a required measure that fails, and stored states that the operating point does not hold.
