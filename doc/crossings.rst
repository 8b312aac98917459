Crossings
=========

The corners of the sign-off hold each supply, temperature and passive corner together with its process corner. Before the corners count as closed, the shortest bench of every block and the converter's codes, wake-up and DC benches were run at the four crossings that the ranges allow, outside CI. ``make crossings`` runs them with ``crossings/crossings.toml``, which adds these corners to the sign-off configuration.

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

The figures come from ``make crossings`` on 2026-12-22, on commit 446bf23, with every block from its schematic and the DAC array from its extracted layout. The make target took 11.4 minutes and 67 CPU-minutes on an otherwise idle 8-core machine. It ended with an error, because the two overstress rows of the bootstrap are missed at these corners as at the CI corners. Every other row that these benches print holds at every crossing, the rows on the return to preset and on the power-down extremes included. The bias's start-up was changed afterwards, and on 2026-12-23 the benches that the bias bears on most, ``bias``, ``bias_pulse``, ``preamp``, ``startup`` and ``pd_pulse``, were run again at the four crossings on the changed circuit (``signoff sim`` with ``crossings/crossings.toml``, on the devices of commit bf77a61). Their rows above come from that run, and every row of theirs holds. The preamp's figures were the same as on 2026-12-22, since the bias runs at the same current. The other benches were not run again.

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
     - 4.0e-5
     - 0.0032
     - 5.0e-5
     - 0.0033
   * - bias_pulse
     - settle_us, slowest of 25 widths
     - 0.344
     - 0.380
     - 0.197
     - 0.283
   * - bias_pulse
     - settle_us at 1.62 V, -40 and 0 C, slowest
     - 0.344
     - 0.314
     - 0.314
     - 0.354
   * - bias_pulse
     - over_mv, under_mv
     - 22.7, 46.9
     - 29.1, 40.7
     - 27.3, 54.1
     - 33.1, 43.7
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
     - errors (13 trials, + + - - + - at both common modes)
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
     - 0.172
     - 0.173
     - 0.155
     - 0.174
   * - startup
     - settle_us, 10 samples, largest
     - 0.184
     - 0.180
     - 0.166
     - 0.183
   * - bootstrap
     - ron_max_ohm
     - 155
     - 193
     - 96
     - 154
   * - bootstrap
     - settle_ns
     - 34.8
     - 43.4
     - 29.2
     - 43.7
   * - bootstrap
     - open_bow_ns
     - 0.400
     - 0.399
     - 0.191
     - 0.256
   * - bootstrap
     - stress_v (missed where over the supply)
     - 1.6297
     - 1.6251
     - 1.9878
     - 1.9844
   * - bootstrap
     - stress_margin_mv (missed)
     - -9.73
     - -5.06
     - -7.80
     - -4.44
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
     - 39, 383, 511, 984
     - 39, 383, 512, 984
     - 40, 383, 512, 983
     - 39, 383, 512, 984
   * - wake
     - first_valid_us
     - 2.064
     - 2.064
     - 2.064
     - 2.064
   * - pd_pulse
     - first_valid_us
     - 1.998
     - 1.998
     - 1.998
     - 1.998
   * - wake
     - sleep_plate_min_v, sleep_plate_max_v
     - -0.037, 1.246
     - -0.047, 1.265
     - -0.055, 1.247
     - -0.062, 1.258
   * - wake
     - sleep_top_min_v, sleep_top_max_v
     - 0.290, 0.896
     - 0.290, 0.907
     - 0.284, 0.890
     - 0.284, 0.898
   * - wake
     - sleep_mid_min_v, sleep_mid_max_v
     - -0.009, 1.208
     - -0.009, 1.213
     - -0.009, 1.212
     - -0.012, 1.213
   * - dc
     - inl_lsb (a code distance)
     - 0
     - 1
     - 0
     - 1
   * - dc
     - model_error_lsb
     - 1
     - 1
     - 1
     - 1
   * - dc
     - gain_error_lsb
     - -6.27
     - -7.39
     - -5.42
     - -6.85
   * - dc
     - top_min_v, top_max_v (decisions)
     - -0.081, 1.341
     - -0.027, 1.362
     - -0.095, 1.300
     - -0.071, 1.315
   * - dc
     - mid_min_v, mid_max_v (decisions)
     - -0.021, 1.224
     - -0.021, 1.227
     - -0.023, 1.233
     - -0.024, 1.233
   * - dc
     - plate_min_v, plate_max_v (decisions)
     - -0.233, 1.404
     - -0.167, 1.517
     - -0.297, 1.384
     - -0.288, 1.457
   * - dc
     - preset_min_v, preset_max_v (plates)
     - -0.064, 1.252
     - -0.071, 1.274
     - -0.086, 1.259
     - -0.086, 1.277
   * - dc
     - preset_top_min_v, preset_top_max_v
     - -0.057, 1.254
     - -0.059, 1.285
     - -0.076, 1.264
     - -0.074, 1.275
   * - dc
     - preset_mid_min_v, preset_mid_max_v
     - -0.017, 1.212
     - -0.017, 1.213
     - -0.016, 1.211
     - -0.016, 1.213
   * - dc
     - cpu_s
     - 788
     - 721
     - 813
     - 766

No block stopped working at a crossing. The codes of the four inputs lie within one code of each other over the crossings, and 0 V falls on the 511 to 512 transition. The outer two lie farther from mid-code than the ideal codes (42 and 981), because the top node's own capacitance attenuates the DAC steps and not the sampled input, which gives more codes per volt. The lowest top node over the decisions, -0.095 V at ff_1v98_m40C, is the closest figure to its window.
