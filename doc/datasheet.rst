mossplit datasheet
==================

mossplit converts a 2.4 Vpp differential input into a 10-bit offset-binary code at up to 500 kS/s. You supply a 1.2 V reference and an 8 MHz clock, and the macro delivers one code every 16 clock cycles with a one-cycle ``valid`` strobe. Between bursts you raise ``pd`` and the macro drops to leakage. After you release it, the first code is valid about 2.1 us later.

Inside, bootstrapped switches sample the input on the top plates of two split-capacitor DACs, each two 5-bit binary halves of 12 x 12 um MIM units joined by one unit bridge capacitor. Weak pre-track switches hold the top plates at the input while the DAC returns to mid-code. A resistively loaded preamplifier drives a StrongARM latch, a beta-multiplier bias feeds the preamplifier, and one controller, ``sar_ctrl``, runs the frame and the power-down sequence.

Every figure below names the run that made it and what was simulated: the transistors (every block from its schematic, the DAC array from its extracted layout), a block alone, the real-number model, or the controller's RTL and routed layout.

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

Conversion frame
----------------

A frame is 16 clock cycles of 125 ns, and frames follow each other without a gap. The return to mid-code runs in five steps so that no plate, mid or top node leaves its rails: returned at once, near mid-scale every bit would flip and carry the array's nodes about 0.9 V past vss and vref. The drivers of b9, b4 and b3 also switch slowly (10 to 20 ns edges) while the return runs.

.. list-table::
   :header-rows: 1

   * - Cycle
     - What happens
   * - 15
     - ``code`` holds the result of the frame before and ``valid`` is high for the whole cycle. The pre-track switches close, and the DAC starts its return to mid-code with b4
   * - 0 to 4
     - The switches track the input onto the top plates. The return goes on one group a cycle (b3 in cycle 0, b2 and b9 in cycle 1, b1, b0 and b8 in cycle 2, b7, b6 and b5 in cycle 3), the pre-track switches open after cycle 3, and the mid nodes are reset in cycles 3 and 4
   * - rising edge of 5
     - The switches open and the input is sampled
   * - 5 to 14
     - One bit a cycle: the DAC settles in the first half, the latch fires on the falling clock edge, and the decision is registered at the end of the cycle

Read ``code`` on the rising clock edge that ends the ``valid`` cycle, or at any time until the next ``valid``. The input needs to be settled only around the sampling edge, and it is seen through the pre-track switches (about 10 kohm) from cycle 15. The switch opens 2.8 to 7.8 ns after the edge, depending on the corner and the input (bootstrap bench, schematic switch on the extracted array, CI run of 2026-12-22, commit 467a74a).

The transfer is offset binary. The top node's own capacitance (wiring, the switch junction and the preamplifier's gate) attenuates the DAC steps but not the sampled input, so the converter gives 0.46 to 0.87 % more codes per volt than ideal over the corners, and the end transitions lie 7.7 to 13.0 mV inside ±1.2 V. The gain error is -4.7 to -8.9 LSB and is not trimmed.

.. image:: transfer.png

End codes
~~~~~~~~~

The comparator's offset shifts the whole transfer, and it is not calibrated. A part whose offset is larger than the margin between an end transition and ±1.2 V does not reach the last codes at that end inside the 2.4 Vpp input. The table gives the end transitions on transistors without mismatch (dc bench) and, over the ten mismatch samples of the model at each corner, the most codes that no input inside ±1.2 V reaches (``model.lost_codes``) and the range of the comparator offset. Both are from the CI run of 2026-12-23, commit bf77a61.

.. list-table::
   :header-rows: 1

   * - Corner
     - First transition (mV)
     - Last transition (mV)
     - Margin inside ±1.2 V, low and high end (mV)
     - Comparator offset over the samples (mV)
     - Samples that lose a code
     - Most codes lost in one sample
     - Span that reaches every code in every sample (mV)
   * - tt_1v80_27C
     - -1190.6
     - +1190.9
     - 9.4, 9.1
     - -6.0 to +8.9
     - 0 of 10
     - 0
     - -1196.4 to +1199.6
   * - ss_1v62_m40C
     - -1192.0
     - +1192.3
     - 8.0, 7.7
     - -6.1 to +8.9
     - 2 of 10
     - 1
     - -1198.2 to +1200.9
   * - ss_1v62_125C
     - -1190.7
     - +1190.7
     - 9.3, 9.3
     - -5.8 to +8.9
     - 0 of 10
     - 0
     - -1196.4 to +1199.6
   * - ff_1v98_125C
     - -1187.0
     - +1187.3
     - 13.0, 12.7
     - -6.1 to +9.4
     - 0 of 10
     - 0
     - -1193.3 to +1196.6

