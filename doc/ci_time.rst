CI time
=======

CI installs what it needs, runs the unit tests, builds the controller, the tables and the DAC array, and then runs ``signoff run`` on signoff/adc.toml and signoff/cdac.toml. The converter benches dominate, because every frame of the whole converter on transistors is a transient of about 2 us with the controller in co-simulation.

Cost of one run of each bench
-----------------------------

The table gives the CPU time of the longer benches in the CI run of 2026-12-22 on commit df9fc98, as each bench prints it (``cpu_s``). Each figure counts only the bench's own ngspice processes. signoff starts every bench at every corner at once, so 14 runs shared the 8 cores for most of the spec check, and each reads slower than it would alone.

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
     - 1375 s
     - 1367 s
     - 1342 s
     - 1349 s
   * - wake
     - 4 frames after release
     - 90 s
     - 88 s
     - 92 s
     - 92 s
   * - pd
     - 11.5 us, controller as kit cells
     -
     -
     -
     - 574 s
   * - power
     - 2 frames, controller as kit cells
     - 522 s
     -
     -
     -

The same dc bench read 773 s at tt_1v80_27C when it ran alone (``signoff sim``, 2026-12-22). Every dc corner now needs exactly two search rounds, because its brackets are centred on the corner's own attenuation. The block benches, the weights bench and the offset bench, ten samples each where their rows ask for it, take under two minutes of CPU each.

CI wall time
------------

The whole of ``.ci/run`` took 1386 s (23 minutes) in that run: 2 seconds for the tests, 139 s to build (the tables and the array), 1233 s in the spec check of the converter and 9 s for the array's sign-off. The crossings ran beside it for the first 13 minutes of the spec check, so the figure is from a loaded machine.
