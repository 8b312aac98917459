Design review
=============

The architecture (mossplit ADC architecture) was reviewed against the requirements before any block was designed, again from the architecture and the specification alone (the S findings), then on the first cut (the M findings), on the revised plan (the P findings), on the landed converter (the T findings) and on the plan for the return to preset and the offset calibration (the U findings). Each row gives the failing case, the fix that was taken, and the bench or run that covers it now. Where a fix is not complete, the row says so, and its rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - With the bridge nodes sampled to the input, mid_n falls to -0.55 V and mid_p rises to 2.29 V at +1.14 V. The off mid switch then conducts and its junction forward-biases, an error of 2 to 8 LSB.
     - mid_p is reset to vss and mid_n to vref during track through a minimum transmission gate, and no input reaches either node.
     - ``dc`` prints ``dc.mid_min_v`` and ``dc.mid_max_v`` over the decisions of every frame at every corner, held by the own rows ``mid_low`` and ``mid_high`` (-0.1 to 1.3 V), and the return to preset apart (see M2).
   * - R2
     - high
     - A preamp gain of 8 needs a pair of 50 to 230 um, whose gate charge pushes the top node past its budget and pulls full scale inside the ±1.14 V test points.
     - Gain 4 to 6 from a small lvt pair, and a 45 fF top-node budget. The plan's 6 x 6 um units became 12 x 12 um units (see M1).
     - ``preamp`` prints ``preamp.qin_ff`` (own row ``preamp_input_charge``, at most 25 fF). ``dc`` prints the gain error.
   * - R3
     - high
     - A model that takes its top-node capacitance from the array alone misses 30 fF or more of switch and preamp charge, about 9 LSB at the ends.
     - The model takes the top node's charge against voltage from a block run of array, switch and preamp.
     - ``dc`` runs the model, fed by its own block runs, on every input that the transistors converted and prints ``dc.model_error_lsb`` (row ``model_agreement``) at every corner. ``tests/test_model.py`` checks that the compiled model with a linear Q(V) gives the attenuated ideal transfer, code for code.
   * - R4
     - medium
     - A line through two raw end codes gives 0.6 to 1.25 LSB of apparent INL on a near-ideal array.
     - The end transitions are found to 1/8 LSB, the endpoint line goes through them, and the test inputs sit on that line.
     - ``tests/test_linearity.py`` (known transfers) and the ``dc`` bench.
   * - R5
     - medium
     - At ss, -40 C and 0.65 V common mode the lvt pair's sources sit near 1.39 V, leaving too little for a tail with 0.15 V of saturation voltage.
     - n-well on the common source, tail sized for 0.1 V or less (40/1 gives 0.092 V).
     - ``preamp`` prints ``preamp.tail_margin_mv`` (own row ``preamp_tail_margin``, at least 50 mV at ss_1v62_m40C).
   * - R6
     - medium
     - An asynchronous clear cuts a valid strobe to a runt, and a pd late in a frame lets valid strobe a code decided with the analog off.
     - pd_a is pd AND its synchronised copy. Assertion lands on the clock edge that aborts the frame, an aborted frame never strobes, and code and valid are never cleared by pd.
     - ``wake`` rejects any valid code more than 1 LSB from the settled one. The ``logic`` bench (row ``logic_bench``) drives pd 10 ns after valid and in cycle 13 around the model, whose comparator gives X while the analog is down, and fails on a runt strobe, a valid from the aborted frame or an X on code.
   * - R7
     - medium
     - The kit has no standard-cell Liberty above 100 C, so a library sum would be mislabelled or low at 125 C.
     - The logic's power-down current is taken from its kit-cell netlist on transistors at ff_1v98_125C. The flow bench prints the Liberty sum of the routed controller at ff_100C_1v95, labelled with that corner.
     - ``pd`` prints ``pd.logic_ua``, and ``flow`` prints ``flow.leakage_ff_100c_1v95_ua``. The routed netlist, with its port buffers and clock tree, leaks about a fifth more at that corner than the synthesized one that the pd bench simulates.
   * - R8
     - medium
     - A transistor frame costs 10 to 25 s of CPU, so the whole check can exceed the CI time.
     - The dc bench compares the model on its own inputs, the power bench runs two frames after an awake start, and the planted faults aim at short benches.
     - The CPU table in ``doc/ci_time.rst``, from the CI log.
   * - S1
     - high
     - If the clock stops as pd rises, the synchronised copy never rises and pd_a stays low, so the analog draws about 10 uA for the whole sleep. The same happens at power-up with pd high if the synchroniser resets to 0.
     - The synchroniser resets to 1, and clk must run for three cycles after pd rises (a rule of the clk port).
     - ``pd`` stops the clock three cycles after pd rises and checks that pd_a is high at the end of the sleep.
   * - S2
     - medium
     - With no level for track in sleep, a controller parked in track lets the boost capacitor leak down, and the first sample after a long sleep is taken with too little gate drive.
     - track is low in power-down and in reset, so the boost capacitor is held charged and refreshed before the first frame.
     - ``wake`` starts the top and mid nodes at 0 V. ``bootstrap`` prints the error of a first sample with the boost capacitor discharged.
   * - S3
     - medium
     - A beta multiplier stuck at zero current counts as settled, so ``startup.settle_us`` can pass on a dead bias.
     - The figure is printed only if the final current of both the pd release and the supply ramp lies between 2.5 and 10 uA.
     - ``startup``, and the planted fault ``bias_no_startup``.
   * - S4
     - medium
     - Inputs at code centres read a transfer that is 1.4 LSB high as exactly 1 LSB.
     - Each test code gets two inputs, 3/8 LSB either side of its centre, and the figure is the largest distance of either code from the centre's code.
     - ``tests/test_linearity.py`` checks that a 1.4 LSB bump reads 2 and a 0.9 LSB bump reads 1. The model comparison uses the same inputs.
   * - M1
     - high
     - The unit's mismatch was taken as 2.8 %·um / sqrt(W L), 0.47 % for a 6 x 6 um unit, which would leave model_sndr passing at every sample of a corner only one time in three.
     - Units and bridge of 12 x 12 um, each its own instance. The 0.47 % came from the kit's older ngspice model set. The combined model set that the sign-off simulates draws 0.47 %·um / sqrt(W L), 0.078 % for 6 x 6 um, and a run of 200 separate 6 x 6 um instances here gives 0.071 to 0.080 %, so the plan's first figure was right for that set. The 12 x 12 um unit was kept: it meets the model rows, halves the array's kT/C and holds the bridge-node parasitic to a small share of a unit, at the cost of about 11 uW of DAC power and four times the area.
     - ``weights`` with 10 samples at tt_1v80_27C: own rows ``cdac_inl`` and ``cdac_dnl``, and ``weights.unit_sigma_pct`` against the kit's 0.039 % (design notes, Array).
   * - M2
     - high
     - When b8 falls while b9 rises, top_n dips to -0.31 V and the mid and plate nodes leave their rails.
     - Drivers sized by conductance with matched rise and fall, the LSB half at three times its matched conductance.
     - ``dc`` prints the lowest and highest top, mid and plate voltages over the decisions of every frame at every corner, with own rows ``top_low``, ``top_high``, ``mid_low``, ``mid_high``, ``plate_low`` and ``plate_high``. The return to preset has its own rows (see T1).
   * - M3
     - medium
     - Block benches ran on stand-ins (an ideal bias current, a small load on the bias, a 100 ohm source into the latch), and no row held the latch's errors.
     - Each block bench uses its real neighbour, and every figure that shows a block works has an own row.
     - The block benches and their own rows in ``signoff/adc.toml``.
   * - M4
     - medium
     - The reference was fed through 2 ohm from an ideal source with no package, so the larger array's reference charge was never tested.
     - Every converter bench feeds vref through 1 ohm, 100 nF at the pin, and 0.2 ohm with 1 nH of package.
     - ``dc`` prints the largest vref error over the last nanosecond before every strobe, ``dc.vref_error_lsb``.
   * - M5
     - medium
     - The switch opens 4.6 to 8.2 ns after track falls depending on the input, a distortion that no DC bench sees.
     - The model takes each side's Ron, opening instant and pedestal at five inputs over 0 to 1.2 V from its own run of one switch a side, which samples a rising and a falling ramp at each level.
     - ``model`` (rows ``model_sndr`` and ``model_sfdr``, 4096-point sine at 248.9 kHz), and ``bootstrap`` with its own row ``bootstrap_open_bow``. The transistor sine (``make sine``) is recorded in the datasheet beside the model at the same inputs.
   * - M6
     - medium
     - ``dc.inl_lsb`` is a whole number, so every corner read the limit and the margin was invisible.
     - The row stays as written. The documents say beside the figure that it is a code distance, and the model gives fractional INL.
     - The README and the datasheet. ``model`` gives fractional endpoint INL and DNL from a ramp of 1/32 LSB steps (row ``model_inl``), ``weights`` the arrays' own, and ``dc.model_error_lsb`` ties the model to the transistors.
   * - M7
     - low
     - The bootstrap put 2.01 to 2.02 V across a device at 1.98 V supply.
     - Kick and wait devices mended, with keepers on the nodes that floated, and three more attempts on the traced causes (see T3). What remains is 4.4 to 9.7 mV above the supply, so the fix is not complete.
     - Own rows ``bootstrap_stress`` and ``bootstrap_stress_margin`` at every corner, both unmet and in ``signoff/pending``, and the crossings run.
   * - P1
     - high
     - The first cut's drivers on the larger array leave the MSB plate 0.1 LSB short 44 to 85 ns after its edge at ss_1v62_125C.
     - Every driver sized for a time constant of at most 4.3 ns at ss_1v62_125C, from the settling table of ``sizing/drivers.py``.
     - ``dc`` at ss_1v62_125C, and the table itself.
   * - P2
     - medium
     - The excursion is the array's common jump, not break before make, and with matched conductances it takes mid_p to -0.15 V and mid_n to 1.35 V.
     - LSB-half drivers at three times their matched conductance, so the jump of the first trial is 8/124 of vref.
     - The same rows as M2.
   * - P3
     - medium
     - The end searches started at 0.982 of the ideal transitions, the first cut's gain error, so every corner of the larger array paid a widening round.
     - The dc bench first runs the core for a few hundred nanoseconds with the MSB plates switched, and centres its searches on that attenuation. Each run's CPU time is now its own process's.
     - ``dc.attenuation`` and ``dc.frames``, and ``doc/ci_time.rst``.
   * - T1
     - high
     - The return to preset at the end of cycle 14 switched all ten drivers a side with the array floating. Near code 512 every bit flips and the plates went to -0.78 to -0.83 V and up to 1.96 to 1.98 V at every corner, with the drains of the b9 drivers forward-biased, on every frame near mid-scale. top_p and top_n sat near -0.35 V through power-down.
     - The return runs in five steps from cycle 15 to cycle 3 with the top nodes held by pre-track switches, the mid gate closed only once the LSB half is back, and slow edges on the three drivers with the most conductance. A power-down in a frame aborts into the same return. An asynchronous reset still returns the preset in one step, and the datasheet asks for pd first (not complete, listed in ``signoff/pending``).
     - ``dc`` prints the plate, top and mid extremes over the return and the track at every corner (own rows ``preset_plate_low`` and ``_high``, ``preset_top_low`` and ``_high``, ``preset_mid_low`` and ``_high``), and ``wake`` those from a pd in cycle 8 to the first valid code after the release (own rows ``sleep_plate_*``, ``sleep_top_*``, ``sleep_mid_*``). The ``logic`` bench checks the return groups and the pre-track and mid gates in every frame, and the park after each of its power-downs.
   * - T2
     - high
     - The comparator offset's worst sample, 12.72 mV at ss_1v62_m40C, pushes the top end codes past +1.2 V, and about a quarter of parts lose at least one end code at that corner.
     - A foreground offset calibration at every wake-up is planned and not built. The datasheet gives the codes lost and the usable range at each corner.
     - ``model`` prints ``model.lost_codes``, the codes that no input inside ±1.2 V reaches, at every corner and sample. The raw offset row stays in ``signoff/pending``.
   * - T3
     - medium
     - The overstress attempts named the wrong cause. The worst node at tt was trackd, charged from the boost through the gates that it drove, and at ff_1v98_125C the main switch's gate sat at 0.97 avdd above a 0 V input and was lifted 94 mV more when pgate was released.
     - Attempts 4 to 6 on these causes (slower pgate, shorter xpgatehold, longer xtopgate, no series kick path, LVT trackd nfet). The main gate now stays 42 to 46 mV inside the supply. Logic nodes held through one transistor still go 4.4 to 9.7 mV past a rail, so the rows stay open.
     - Own rows ``bootstrap_stress`` and ``bootstrap_stress_margin`` at every corner and the crossings, with the six attempts recorded.
   * - T4
     - medium
     - ``model_agreement`` compares whole codes without mismatch, so a model offset or span 1 to 2 LSB wrong passes.
     - Not built yet: end transitions, offset and gain error compared to 0.25 LSB, the predicted attenuation, and one mismatch sample.
     - Planned as own rows in the dc bench.
   * - T5
     - medium
     - The transistor sine is driven through 100 ohm and 20 fF but the model's switch deck from an ideal source, a sampling skew of about 0.67 LSB at the zero crossings.
     - Not built yet: the switch deck takes the bench's source.
     - Planned as a row of the extended run.
   * - T6
     - medium
     - Block benches that could not fail: the latch trials alternated sign, the droop was signed, and the noise bench fed the latch at an ideal 0.5 V.
     - The latch trials run + + - - + - at both common modes after a setting trial, the droop is a magnitude, and the noise bench feeds its latch copies at the preamp's own output common mode. The model's known-answer tests are not yet tightened.
     - ``strongarm`` with ``tests/cases/strongarm_toggles.patch`` (9 errors) and ``strongarm_outputs_swapped.patch`` (13 errors), ``bootstrap`` with ``bootstrap_hold_leak_up.patch`` (droop 303 mV), ``noise`` with ``preamp_loads_doubled.patch``; each patch applied to a copy and run by ``signoff sim`` on 2026-12-22.
   * - T7
     - low
     - DISCARD wraps in a 2-bit counter, a comment on reset and pd_a is wrong, the routed controller's leakage is understated, and the flow's electrical checks, its DRC and the routed netlist's function are not judged.
     - Not built yet.
     - Planned as rows of the flow bench and the logic bench.
   * - T8
     - low
     - Plots named no run, about eight figures disagreed between files, the transfer curve was missing, the README gave no verdict, and the bootstrap rows were labelled schematic.
     - Each figure corrected and named with its run, plots regenerated from the cited run with its commit in the title, a transfer curve added.
     - The README, the datasheet and these notes.
   * - T9
     - low
     - M1's sixfold figure came from the older model set.
     - M1 corrected above.
     - This table.
   * - T10
     - high
     - A pd_a pulse of 3 to 6 ns left the bias at zero current, and no code in the 6.4 us after the release was right.
     - Start-up made a ratioed inverter on vbn.
     - ``bias_pd_pulse``, ``bias_pd_pulse_cold``, ``pd_pulse_wakeup``.
   * - U1
     - high
     - With the top node held, the LSB half's return alone still moves every node by about 0.5 V, and a mid gate strong enough to hold mid fails the bridge row. The pd abort and a reset returned the preset in one step.
     - The mid gate stays minimum and closes after the LSB half is back, and each step of the return moves the array by well under 0.1 V, through groups and slowed edges. The pd abort uses the same return, the reset does not (see T1).
     - The same rows as T1, and the ``logic`` bench.