The offset bench's ten samples at ss_1v62_m40C have a standard deviation of 5.4 mV. With a normal offset of that sigma and the margins of 8.0 and 7.7 mV, about 15 % of parts lose at least one end code at ss_1v62_m40C, where the margin is smallest, and two of the ten samples do. The last column is the input span that every sample needs to reach both code 0 and code 1023: the lowest first transition and the highest last transition over the samples, from the model's ramp in the same run. The transitions are found from the number of ramp points in each code, and the ramp carries the model's noise, so a code can first appear a little before its transition. A positive offset moves the transfer up. At ss_1v62_m40C the two samples with the largest positive offsets (8.4 and 8.9 mV) lose code 1023, and at the other corners every sample reaches every code inside ±1.2 V. Every sample reaches codes 0 to 1022 at every corner.

Feed vref as a board does: a 1.2 V source of about 1 ohm with 100 nF at the package pin. The converter benches add 0.2 ohm and 1 nH of bond wire and package, and the reference error just before a strobe stays under 0.03 LSB. The macro has no on-chip reference decoupling.

Power-down and wake-up
----------------------

These rules hold for every use of ``pd``:

- ``pd`` may rise at any time. The frame in progress is aborted at the second clock edge after pd rises, and the bias, preamplifier and latch power down at that same edge. An aborted frame never strobes ``valid``, and a ``valid`` already high stays high for its whole cycle.
- Keep ``clk`` running for at least seven cycles after ``pd`` rises. The analog power-down waits for the synchronised copy of ``pd``, and an aborted frame returns the DAC to mid-code on the clock, in the same five steps as at the end of a frame, before the controller parks. You may stop the clock after that, and the analog stays down. Parked, the sampling switches are open and the pre-track switches hold the top plates at the input.
- Releasing ``pd`` starts the bias at once, whether the clock runs or not and however short the pd pulse was, down to a pulse of a few ns on the analog power-down. The bias is back at its current within 0.51 us of any release. The first frame starts at the second clock edge after release, tracks until about 0.875 us and delivers its code with ``valid`` at about 2.1 us.
- In reset the controller's outputs are held, ``track`` is low and the DAC is parked at mid-code. The analog follows ``pd`` in reset, so hold ``pd`` high through reset to keep it down.
- A reset returns the DAC to mid-code in one step, not in the five steps of a frame, which in the middle of a conversion can take the array's nodes past their rails for a moment. Raise ``pd`` at least seven clock cycles before you pull ``rst_n`` low, so that the controller parks the DAC first. A reset during a conversion has not been simulated on transistors.

With the parameter ``DISCARD`` at 1, the first code after each wake-up is dropped and the first ``valid`` comes one frame later, at about 4.1 us. In power-down the sampling switches are off and their boost capacitors stay charged, so the first sample after a long sleep is taken with full gate drive.

.. image:: wake.png

The plot is the wake bench on transistors at tt_1v80_27C (CI run of 2026-12-23, commit bf77a61). pd falls at 1 us, the bias line settles within 0.2 us, the first frame tracks from 1.19 us, and ``valid`` first rises at 3.06 us, 2.06 us after release. pd then rises in cycle 8 of a frame at 8.2 us, the frame is aborted into the return to mid-code, and the top plates follow the input through the pre-track switches until the second release at 11 us. From that pd to the first valid code after the release the plates stay within -0.059 to 1.257 V, the mid nodes within -0.010 to 1.212 V and the top nodes within 0.280 to 0.907 V at the four corners.

Results
-------

The figures are from CI's sign-off run on a clean clone (``.ci/run``, which runs ``signoff run signoff/adc.toml`` and ``signoff run signoff/cdac.toml``, 2026-12-23, commit bf77a61). Rows with mismatch give the worst of ten fixed-seed samples at each corner.

