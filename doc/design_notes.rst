Design notes
============

Each note records a failure met while designing, its cause and the fix. Figures are from schematic runs with ``signoff sim`` unless a note says otherwise.

Bias
----

Start-up read as 9 us
   The ammeter current of the startup bench alternated between 5.5 and 8.9 uA from one time step to the next, so the 2 % settling time read 9 us. The cause was trapezoidal ringing. The bias benches use ``method=gear``.

Current spread over corners
   The beta multiplier's current is set by the resistor and rises with temperature, so the tail copy runs from 3.46 uA (ss, -40 C) to 7.55 uA (ff, 125 C) against 5 uA at tt. Resistor corners alone give ±14 %. In the first cut, wider and more weakly inverted 8/4 units did not narrow the spread but slowed settling to 1.1 us at ss and -40 C. The spread is now wanted, because the preamp's loads are the same poly and the product of current and load sets its common mode and gain. The bias units are 16/1, close to weak inversion, and settle within 0.23 us at every corner (see Gain with the real bias).

Dead bias after a short pd pulse
   A pd pulse of 3 to 6 ns left the bias at zero current at ss_1v62_m40C, and the converter strobed codes 7 to 87 LSB off for the whole run. Such a pulse reaches pd_a when pd falls just after pd_sync rises. The start-up acted only from a kick node precharged in power-down, and a pulse of 3 to 6 ns ended with that node at 0.22 to 0.50 V, below the kick device's threshold, while the pd clamp had pulled vbn low enough that the loop fell to zero current after the release. The start-up is now a ratioed inverter on vbn, a long pull-up against a sense device, so the kick node rises whenever the loop is off, whatever came before. It draws 0.30 to 0.83 uA at the four corners while the bias runs.

Bias nodes past the rails at pd edges
   The pulse bench showed pdb 0.25 V below vss, the node between the kick device and its enable 0.3 V below vss, and vbn 0.09 V below vss. The buffer's fast pd edges coupled through the power-down inverter, the enable's overlap coupled the fall of pdb onto a floating node, and the kick dragged vbp down through the units' overlap while nothing held vbn. MIM capacitors on pdb, that node and vbn, and a longer vbn clamp, keep every node within 0.06 V of its rails. With the vbn capacitor the slowest recovery, after a pulse of about 11 ns at ss_1v62_125C, is 0.51 us, against 0.39 us without it.

Preamplifier and latch
----------------------

Gain spread
   With a fixed tail current the gain follows gm/ID times I R, so temperature and the resistor corner spread it over 4.8 to 7.0. Poly degeneration of 1/40 of the load in each source makes the gain lean on a resistor ratio, and it now spans 4.1 to 5.8 with an ideal 5 uA tail.

Gain with the real bias
   With the bias block's own 7.7 uA at ff_1v98_125C the preamp's output common mode rose to about 0.73 V, the lvt pair left saturation and the gain fell to 2.75. The cause was the bias units, 8/4 devices in moderate inversion, whose current rose faster than the poly loads fell at res low. Units of 16/1, close to weak inversion, make the current follow the loads, and with the degeneration removed and the loads shortened to about 165 kohm the gain is 4.43 to 5.32 at every corner and crossing (``preamp``, 2026-12-22).

Supply sensitivity of the tail copy
   The tail copy moves 21 to 37 %/V with avdd, because the weak-inversion nfet_01v8 units have an Early voltage near 6 V at both L = 1 and L = 2. A cascode on the copy and the degenerated branch would remove it. The preamp's gain budget carries it for now.

