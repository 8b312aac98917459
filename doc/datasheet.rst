mossplit datasheet
==================

mossplit converts a 2.4 Vpp differential input into a 10-bit offset-binary code at up to 500 kS/s. You supply a 1.2 V reference and an 8 MHz clock, and the macro delivers one code every 16 clock cycles with a one-cycle ``valid`` strobe. Between bursts you raise ``pd`` and the macro drops to leakage. After you release it, the first code is valid about 2 us later.

Figures in this datasheet come from schematic runs (no block is drawn yet), and each names its run. The limits are those of the specification.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vinp, vinn
     - in
     - 0 to 1.2 V
     - Differential input at a 0.6 V common mode, full scale 2.4 Vpp
   * - vref
     - in
     - 1.2 V
     - Reference, drawn by the DAC drivers and the mid_n reset
   * - avdd, dvdd
     - supply
     - 1.62 to 1.98 V
     - Analog and logic supplies, one voltage on two pins
   * - vss
     - ground
     - 0 V
     - Common ground
   * - clk
     - in
     - dvdd
     - 8 MHz clock, 16 cycles a conversion
   * - rst_n
     - in
     - dvdd
     - Asynchronous reset, active low
   * - pd
     - in
     - dvdd
     - Power-down, active high
   * - code[9:0]
     - out
     - dvdd
     - Offset binary, 0 at -FS and 1023 at +FS
   * - valid
     - out
     - dvdd
     - One-cycle strobe when code holds the result of a frame that ran whole with the analog awake

Operation
---------

A conversion frame is 16 clock cycles. The inputs are tracked on the DAC top plates for cycles 0 to 4 and sampled at the rising edge of cycle 5. Cycles 5 to 14 each resolve one bit, with the DAC settling in the first half of the cycle and the latch firing in the second half. At the start of cycle 15 the result is written to ``code`` and ``valid`` is high for that cycle.

The input is tracked with the DAC at mid-code, so the code is offset binary. The top-node parasitic attenuates the DAC but not the sampled input, so the converter's gain is 1.0 to 2.6 % above ideal over the corners, and the end transitions lie at ±1.167 to ±1.186 V.

Power-down and wake-up
----------------------

Raising ``pd`` aborts the frame in progress at the second clock edge after pd rises, and powers down the bias, preamplifier and latch at that same edge. The controller is written so that an aborted frame gives no ``valid`` strobe, but no bench yet checks valid after pd is raised in the middle of a frame. The clock must run for at least three cycles after ``pd`` rises, because the power-down of the analog blocks waits for the synchronised copy of ``pd``. You may stop the clock after that.

Releasing ``pd`` starts the bias at once. The first frame starts two clock edges later, and its code is valid about 2.06 us after release. In reset and in power-down the sampling switches are off and their boost capacitors are held charged, so the first sample after a long sleep is taken with full gate drive.

Results
-------

Figures from the sign-off run of CI (``signoff run signoff/adc.toml`` in a clean clone, 2026-12-21), on the schematic. No block is drawn yet, so none of them is from an extracted layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_1v80_27C
     - ss_1v62_m40C
     - ss_1v62_125C
     - ff_1v98_125C
   * - DC linearity, dc.inl_lsb
     - at most 1 LSB
     - 1
     - 1
     - 1
     - 1
   * - Offset, dc.offset_lsb
     - reported
     - 0.062
     - 0.065
     - 0.124
     - 0.134
   * - Gain error, dc.gain_error_lsb
     - reported
     - -15.8
     - -10.2
     - -16.9
     - -26.3
   * - First valid code after release, wake.first_valid_us
     - at most 5 us
     - 2.064
     - 2.064
     - 2.064
     - 2.064
   * - Power-down current of the analog blocks, pd.analog_ua
     - at most 2 uA
     -
     -
     -
     - 0.0035
   * - Power at 500 kS/s, power.total_uw
     - at most 180 uW
     - 42.9
     -
     -
     -
   * - Input-referred noise (estimate), noise.input_lsb
     - at most 0.3 LSB
     - 0.103
     - 0.087
     - 0.119
     - 0.178
   * - Bias settling, startup.settle_us
     - at most 1 us
     - 0.282
     - 0.343
     - 0.341
     - 0.255

``dc.inl_lsb`` is the largest distance, in codes, between the output for an input 3/8 LSB either side of a code centre on the endpoint line and that code, over 15 codes. A figure of 1 therefore means a deviation of at least 1/8 and less than 9/8 LSB somewhere. The noise figure is an estimate from ``.noise`` on the preamplifier and latch plus kT/C of the schematic array, because ngspice has no periodic noise analysis.
