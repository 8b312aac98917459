CI time
=======

CI installs what it needs, runs the unit tests, builds the controller, the tables and the DAC array, and then runs ``signoff run`` on signoff/adc.toml and signoff/cdac.toml. The converter benches dominate, because every frame of the whole converter on transistors is a transient of about 2 us with the controller in co-simulation or as kit cells.

Whole run
---------

The run of record is ``.ci/run`` on a clean clone of commit bf77a61 with an empty HOME, on 2026-12-23, on an otherwise idle 8-core machine (``/usr/bin/time -v``):

.. list-table::
   :header-rows: 1

   * - Step
     - Started at
     - Wall time
   * - install and lock
     - 0 s
     - under 1 s
   * - tests (``make test``: the model's build and the unit tests)
     - 0 s
     - 21 s
   * - build (``make all``: controller, synthesis, model, logic benches, tables, DAC array)
     - 21 s
     - 83 s
   * - signoff/adc.toml: spec check
     - 104 s
     - 691 s
   * - signoff/adc.toml: planted faults
     - 795 s
     - 33 s
   * - signoff/cdac.toml
     - 828 s
     - 7 s
   * - whole run
     -
     - 835 s (13.9 min)

It used 5565 s of user and 121 s of system CPU, 5686 s or 95 CPU-minutes in all. The run on commit 467a74a, before the bias pulse bench and the converter's pd pulse bench, took 744 s of wall time and 4858 s or 81 CPU-minutes. On a 2-core machine the same work needs at least 48 minutes of wall time if both cores stay busy, and at most 95 if one core did all of it, inside CI's 120 minutes either way.

The last clean-clone run, on commit 2fc9e97 (2026-12-23, ``time`` around ``.ci/run`` with an empty HOME), whose changes since bf77a61 are documents and a tidier pd_pulse and bias_pulse that print the same figures, read the same value for every row in 769 s of wall time and 5000 s of user and 110 s of system CPU, 5110 s or 85 CPU-minutes. On a 2-core machine that is at least 43 and at most 85 minutes.

In the spec check the dc bench sets the wall time, and the model, flow and block benches run beside and after it.

Cost of one run of each bench
-----------------------------

The table gives the CPU time of the converter's command benches in that run, as each bench prints it (``cpu_s``), counting only the bench's own processes (ngspice, the compiled model, OpenROAD). signoff starts the benches of every corner at once, so the runs shared the cores for most of the spec check, and each reads slower than it would alone: the dc bench at tt_1v80_27C took 561 s of CPU for its 53 frames alone on the same machine (``signoff sim``, 2026-12-22), and 666 s in CI.

The run of record (commit bf77a61) beside the run on commit 467a74a:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_1v80_27C
     - ss_1v62_m40C
     - ss_1v62_125C
     - ff_1v98_125C
     - Sum
     - Sum on 467a74a
   * - dc (53 frames a corner)
     - 666
     - 682
     - 648
     - 661
     - 2657
     - 2597
   * - wake
     - 93
     - 92
     - 83
     - 88
     - 356
     - 317
   * - pd_pulse (two runs of about 10 us a corner)
     - 126
     - 130
     - 109
     - 114
     - 479
     - not built
   * - pd
     -
     -
     -
     - 150
     - 150
     - 146
   * - power
     - 301
     -
     -
     -
     - 301
     - 304
   * - model (the run without mismatch and ten samples)
     - 180
     - 190
     - 162
     - 170
     - 701
     - 705
   * - flow
     - 97
     -
     -
     -
     - 97
     - 99

The printed figures add up to 4741 s of the run's 5686 s of CPU. The rest is the build, the unit tests, the block benches, among them the bias pulse bench (a deck, whose CPU signoff does not print; about 25 s a run by ``signoff sim`` on 2026-12-23, at ten corners and supply and temperature points), the planted faults and the array's sign-off.

The logic bench and the reset test take under half a second each, and the block benches and the weights and offset benches under two minutes of CPU each, ten samples included.

Work per frame
--------------

A profile of a 5-frame converter run (the codes bench at tt_1v80_27C, on the netlist before the slew cells) put about 70 % of ngspice's CPU in device evaluation, so the number of time steps and the cost of each solve set the rest. A change of solver and a cap on the step cut the time with the same codes and array extremes within 0.6 mV:

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU of the 5 frames
   * - Sparse 1.3 solver, step capped at the 1 ns print step
     - about 57 s
   * - KLU
     - about 47 s
   * - KLU, step capped at 5 ns
     - 40 to 44 s

A cap of 10 ns changed one code, and trapezoidal integration moved the array extremes, so the decks keep gear and 5 ns. The kit-cell decks of the pd and power benches take the same options: the pd bench fell from 721 s to 164 s of CPU at ff_1v98_125C with the same currents (``signoff sim``, 2026-12-22). The power bench now measures two frames after a warm-up frame, since the first frame after reset charges the array from its initial state and its reference charge moved with the solver. The return to preset with its slow driver edges added about half to the CPU of a frame.

The dc bench finds each end transition in two rounds of four probes in a 3 LSB bracket, where it used two rounds of eight in 10 LSB. The corner's own attenuation puts the transitions within a quarter LSB of the bracket's centre at every CI corner, and a bracket that misses is widened by a round. The longest chain of frames at a corner is then the attenuation run, two rounds of five frames and a point run of 11 frames.
