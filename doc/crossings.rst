Crossings
=========

The corners of the sign-off hold each supply, temperature and passive corner together with its process corner. Before the corners count as closed, the shortest bench of every block and the converter's codes and wake-up benches were run once at the four crossings that the ranges allow, outside CI. ``make crossings`` runs them with ``crossings/crossings.toml``, which adds these corners to the sign-off configuration.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - avdd
     - Temperature
     - res, cap
   * - ss_1v62_m40C_rclow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_1v62_125C
     - ff
     - 1.62 V
     - 125 C
     - nominal
   * - ff_1v98_m40C
     - ff
     - 1.98 V
     - -40 C
     - nominal
   * - ff_1v98_125C_rchigh
     - ff
     - 1.98 V
     - 125 C
     - high

Results
-------

The figures come from ``make crossings`` on 2026-12-22, on commit df9fc98, with every block from its schematic and the DAC array from its extracted layout. The make target ended with an error, because the two overstress rows of the bootstrap are missed at these corners as at the CI corners. Every other row that these benches print holds at every crossing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_1v62_m40C_rclow
     - ff_1v62_125C
     - ff_1v98_m40C
     - ff_1v98_125C_rchigh
   * - bias
     - pd_ua
     - 2.1e-5
     - 0.0029
     - 2.8e-5
     - 0.0030
   * - preamp
     - gain
     - 4.43
     - 4.89
     - 5.12
     - 4.91
   * - preamp
     - f3db_mhz
     - 41.8
     - 33.6
     - 33.7
     - 31.4
   * - preamp
     - qin_ff
     - 7.5
     - 23.2
     - 11.9
     - 22.8
   * - preamp
     - tail_margin_mv
     - 214
     - 604
     - 747
     - 968
   * - strongarm
     - errors
     - 0
     - 0
     - 0
     - 0
   * - strongarm
     - delay_ns
     - 3.70
     - 1.84
     - 1.21
     - 1.25
   * - startup
     - settle_us
     - 0.110
     - 0.122
     - 0.097
     - 0.118
   * - startup
     - settle_us, 10 samples, largest
     - 0.120
     - 0.126
     - 0.106
     - 0.123
   * - bootstrap
     - ron_max_ohm
     - 155
     - 193
     - 97
     - 154
   * - bootstrap
     - settle_ns
     - 34.5
     - 43.6
     - 29.1
     - 43.9
   * - bootstrap
     - open_bow_ns
     - 0.365
     - 0.394
     - 0.150
     - 0.267
   * - bootstrap
     - stress_margin_mv (missed)
     - -18.3
     - -13.0
     - -17.3
     - -17.0
   * - weights
     - inl_lsb, 10 samples, largest
     - 0.092
     - 0.095
     - 0.086
     - 0.081
   * - weights
     - dnl_lsb, 10 samples, largest
     - 0.127
     - 0.150
     - 0.119
     - 0.113
   * - bridge
     - parasitic_units
     - 0.115
     - 0.100
     - 0.100
     - 0.088
   * - codes
     - codes of -1100, -300, 0 and +1100 mV
     - 39, 383, 512, 984
     - 39, 383, 512, 984
     - 40, 383, 512, 983
     - 39, 383, 512, 984
   * - wake
     - first_valid_us
     - 2.064
     - 2.064
     - 2.064
     - 2.064

No block stopped working at a crossing. The codes of the four inputs lie within one code of each other over the crossings. The outer two lie farther from mid-code than the ideal codes (42 and 981), because the top node's own capacitance attenuates the DAC steps and not the sampled input, which gives more codes per volt.
