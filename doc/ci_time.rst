CI time
=======

CI builds the controller and the tables, runs the unit tests, and then runs ``signoff run signoff/adc.toml``, which simulates every bench at each corner that its rows name and then plants each fault. The converter benches dominate, because every frame of the whole converter on transistors is a transient of about 2 us with the controller in co-simulation.

Cost of one run of each bench
-----------------------------

The table gives the CPU time of the converter benches in the CI run of 2026-12-21 (``signoff run signoff/adc.toml`` in a clean clone), as each bench prints it (``cpu_s``). signoff starts every bench at every corner at once, so these runs shared the 8 cores with up to 14 others, and each reads slower than it would alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Work
     - tt_1v80_27C
     - ss_1v62_m40C
     - ss_1v62_125C
     - ff_1v98_125C
   * - dc
     - 69 converter frames (two search rounds of 9 frames an end, 15 test codes in three runs), more where a bracket is widened
     - 4759 s
     - 6881 s
     - 4593 s
     - 5138 s
   * - wake
     - 4 frames after release
     - 182 s
     - 186 s
     - 176 s
     - 179 s
   * - pd
     - 11.5 us, controller as kit cells
     -
     -
     -
     - 1170 s
   * - power
     - 2 frames, controller as kit cells
     - 977 s
     -
     -
     -

A converter frame alone costs about 28 s of CPU (2.5 us from reset, a deck run by hand on an idle machine). About 95 s of every run with the controller as kit cells goes into ngspice's subcircuit and parameter expansion of the 151 kit cells, before any time step. The block benches (noise, bridge, startup, preamp) take under two minutes each.

CI wall time
------------

The whole of ``.ci/run`` took about 41 minutes on the 8-core machine: about 4 minutes to install, test and build (the gm/ID tables are most of it), 35 minutes (2106 s) in the spec check, and a few seconds for the planted fault. The dc bench at ss_1v62_m40C sets the length, because its search needed a third round. The aim of 30 minutes is missed by about 11 minutes. Fewer test codes, or a search that starts from the corner's own gain error, are the ways to recover it.