Comparator offset
   The kit gives pfet_01v8_lvt a threshold matching constant of 10.9 mV·um, so the 6.4 um² pair that 25 fF of input charge allows has an offset sigma of about 6 mV. Ten samples at ss_1v62_m40C reached 12.72 mV, and 8.88 mV in the draw since the bias gained its present start-up devices, against the 5 mV row and the 7.5 to 12.6 mV by which the end transitions sit inside ±1.2 V. Three pairs were run: the lvt pair (6.2 mV sigma), a pfet_01v8 pair inside the charge budget (the tail drops out at ss_1v62_m40C, gain 0.40 and tail margin -55 mV), and an lvt pair of 17/1.5, four times the area (6.75 mV largest of ten samples, 3.1 mV sigma, but 28 to 93 fF of input charge). An nfet pair would have about 1.9 mV sigma by the kit's matching constant, but no tail headroom at a 0.6 V common mode. Offset storage on the preamp's output, or an over-range of the array of about 1.7 %, is needed, which changes the architecture. The offset bench now ramps 2 mV a cycle before its fine ramp of 0.17 mV, so that the model bench, which runs the same deck at every corner and sample, stays near 20 s of CPU.

Latch decisions after a step
   At the default reltol the latch took a 5 mV input the wrong way for nine cycles after a step, which looked like 2.5 mV of hysteresis in the offset bench. The offset bench runs at reltol 1e-6, like the strongarm bench.

Noise against bandwidth
   A MIM band-limit capacitor is high at the same corner as the poly loads, so the pole spread 1.7 times, giving 21.8 MHz at ss_1v62_125C but 0.34 mV of noise at ff_1v98_125C. lvt gate capacitors to avdd track the load instead, which gives at least 23.5 MHz and at most 0.30 mV.

Tail saturation voltage
   A 10 um tail had 0.15 V of saturation voltage at 125 C. The 40/1 tail has at most 0.092 V.

Latch memory
   With the set-reset NOR gates straight on the latch nodes, their load depended on the stored state and the latch kept its last decision against inputs up to 200 uV. Inverters ahead of a NAND latch removed the imbalance.

Decisions at 60 uV
   At ngspice's default reltol (and at 1e-5) the latch bench took every 60 uV decision the wrong way at ff_1v98_125C. The latch bench runs at reltol 1e-6, where its 60 uV decisions are right. In the converter the latch sees 0.1 LSB times the preamp gain, about 1 mV, so the converter decks keep reltol 1e-3.

Idle leakage
   L = 0.15 pfets leak about 36 nA/um at ff and 125 C, which put the idle latch at 0.29 uA. The pfets that sit off are 0.35 um long, which brings the latch to 0.0006 uA and the preamp's power-down current down 50 times.

Sampling switch
---------------

Gate to bulk at vin plus avdd
   With the main switch's bulk at vss, its gate-to-bulk voltage reached 2.8 V. The input devices sit in an isolated p-well that follows vin in track and goes to vss in hold, which needs a deep n-well tied to avdd in layout.

Cascode drain at 1.69 V
   A cascode with its gate at avdd conducts only once its source falls to avdd less its Vgs, so its drain sees vin plus the boost less avdd plus Vgs. A wide low-Vt cascode with a current-limited discharge, and a boost held to about 0.87 avdd, bring it to 1.52 V at ss_1v62_m40C with vin at 1.2 V.

Sample error of -10 mV
   The bottom plate and bulk were grounded at the moment the gate began to discharge, which shorted vin through the input device that was still on. They are now grounded by a detector that waits until the gate is low.

Boost 0.18 V low
   Connecting the boost capacitor's top plate before the discharge node was high shared the boost charge with that node. The top plate is connected only after the node and the gate are precharged from avdd.

Turn-on of 60 ns at ss and -40 C
   The precharged gate lifted the bottom plate before the top plate was connected, which starved the devices making the connection. The bottom plate is held low until a second detector with a higher threshold trips.

Opening instant against input
   With the 9.5 pF array the first cut opened 3.3 to 13.9 ns after track fell, later at low inputs, a bow of 0.65 to 3.3 ns over the four corners and the four crossings ("open" is the gate falling through vin plus the gate-source voltage at which a replica of the main switch conducts 0.1 mS). pgate was released on the slow filtered track, which held the gate on the boost capacitor for 2 to 4 ns at low inputs, and a low input leaves the gate near the cascode's clamp, so the current-limited branch had to pull mid down with it. A second inverter now releases pgate at once, a pfet gated by vin pulls mid quickly to vin plus the magnitude of its threshold and no lower, and mid goes to vss once the gate is low. In the bench runs of this fix the bow was 0.15 to 0.48 ns and the switch opened 2.7 to 7.5 ns after track fell; the datasheet gives the figures of the current switch on the extracted array.

