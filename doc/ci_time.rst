CI time
=======

CI builds the controller and the tables, runs the unit tests, and then runs ``signoff run signoff/adc.toml``, which simulates every bench at each corner that its rows name and then plants each fault. The converter benches dominate, because every frame of the whole converter on transistors is a transient of about 2 us with the controller in co-simulation.

Cost of one run of each bench
-----------------------------

The table gives the CPU time of one run at one corner, as the benches print it (``cpu_s``) or as ngspice reports it. Runs that shared the machine with others read up to twice their time alone, because the 8 hardware threads share fewer cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Frames or analysis
     - CPU time
     - Run
   * - dc
     - 78 converter frames (search in three rounds, 17 test codes)
     - 4134 s
     - ``signoff sim signoff/adc.toml dc --corner tt_1v80_27C``, shared machine
   * - wake
     - 4 frames after release
     - 79 s
     - ``signoff sim`` at tt_1v80_27C, shared machine
   * - pd
     - 11.5 us, controller as kit cells
     - 901 s
     - ``signoff sim`` at tt_1v80_27C, shared machine
   * - power
     - 3 frames, controller as kit cells
     - 1136 s
     - ``signoff sim`` at tt_1v80_27C, shared machine
   * - one frame alone
     - 2.5 us from reset
     - 28 s
     - a converter deck run by hand, machine idle

About 95 s of every run with the controller as kit cells goes into ngspice's subcircuit and parameter expansion of the 151 kit cells, before any time step.

The dc bench now takes its search brackets from the tt transitions and converts 15 test codes, about 61 frames a corner, split over two to three ngspice runs at a time.

CI wall time
------------

CI_WALL_TIME