.. list-table:: Converter on transistors (blocks from their schematics, DAC array extracted, controller as RTL and, for power and power-down, as its kit cells)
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
     - 0.060
     - 0.060
     - 0.000
     - 0.060
   * - Gain error, dc.gain_error_lsb
     - reported
     - -5.91
     - -4.67
     - -5.91
     - -8.94
   * - First valid code after release, wake.first_valid_us
     - at most 5 us
     - 2.064
     - 2.064
     - 2.064
     - 2.064
   * - First valid code after pd is high for about one clock cycle, which reaches the bias as a pulse of 3.5 or 5.5 ns, pd_pulse.first_valid_us (own row)
     - at most 5 us
     - 1.998
     - 1.998
     - 1.998
     - 1.998
   * - Power-down current of the analog blocks, pd.analog_ua
     - at most 2 uA
     -
     -
     -
     - 0.0070
   * - Controller and interface current in power-down, pd.logic_ua (synthesized kit cells on transistors)
     - reported
     -
     -
     -
     - 0.24
   * - Power at 500 kS/s, power.total_uw, two frames after a warm-up frame (avdd 29.9, dvdd 11.0, vref 19.9 uW)
     - at most 180 uW
     - 60.8
     -
     -
     -
   * - Input-referred noise, noise.input_lsb (an estimate from .noise on the schematic preamplifier and latch plus kT/C of the extracted array)
     - at most 0.3 LSB
     - 0.098
     - 0.083
     - 0.111
     - 0.123
   * - Largest code difference from the model on the same inputs, dc.model_error_lsb
     - at most 1 LSB
     - 1
     - 0
     - 1
     - 1
   * - Bridge-node parasitic (extracted array), bridge.parasitic_units
     - at most 0.4 unit
     - 0.100
     - 0.088
     - 0.087
     - 0.114
   * - Bias settling, startup.settle_us (schematic)
     - at most 1 us
     - 0.166
     - 0.222
     - 0.209
     - 0.134
   * - Bias back within 2 % after a pd pulse, slowest of 25 widths from 1 to 512 ns, bias_pulse.settle_us (schematic, own row)
     - at most 1 us
     - 0.287
     - 0.416
     - 0.509
     - 0.223
   * - The same at 1.62 V, -40 and 0 C, the slower of the two (own row, not run at ss_1v62_125C, whose process is that of ss_1v62_m40C)
     - at most 1 us
     - 0.357
     - 0.423
     -
     - 0.269
   * - Bias nodes and output line above avdd and below vss over a release and the pulses, bias_pulse.over_mv and bias_pulse.under_mv (schematic, own rows)
     - at most 100 mV each
     - 28.4, 46.7
     - 22.5, 41.2
     - 26.9, 34.8
     - 33.5, 51.8

``dc.inl_lsb`` is a whole number: the largest distance, in codes, between the code of an input 3/8 LSB either side of a code centre on the endpoint line and that code, over 15 codes. A figure of 1 means a deviation of at least 1/8 and less than 9/8 LSB somewhere. The model gives the fractional INL below. ``dc.model_error_lsb`` compares 46 inputs at each corner, among them the end searches, whose inputs sit within 1/8 LSB of a transition; the model and the transistors differ by one code at 3 of them at tt_1v80_27C, 1 at ss_1v62_125C and 1 at ff_1v98_125C, and at none at ss_1v62_m40C.

.. list-table:: Array nodes on transistors (own rows; dc bench over its frames, wake bench from pd raised in cycle 8 of a frame to the first valid code after the next release)
   :header-rows: 1

   * - Figure
     - Limit
     - tt_1v80_27C
     - ss_1v62_m40C
     - ss_1v62_125C
     - ff_1v98_125C
   * - Plates over every decision, dc.plate_min_v to dc.plate_max_v
     - -0.4 to 1.6 V
     - -0.263 to 1.437
     - -0.240 to 1.410
     - -0.216 to 1.514
     - -0.276 to 1.445
   * - Top nodes over every decision, dc.top_min_v to dc.top_max_v
     - -0.1 to 1.72 V
     - -0.081 to 1.312
     - -0.088 to 1.348
     - -0.055 to 1.354
     - -0.059 to 1.305
   * - Mid nodes over every decision, dc.mid_min_v to dc.mid_max_v
     - -0.1 to 1.3 V
     - -0.023 to 1.230
     - -0.021 to 1.224
     - -0.022 to 1.226
     - -0.024 to 1.233
   * - Plates over the return to mid-code and the track, dc.preset_min_v to dc.preset_max_v
     - -0.1 to 1.3 V
     - -0.077 to 1.260
     - -0.065 to 1.267
     - -0.075 to 1.268
     - -0.085 to 1.271
   * - Top nodes over the same span, dc.preset_top_min_v to dc.preset_top_max_v
     - -0.1 to 1.72 V
     - -0.059 to 1.261
     - -0.051 to 1.250
     - -0.055 to 1.272
     - -0.069 to 1.271
   * - Mid nodes over the same span, dc.preset_mid_min_v to dc.preset_mid_max_v
     - -0.1 to 1.3 V
     - -0.016 to 1.212
     - -0.017 to 1.212
     - -0.016 to 1.213
     - -0.016 to 1.212
   * - Plates from pd in a frame to the first valid code after release, wake.sleep_plate_min_v to wake.sleep_plate_max_v
     - -0.1 to 1.3 V
     - -0.049 to 1.247
     - -0.039 to 1.256
     - -0.042 to 1.257
     - -0.059 to 1.257
   * - Top nodes over the same span, wake.sleep_top_min_v to wake.sleep_top_max_v
     - -0.1 to 1.72 V
     - 0.286 to 0.896
     - 0.294 to 0.892
     - 0.289 to 0.907
     - 0.280 to 0.900
   * - Mid nodes over the same span, wake.sleep_mid_min_v to wake.sleep_mid_max_v
     - -0.1 to 1.3 V
     - -0.009 to 1.210
     - -0.009 to 1.208
     - -0.009 to 1.211
     - -0.010 to 1.212