Edge kicks
   Several kicks were traced in the waveforms and mended: a long wait device coupled the fall of mid into notready, the bottomlow and kick nodes floated between their devices and were kicked 0.1 V past the rails (each now has a keeper), and the kick came while the gate was at 0.95 V, so top dropped and pulled bottom 30 mV below vss. The largest voltage across two terminals of any device fell from 15 to 29 mV above the supply (first cut on the same load) to 11 to 18 mV. That remainder was first put down to the Miller overshoot of the switch's own inverters, which was the wrong cause.

Overstress traced to the boost and to held logic nodes
   The waveforms of the bootstrap bench showed the worst node at tt_1v80_27C to be trackd, 15.4 mV over avdd at 1.2 V in and under 1 mV at 0 V in, 6 ns after trackd reached its rail. It was charge coupled from the rising bottom plate through the kick device that trackd drove. At ff_1v98_125C the main switch's gate sat at 0.97 avdd above a 0 V input, not the 0.87 avdd of the cascode note above, because the pre-charge through xcascode lifts the gate to nearly avdd before top is joined, and the 0.3 ns release of pgate coupled a further 80 to 94 mV into it through xpgatehold and xtopgate. Three attempts acted on these causes (doc/attempts, attempts 4 to 6): a shorter xpgatehold, a narrow and then long xtopgate and a long xpgateup slow that coupling; the series kick path, which never led the kick at any corner, was taken out; and trackd got an LVT nfet and 76 fF. The main gate now stays 42 to 46 mV inside the supply. A regular-Vt cascode lowered the boost at 0 V in by 31 mV but put 21.6 mV over the supply on its own drain at ss_1v62_m40C, and a smaller boost capacitor was not tried because Ron at 1.2 V in is 240 ohm at ss_1v62_125C against 300 ohm. What is left, 4.4 to 9.7 mV over the supply at the eight corners, is a logic node (pgate, gatelow, dischargetail, notready) held at a rail through one transistor while an adjacent gate edge couples charge past it. Each remedy moved the worst case to the next node, and the two stress rows stay open.

Leakage of the new pfets
   The pfets that sit off in hold with avdd across them are 0.35 um long. At 0.15 um the two put 31 nA on the switch's power-down current at ff_1v98_125C, against 0.6 nA now.

Ron at 125 C
   The worst Ron is at 125 C, not at -40 C, and it was 312 ohm at ss_1v62_125C with low passives. A two-finger 6 um switch with vout on the shared drain (4.5 fF) and a 9 x 9 um boost capacitor bring it to 268 ohm.

Converter runs
--------------

Co-simulation stalled
   ngspice stopped advancing as soon as a bit between 4 and 31 of the controller's 35-bit output vector changed. The fault is in the Icarus shim of d_cosim, and it does not occur with vectors of 8 bits or with scalar ports. The co-simulation wrapper has scalar ports only.

Controller never reset
   The first converter run strobed no valid at all. The reset was released before the first clock edge, and the falling edge at time zero never reached Icarus, so the registers stayed unknown. The benches pull reset low after time zero and hold it across two clock edges.

Gain error has the other sign
   The top-node parasitic attenuates the DAC steps but not the sampled input, so the converter gives more codes per volt than ideal and its end transitions sit inside their ideal places (in the first cut -1.1 V converted to 35, not 43). The transition search first took its brackets from the first cut's gain error, which cost the larger array a widening round at every corner. It now takes them from a short run of the core with the MSB plates switched (``dc.attenuation``, 0.99663 at ss_1v62_125C on the schematic).

Mid nodes beyond the rails
   The first cut read the mid nodes at -0.12 to 1.24 V during the decisions, against the -0.02 to 1.22 V expected in the design review (finding R1). The cause was the array's common jump: when two drivers switch, the floating top node, the mid node and every plate first move together by the conductance-weighted step of all plates, and in the first cut the b8 fall was 2.5 times as strong as the b9 rise. The drivers are now sized by conductance with the LSB half at three times its matched conductance, and the dc bench at ss_1v62_125C reads top at -0.004 to 1.296 V and mid at -0.025 to 1.235 V over every decision (schematic, 2026-12-22).

