mossplit datasheet
==================

mossplit converts a 2.4 Vpp differential input into a 10-bit offset-binary code at up to 500 kS/s. You supply a 1.2 V reference and an 8 MHz clock, and the macro delivers one code every 16 clock cycles with a one-cycle ``valid`` strobe. Between bursts you raise ``pd`` and the macro drops to leakage. After you release it, the first code is valid about 2 us later.

Every figure in this datasheet names the run that made it. The DAC array is drawn, and its figures come from its extracted layout; the other blocks are simulated from their schematics. The limits are those of the specification, or the project's own where a row says so.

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

The input is tracked with the DAC at mid-code, so the code is offset binary. The top node's own capacitance (wiring, the switch junction and the preamplifier's gate) attenuates the DAC steps but not the sampled input, so the converter gives 0.48 to 0.90 % more codes per volt than ideal over the corners (``dc.attenuation`` 0.9910 to 0.9952), and the end transitions lie 7.5 to 12.6 mV inside ±1.2 V. A comparator offset larger than that loses end codes (see Limitations).

You must feed vref as a board does: a 1.2 V source of about 1 ohm with 100 nF at the package pin. The converter benches add 0.2 ohm and 1 nH of bond wire and package, and the reference error just before a strobe stays under 0.03 LSB. The macro has no on-chip reference decoupling.

Power-down and wake-up
----------------------

Raising ``pd`` aborts the frame in progress at the second clock edge after pd rises, and powers down the bias, preamplifier and latch at that same edge. The controller is written so that an aborted frame gives no ``valid`` strobe, but no bench yet checks valid after pd is raised in the middle of a frame. The clock must run for at least three cycles after ``pd`` rises, because the power-down of the analog blocks waits for the synchronised copy of ``pd``. You may stop the clock after that.

Releasing ``pd`` starts the bias at once. The first frame starts two clock edges later, and its code is valid about 2.06 us after release. In reset and in power-down the sampling switches are off and their boost capacitors are held charged, so the first sample after a long sleep is taken with full gate drive.

Results
-------

Figures from CI's sign-off run on a clean clone (``signoff run signoff/adc.toml`` and ``signoff run signoff/cdac.toml``, 2026-12-22, commit 7b62a0c). The converter benches run every block on transistors, the DAC array from its extracted layout and the controller as RTL (as its synthesized kit cells for power and power-down). Rows with mismatch give the worst of ten fixed-seed samples.

.. list-table:: Converter
   :header-rows: 1

   * - Figure
     - Limit
     - tt_1v80_27C
     - ss_1v62_m40C
     - ss_1v62_125C
     - ff_1v98_125C
   * - DC linearity, dc.inl_lsb (a code distance)
     - at most 1 LSB
     - 1
     - 0
     - 0
     - 1
   * - Offset, dc.offset_lsb
     - reported
     - 0.062
     - 0.000
     - 0.000
     - 0.062
   * - Gain error, dc.gain_error_lsb
     - reported
     - -5.76
     - -4.39
     - -5.76
     - -8.78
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
     - 0.0070
   * - Controller and interface current in power-down, pd.logic_ua (kit cells on transistors)
     - reported
     -
     -
     -
     - 0.20
   * - Power at 500 kS/s, power.total_uw (avdd 28.9, dvdd 9.5, vref 16.0 uW at tt)
     - at most 180 uW
     - 54.3
     -
     -
     -
   * - Input-referred noise (estimate), noise.input_lsb
     - at most 0.3 LSB
     - 0.097
     - 0.083
     - 0.111
     - 0.123
   * - Bridge-node parasitic (extracted), bridge.parasitic_units
     - at most 0.4 unit
     - 0.100
     - 0.088
     - 0.087
     - 0.114
   * - Bias settling, startup.settle_us
     - at most 1 us
     - 0.107
     - 0.148
     - 0.128
     - 0.098

``dc.inl_lsb`` is a whole number: the largest distance, in codes, between the code of an input 3/8 LSB either side of a code centre on the endpoint line and that code, over 15 codes. A figure of 1 therefore means a deviation of at least 1/8 and less than 9/8 LSB somewhere, and 0 one of less than 1/8 LSB at every test code. The array's own fractional INL and DNL are given below. The noise figure is an estimate from ``.noise`` on the preamplifier and latch plus kT/C of the extracted array, because ngspice has no periodic noise analysis.

.. list-table:: DAC array (extracted), weights bench with ten mismatch samples at tt_1v80_27C
   :header-rows: 1

   * - Figure
     - Limit (own)
     - Worst sample
   * - Endpoint INL of both arrays' bit weights, weights.inl_lsb
     - at most 0.3 LSB
     - 0.086
   * - DNL, weights.dnl_lsb
     - at most 0.45 LSB
     - 0.119

.. list-table:: Blocks (schematic), own rows
   :header-rows: 1

   * - Figure
     - Limit
     - tt_1v80_27C
     - ss_1v62_m40C
     - ss_1v62_125C
     - ff_1v98_125C
   * - Preamplifier gain, preamp.gain
     - 4 to 6
     - 4.97
     - 4.51
     - 5.32
     - 4.74
   * - Preamplifier bandwidth, preamp.f3db_mhz
     - at least 20 MHz
     - 33.8
     - 30.8
     - 29.2
     - 41.4
   * - Preamplifier input charge, preamp.qin_ff
     - at most 25 fF
     - 16.5
     - 7.4
     - 21.9
     - 23.4
   * - Latch delay, strongarm.delay_ns
     - at most 30 ns
     - 1.86
     - 4.19
     - 2.94
     - 1.10
   * - Comparator offset, offset.offset_abs_mv, ten samples
     - at most 5 mV
     -
     - 12.75 (unmet)
     -
     -
   * - Switch on-resistance, bootstrap.ron_max_ohm
     - at most 300 ohm
     - 147
     - 148
     - 240
     - 158
   * - Bow of the switch's opening instant, bootstrap.open_bow_ns
     - at most 0.7 ns
     - 0.27
     - 0.42
     - 0.48
     - 0.22
   * - Largest voltage across a switch device above the supply, -bootstrap.stress_margin_mv
     - at most 0 mV
     - 15.4 (unmet)
     - 14.4 (unmet)
     - 11.3 (unmet)
     - 13.6 (unmet)

Limitations
-----------

The comparator's input-referred offset has a sigma of about 6 mV, from the threshold mismatch of the preamplifier's input pair, and reaches 12.75 mV in ten samples. The end transitions sit only 7.5 to 12.6 mV inside ±1.2 V, so in a part with a large offset one end code (0 or 1023) is not reached inside the 2.4 Vpp input. The pair cannot be made larger, because its gate charge sits on the DAC's top node.

The sampling switch puts up to 11 to 18 mV more than the supply across some of its devices for under a nanosecond after each track edge, from the overshoot of its own inverters.