The plates go past the rails, by up to 0.28 V below vss and 0.31 V above vref, only over the decisions, inside their own rows of -0.4 to 1.6 V. Over the return to mid-code and through power-down every node stays within 0.1 V of its rails.

.. list-table:: Model (block runs at each corner and seed, extracted array), ten mismatch samples a corner
   :header-rows: 1

   * - Figure
     - Limit
     - tt_1v80_27C
     - ss_1v62_m40C
     - ss_1v62_125C
     - ff_1v98_125C
   * - SNDR at -1 dBFS, 248.9 kHz, model.sndr_db (worst sample)
     - at least 57 dB
     - 60.32
     - 60.50
     - 60.28
     - 60.09
   * - SNDR of the run without mismatch, model.sndr_db (own row)
     - at least 57 dB
     - 60.51
     - 60.64
     - 60.33
     - 60.16
   * - Endpoint INL, untrimmed, model.inl_lsb (worst sample)
     - at most 1 LSB
     - 0.323
     - 0.237
     - 0.305
     - 0.313
   * - SFDR, model.sfdr_db (run without mismatch, stretch row)
     - at least 72 dB
     - 80.2
     - 80.7
     - 79.6
     - 76.5

The model solves the charge balance of each top and mid node with the capacitances that its bench measures on the extracted array, the top node's charge against voltage from a run of the array, switches and preamplifier together, each switch's Ron, opening instant and pedestal at five inputs, and the comparator's offset and noise. Its noise is a seeded Gaussian sized from ``.noise``. INL and DNL come from a ramp of 1/32 LSB steps by code density.

.. image:: linearity.png

.. image:: sndr.png

.. image:: spectrum.png

The spectrum is the worst SNDR sample of the run (ff_1v98_125C, sample 2). The largest spur is the folded third harmonic at 246.7 kHz.