Return to preset past the rails
   The first converter returned all ten drivers of each side to the preset at the edge that ended cycle 14, with the top and mid nodes floating. Near mid-scale every bit flips, and the conductance-weighted step of all plates, (16 - 15 - 93)/124 of vref, carried every array node about 0.9 V down on one side and up on the other: CI read the plates at -0.78 to -0.83 V and up to 1.96 to 1.98 V at every corner, on the extracted array, on every frame near code 512. Holding the top node alone does not help enough, because the LSB half's return still moves every node by about 0.5 V through the bridge, and a mid gate strong enough to hold mid adds most of a unit on mid. The return now runs in five steps, one a clock cycle from cycle 15 to cycle 3: b4, then b3, then b2 and b9, then b1, b0 and b8, then b7, b6 and b5. A weak pre-track transmission gate (about 10 kohm) closes in cycle 15 and holds each top node to the input through the return, before the bootstrapped switch closes, whose few-ns pull on the 9.5 pF array would drag the plates by a third of the step. The mid gate stays open until the LSB half is back, which by charge alone leaves mid within vref/32 of its rail, and closes for cycles 3 and 4. The three drivers that carry most conductance in their half (b9, b4 and b3) take their gates through a slew cell, a poly resistor of about 0.4 to 0.7 Mohm bypassed by a transmission gate outside the return, which stretches their plate edges to 10 to 20 ns while preset is high. In CI's run of CI run of 2026-12-22, commit 467a74a (signoff/adc.toml) the dc bench read the plates at -0.085 to 1.271 V, the top nodes at -0.069 to 1.272 V and the mid nodes at -0.017 to 1.213 V over the return and the track of every frame at the four corners.

Slew bypass too slow on the rise
   The first slew cell had an nfet and a pfet of equal width in its bypass. The gate of its driver then rose more slowly than it fell, which delayed the nfet of a falling plate against the pfet of the rising plate beside it, and at ss_1v62_m40C the held plates went 0.15 to 0.2 V further past vref at each decision. A pfet six times the nfet's width gives equal edges, and the decision extremes are those of the converter before the change.

Input stepped while the top node is held
   The pre-track switch holds the top node at the input from cycle 15, so a bench input that stepped at the frame boundary pulled the top node through the pre-track switch while the array was returning, an excursion that no real input of the bandwidth of the specification makes. The converter benches now step their input six cycles before each frame, in the middle of the previous frame's decisions, while both switches are open.

Power-down in the middle of a frame
   A power-down during the decisions first returned the preset in one step with the array floating, which put top_p and top_n near -0.35 V through the sleep. It now aborts the frame into the same return, which runs on the clock to its end and parks the DAC at the preset with the pre-track switches holding the top nodes to the input. The clock must therefore run for seven cycles after pd rises, not three. The wake bench raises pd in cycle 8 of a frame and prints the extremes from there to the first valid code after the release: -0.062 to 1.265 V on the plates, 0.284 to 0.907 V on the top nodes and -0.012 to 1.213 V on mid at the four crossings (``make crossings``, 2026-12-22).

Reset during a conversion
   An asynchronous reset still returns the DAC to the preset in one step, because the bit registers must be defined at once with no clock running. The pre-track and mid gates close with it, but by the plan's calculation that leaves the LSB half's step of about 0.5 V. No bench resets the converter in a frame on transistors. Until a clocked return after reset is built, the datasheet asks for pd to be raised at least seven cycles before reset, which parks the array first.

