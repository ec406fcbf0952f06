Ring oscillators
================

Each cell of the library has one ring. The cell forms every stage but the first, which is the enable stage u1 that parks the ring, and stage k drives node nk. The last node, n11 in the default 11-stage ring, is the loop node that u1 reads. Each node carries the same wire capacitance (1 fF by default) in the SPEF that the calculator and OpenSTA read and in the transistor-level ring that ngspice simulates.

The loop arc of a cell is its first inverting arc, taking pins in netlist order and side levels 0 before 1, and its non-inverting arc when it has no inverting one. The isolation cells therefore run through their enable arc with the data pin at the level that passes it. The enable stage always inverts, so a ring of an odd stage count has an odd count of inversions whether its cell inverts or not. For a cell that does not invert, u1 is the ring's one inverting stage.

.. list-table::
   :header-rows: 1
   :widths: 22 26 30 22

   * - cell
     - loop arc of stages u2 to u11
     - enable stage u1
     - parked
   * - clkinvkapwr_2
     - A to Y
     - inputiso0p_1, SLEEP to X, enable on A
     - A low, n1 at 0, nodes alternate
   * - clkbufkapwr_8
     - A to X
     - inputiso0p_1, SLEEP to X, enable on A
     - A low, every node at 0
   * - inputiso0p_1
     - SLEEP to X, A tied high
     - the cell itself, enable on A
     - A low, n1 at 0, nodes alternate
   * - inputiso1n_1
     - SLEEP_B to X, A tied low
     - the cell itself, enable on A
     - A high, n1 at 1, nodes alternate
   * - isobufsrc_4
     - SLEEP to X, A tied high
     - the cell itself, enable on A
     - A low, n1 at 0, nodes alternate
   * - inputisolatch_1
     - D to Q, SLEEP_B tied high (transparent)
     - inputiso0p_1, SLEEP to X, enable on A
     - A low, every node at 0

The enable stage is the cell itself where a side pin of its loop arc holds the output at one of its levels. Otherwise it is inputiso0p_1. threshager/timing/ring.py derives the whole table from the cell functions, and tests/test_ring.py checks it.

Stress modes
------------

Running, every ring node is stressed at input duty 0.5, and each side pin at its tied level. Parked, each node sits at its level in the DC operating point of the parked ring, which ngspice computes with the enable pin at its parking level. A node that lies more than 10% of the supply away from both rails stops the run. The node levels are never assumed to alternate, because a parked ring of buffers holds every node at one level (design review DR4). Each instance's device duties then come from its cell's stress map at its own input duties, and its shifts from the BTI model at the stress time and statistic, so a parked ring ages instance by instance.

The stress time is given as text (``1s``, ``1e5s``, ``10y``) and read once. The shifts that reach each ring netlist are checked against values worked by hand from the extracted device sizes at 1 s and at ten years, for the clkinvkapwr_2 and isobufsrc_4 rings in both modes at the mean and summed statistics (design review R2-2). One second is where a time-unit error shows, since the model has not saturated there.

Transistor-level ring
---------------------

The closed ring is one ngspice deck of the kit's extracted cells, each shifted instance replaced by an aged copy with its own gate sources. Every copy passes the Vth landing test before the ring is simulated. ngspice starts from the operating point of the parked ring with no initial conditions, and the enable pin is released 50 ps in with a 20 ps edge. The first 3 cycles are left out and the next 5 are averaged, timed between the loop node's mid-supply rising crossings. The simulated window lasts 9.5 of the calculator's periods with 15% to spare. It is doubled once when the last crossing is missing, and a second miss stops the run with its deck and log.

Calculator
----------

The calculator times the ring as an open chain of one lap (design review DR9). The loop node is cut into the input port loop_in and the output port loop_out. The enable pin is tied at its running level, and loop_out carries the enable stage's pin capacitance of each edge, so the last stage sees exactly the load it has in the ring. The rising and falling loop slews start at 30 ps and are carried round the chain until one lap gives them back within 0.01 ps, failing after 30 laps. The period is the sum over the stages of the delay for the input rising and for the input falling, and the frequency is its inverse.

OpenSTA reads the same chain (sta/ring.tcl) with the calculator's loop slews set on loop_in by edge and the pin capacitance set on loop_out by edge. report_dcalc must agree with the calculator within 0.1 ps on every arc, in delay and slew from the fresh Liberty, and in the annotated delay once the calculator's SDF of a stress is read. The arc from u1's tied pin never switches and is left out on both sides.

Gates
-----

For each ring, running and parked, at ten years and the mean and summed statistics, the calculator's period must lie within 10% of the transistor-level ring's, and its change from fresh within 10% of the ring's change plus 0.5 ps. These are accuracy gates. tests/test_ring.py runs them in CI on the clkinvkapwr_2 and isobufsrc_4 rings and fails on a miss. ``thresh-ager ring-report`` runs them on all six cells and writes reports/rings.md.

The tables are characterised with the kit header's ramp into a lumped load, and the library's normalized_driver_waveform stays that ramp (design review R10-10). A real stage's output has a slow top, so a ring timed from such tables runs a little fast. reports/rings.md gives that residual for every cell as the fresh period error.

Planted faults
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - fault
     - bug
     - caught by
   * - ``parked_levels_alternate``
     - parked levels alternate from 0 instead of coming from the operating point
     - ``test_a_parked_buffer_ring_holds_every_node_at_one_level``
   * - ``ring_time_in_hours``
     - the ring's shifts read the stress time as hours
     - ``test_ring_netlist_shifts`` at 1 s
   * - ``ring_period_one_edge``
     - the period sums the rising-input delays twice
     - ``test_period_of_a_three_stage_ring_by_hand_from_the_tables``