.. list-table:: Controller (RTL in Icarus; routed layout from the kit's OpenROAD flow on sky130hd)
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Failed checks of the logic bench around the model, logic.failures (11013 checks)
     - 0
     - 0
   * - Unknown or floating outputs after reset, reset.unknown_outputs (9079 samples)
     - 0
     - 0
   * - Worst setup slack, slow (ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty with a 5 % derate, flow.setup_slack_ns
     - at least 0 ns
     - 0.636
   * - Worst hold slack, same corners and derate, flow.hold_slack_ns
     - at least 0 ns
     - 0.191
   * - Router violations, flow.route_violations
     - 0
     - 0
   * - Leakage of the routed controller from the ff_100C_1v95 Liberty, flow.leakage_ff_100c_1v95_ua (the kit has no sky130_fd_sc_hd Liberty above 100 C)
     - reported
     - 1.66 uA
   * - Cell instances, flow.cells (port buffers and clock tree included, taps and fill left out)
     - reported
     - 261

   * - Figure
     - Limit
     - Value
   * - Failed checks of the logic bench around the model, logic.failures (8579 checks)
     - 0
     - 0
   * - Unknown or floating outputs after reset, reset.unknown_outputs (9079 samples)
     - 0
     - 0
   * - Worst setup slack, slow (ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty with a 5 % derate, flow.setup_slack_ns
     - at least 0 ns
     - 0.683
   * - Worst hold slack, same corners and derate, flow.hold_slack_ns
     - at least 0 ns
     - 0.193
   * - Router violations, flow.route_violations
     - 0
     - 0
   * - Leakage of the routed controller from the ff_100C_1v95 Liberty, flow.leakage_ff_100c_1v95_ua (the kit has no sky130_fd_sc_hd Liberty above 100 C)
     - reported
     - 1.45 uA
   * - Cell instances, flow.cells (port buffers and clock tree included, taps and fill left out)
     - reported
     - 215

The logic bench checks 100 DC codes, the frame timing of every frame, the bits, switches and gates of each cycle of the return to mid-code, pd raised 10 ns after ``valid`` and in cycle 13, the clock stopped seven cycles after pd, reset in the middle of a frame and during ``valid``, and ``DISCARD`` = 1. The transistor figure ``pd.logic_ua`` at 125 C is for the synthesized netlist alone, without the routed netlist's port buffers and clock tree.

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

   * - Figure
     - Limit (own)
     - Worst sample
   * - Endpoint INL of both arrays' bit weights, weights.inl_lsb
     - at most 0.3 LSB
     - 0.086
   * - DNL, weights.dnl_lsb
     - at most 0.45 LSB
     - 0.119

.. image:: cdac_layout.png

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
     - 1.85
     - 4.19
     - 2.94
     - 1.09
   * - Comparator offset, offset.offset_abs_mv, ten samples
     - at most 5 mV
     -
     - 8.88 (unmet)
     -
     -
   * - Switch on-resistance, bootstrap.ron_max_ohm (schematic switch, extracted array as its load)
     - at most 300 ohm
     - 146
     - 148
     - 239
     - 158
   * - Bow of the switch's opening instant, bootstrap.open_bow_ns (same)
     - at most 0.7 ns
     - 0.32
     - 0.46
     - 0.43
     - 0.21
   * - Largest voltage across a switch device above the supply, -bootstrap.stress_margin_mv (same)
     - at most 0 mV
     - 8.54 (unmet)
     - 8.39 (unmet)
     - 6.39 (unmet)
     - 6.35 (unmet)

The switch's turn-on, pedestal, droop, first-sample, recharge and hold-current rows hold at every corner too, and the README's results table gives each of their figures.

Sine on transistors
-------------------

``make sine`` converts a coherent sine of 64 samples at 242.19 kHz (31 cycles) and -1 dBFS on the whole converter at tt_1v80_27C, in four runs of 16 samples, each after a warm-up frame, and runs the model, fed by its own block runs and without noise, on the same sine at the same sampling phases. In the run of 2026-12-22, on the sources of commit 467a74a (1006 s of CPU), the codes of the two differed by at most 2. The sine has not been run again since the bias's start-up changed, which leaves the bias's running current as it was.

.. list-table::
   :header-rows: 1

   * - 64-point record at tt_1v80_27C
     - SNDR
     - SFDR
   * - Transistors (blocks from schematics, extracted array)
     - 61.88 dB
     - 69.5 dB
   * - Model at the same inputs, no noise
     - 61.43 dB
     - 68.4 dB

A 64-point record puts the whole quantisation noise in 32 bins, so its SFDR reads lower than that of the 4096-point model record.

Limitations
-----------

The comparator's input-referred offset has a sigma of about 5 to 6 mV, from the threshold mismatch of the preamplifier's input pair. It reaches 8.9 mV in the ten samples of the offset bench, and 12.7 mV in the ten samples that the same bench drew before the bias gained its present start-up devices, with the preamplifier and latch unchanged. The end transitions sit only 7.7 to 13.0 mV inside ±1.2 V, so a part with a large offset does not reach the last codes at one end inside the 2.4 Vpp input, code 1023 in two of the model's ten samples at ss_1v62_m40C (see End codes). The pair cannot be made larger, because its gate charge sits on the DAC's top node.

The sampling switch puts 4.4 to 9.7 mV more than the supply across some of its logic devices for about a nanosecond after a track edge, at every corner and crossing (bootstrap bench, schematic switch on the extracted array). Each is a logic node held at a rail through one transistor while a gate edge beside it couples charge past that rail.

A reset during a conversion returns the DAC in one step (see Power-down and wake-up).
