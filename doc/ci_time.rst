CI time
=======

CI installs what it needs, runs the unit tests, builds the controller, the tables and the DAC array, and then runs ``signoff run`` on signoff/adc.toml and signoff/cdac.toml. The converter benches dominate, because every frame of the whole converter on transistors is a transient of about 2 us with the controller in co-simulation.

Cost of one run of each bench
-----------------------------

The table gives the CPU time of the longer benches in the CI run of 2026-12-22 on commit 7b62a0c, as each bench prints it (``cpu_s``). Each figure counts only the bench's own ngspice processes. signoff starts every bench at every corner at once, so 14 runs shared the 8 cores for most of the spec check, and each reads slower than it would alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Work
     - tt_1v80_27C
     - ss_1v62_m40C
     - ss_1v62_125C
     - ff_1v98_125C
   * - dc
     - 69 converter frames (two search rounds of 9 frames an end, 15 test codes in three runs of 11) and a 600 ns attenuation run
     - 1291 s
     - 1266 s
     - 1306 s
     - 1316 s
   * - wake
     - 4 frames after release
     - 75 s
     - 77 s
     - 81 s
     - 79 s
   * - pd
     - 11.5 us, controller as kit cells
     -
     -
     -
     - 550 s
   * - power
     - 2 frames, controller as kit cells
     - 494 s
     -
     -
     -

The same dc bench read 773 s at tt_1v80_27C when it ran alone (``signoff sim``, 2026-12-22). Every dc corner now needs exactly two search rounds, because its brackets are centred on the corner's own attenuation. The block benches, the weights bench and the offset bench, ten samples each where their rows ask for it, take under two minutes of CPU each.

CI wall time
------------

The whole of ``.ci/run`` took 1104 s (18 minutes) in that run, on an otherwise idle machine: 3 seconds for the tests, 103 s to build (the tables and the array), 986 s in the spec check of the converter and 9 s for the array's sign-off. The four dc runs and the pd and power runs set the length of the spec check. An earlier run of the same benches, with the crossings running beside it, took 1386 s.
