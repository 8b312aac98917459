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
     - Differential input, common mode 0.6 V ± 0.05 V, full scale 2.4 Vpp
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

The input is tracked with the DAC at mid-code, so the code is offset binary. The top-node parasitic attenuates the DAC but not the sampled input, so the converter's gain is about 1.6 % above ideal and full scale is reached at about ±1.18 V.

Power-down and wake-up
----------------------

Raising ``pd`` aborts the frame in progress at the second clock edge after pd rises, and powers down the bias, preamplifier and latch at that same edge. No ``valid`` strobe is given for an aborted frame. The clock must run for at least three cycles after ``pd`` rises, because the power-down of the analog blocks waits for the synchronised copy of ``pd``. You may stop the clock after that.

Releasing ``pd`` starts the bias at once. The first frame starts two clock edges later, and its code is valid about 2.06 us after release. In reset and in power-down the sampling switches are off and their boost capacitors are held charged, so the first sample after a long sleep is taken with full gate drive.

Results
-------

RESULTS_TABLE