Converter frames cost twice the CPU
   The slew cells added three resistor-gated drivers a side whose slow edges the solver follows closely, and a 7-frame converter run went from about 75 to 110 to 125 s of CPU. Factoring with KLU and capping the time step at 5 ns rather than at the 1 ns print step in the dc bench took the dc bench at tt_1v80_27C to 806 s of CPU for 69 frames (``signoff sim``, 2026-12-22), against 1485 s in CI before either change. A profile of one frame shows about 70 % of the CPU in device evaluation, so the time step count and the matrix size set the rest. The kit-cell decks of the pd and power benches now take the same solver and cap, the power bench measures after a warm-up frame, and the dc bench searches each end transition with four probes a round in a 3 LSB bracket around the place that the corner's attenuation predicts, 53 frames a corner in place of 69. CI on a clean clone then took 744 s of wall time and 81 CPU-minutes (commit 467a74a), against 1467 s and 148 CPU-minutes on commit 6b394cb the same day.

Codes that cross over near a transition
   At ss_1v62_m40C and ff_1v98_125C the transition search met probes 0.035 and 0.12 LSB apart whose codes came out in the wrong order, so the bench stopped. Each run converts several inputs in a row, and the previous frame leaves a memory of about 0.1 LSB. The search now takes an overlap of up to 1/4 LSB as its bracket, so the midpoint stays within 1/8 LSB, and the bench prints the widest overlap as ``dc.crossover_lsb``.

Measurement slips
   Two slips in the measurement code were found by its own runs: the transition search widened a bracket on the side it had already verified, and the code reader took its settling delay in nanoseconds on a time axis in seconds. Both have tests now.

Array
-----

Met4 over the units
   The first drawn array joined each row of units with a met4 strip across the middle of every capm, and the bridge node read 0.339 units at tt against the 0.4 limit, with 99.8 fF on mid, 73 fF of it to the LSB bit lines. Magic puts capm on a plane of its own that does not shield met4 from met3, so it counts met4 over a unit as coupling to that unit's bottom plate. Contacting each capm with two via3 pairs at its side edges, and joining units only across the gaps, brought mid's wiring to 25.4 fF and the figure to 0.088 units (``signoff run signoff/cdac.toml``, 2026-12-22).

Top coupled to the bit lines
   The first extracted array coupled top straight to the bit lines, unevenly across the bits (6.0 fF to b9 but 1.8 fF to b6, and 0.43 fF to b4, whose charge then arrives at MSB weight), and the weights bench read its INL at 0.13 to 0.22 LSB and its DNL at 0.18 to 0.40 LSB. Magic counts met4 through the capm, so top's spine between two columns and a detour around a dummy coupled to the plates beside them, and the bridge's met3 plate, which is top, sat next to a b4 unit. Top's rows now run pad to pad and over the dummies to a riser outside the ring, so every MSB unit carries the same 0.384 fF, the bridge stands outside the ring facing only a dummy, and mid stays in the LSB rows without crossing a dummy. The extracted arrays now read 0.033 to 0.086 LSB INL and 0.034 to 0.119 LSB DNL over ten samples (schematic: 0.024 to 0.074 and 0.028 to 0.121), and the bridge node 0.087 to 0.114 units.

Unit mismatch
   The kit's MIM model draws each instance with a relative sigma of 4.7e-3 / sqrt(W L), W and L in um (0.47 %·um), not 2.8 %·um as first assumed. A mismatch sample of 200 separate 6 x 6 um instances gives 0.071 to 0.080 % over three seeds, and the weights bench, which estimates the unit spread from the bit weights of both 12 x 12 um arrays, reads 0.026 to 0.051 % over ten samples at tt_1v80_27C on the schematic and 0.041 to 0.074 % on the extracted arrays, whose remaining systematic error adds to the estimate, against the kit's 0.039 %. The extracted netlist keeps each of the 63 units and 38 dummies as its own instance. Every unit therefore draws its own mismatch, and the array's random INL is small. The 12 x 12 um unit was kept, because it holds the bridge-node parasitic to a small share of a unit.

Measure names that read as errors
   The converter benches fail a run whose log contains the word error, so a measure named ``vref_error`` voided every frame run. The measure is now ``vref_drop``.

Model
-----

Icarus too slow for the records
   The first model ran in Icarus at about 5 ms of CPU a conversion, most of it in function calls of the charge solver, so the 4096-point sine took 24 s and the fine ramp would have taken minutes. Folding each half's plate charges into one sum before the Newton steps cut that by three. The model's sine and DC benches are now compiled with Verilator (``make model``), which takes 0.4 s for the sine. The logic bench and the reset test stay in Icarus, because they must see X.

N side's charge table read backwards
   The front-end deck holds top_n at vref less each voltage of top_p, but the N side's capacitance was first stored against top_p's voltage. The model then gave the two sides opposite nonlinearities, and at ff_1v98_125C it read 1.73 LSB of offset, 1.78 LSB of INL and 54.4 dB SNDR, while the transistors read 0.06 LSB of offset. The N table is now reversed onto its own voltage, and a test with a sloped capacitance catches the slip. The model then read 0.2 LSB of INL and 60.2 dB at that corner.

Switch table from ten devices
   The first switch deck used its own pair of switches at each of the five levels. In a mismatch sample each pair brought its own pedestal and timing, so the table jumped by up to 0.5 mV and 0.3 ns from level to level, and one sample at ss_1v62_m40C read 0.80 LSB of INL and 62.9 dB SFDR. One switch a side now takes all ten samples in sequence, as the converter's switch does. The same ten samples read 0.20 to 0.27 LSB and 79 to 83 dB.

Sine sampled a frame late
   The sine testbench updates the input finely only around each track fall, and it started the window when the cycle counter read 4 at a clock edge. At that edge the counter still holds its old value, so the window came a cycle after the fall and the model sampled an input left over from the window before. The 4096-point figures hardly moved, since the record was still coherent, but the switch's opening instant acted on a held input. The transistor sine run showed it, its codes matching the model's three samples apart. The window now starts at the edge where the counter reads 3, and a test checks the ideal model's codes against the sine at the reported instants.

Latch window with mismatch
   The noise bench takes the latch's integration time from clk_cmp to a latch node reaching a quarter of the supply. In a mismatch sample at ss_1v62_m40C the losing node turned back below that level, the measure failed, and so did the model bench in six of ten samples. The measure now follows the higher of the two nodes, which is the same node when the latch is balanced. Its transient was also cut from 100 ns to 30 ns, which is enough for the first strobe and took 11 s of CPU off each run.

Controller flow
---------------

Strobe left untimed
   A generated clock on clk_cmp (compare AND NOT clk) left the port and the enable path unconstrained. clk_cmp is now timed as data from the clock port, within 2 ns, and compare must settle before the falling edge opens the gate. OpenSTA infers no gating check on the kit's nor2b, so the hold check at the port is dropped with its reason in the SDC. On the routed design at the fast corner clk reaches the gate at 0.19 ns and compare moves at 0.53 ns.

Delay cells on the ports
   Left to itself, buffer_ports put clkdlybuf4s15 delay cells on all 38 ports and the tree used clkbuf_16, which added 0.57 ns to the strobe and leaked more. The flow names buf_2 for the ports and clkbuf_4 for the tree, and setup slack went from 0.32 to 0.68 ns.

Empty router report
   The detailed router writes an empty DRC report when it ends clean. The flow bench reads an empty report as zero only when the router's log shows the route finished with that count.

Controller benches
------------------

Unknown checks in Icarus
   In Icarus 13, ``if (!$isunknown(v))`` took the wrong branch although ``$display`` showed 0, so every X check of the logic bench failed, about 3800 of them. ``$countones`` of an expression also gave 11 for an all-zero OR. The benches test for X with a reduction XOR compared by ``!==`` and count bits in a loop.

Power-down from cycle 15
   With pd raised 10 ns into valid, cycle 0 of the next frame starts and track is high for one cycle before pd_a lands at the second edge, so the switches track briefly on the way down. This follows the rule that pd_a asserts at the edge that aborts the frame, and the logic bench checks it, but it costs one cycle of track current.

Frame abort from the first synchroniser stage
   The frame logic aborts on the first stage of the pd synchroniser, so that the abort lands on the same edge as pd_a, which rises with the second stage. A metastable first stage therefore reaches the frame registers directly. It has most of a 125 ns cycle to resolve, so the risk is small, but no run measures it. A second-stage abort with pd_a taken from a third stage would remove it at the cost of one cycle.
