Design notes
============

Each note records a failure met while designing, its cause and the fix. Figures are from schematic runs with ``signoff sim`` unless a note says otherwise.

Bias
----

Start-up read as 9 us
   The ammeter current of the startup bench alternated between 5.5 and 8.9 uA from one time step to the next, so the 2 % settling time read 9 us. The cause was trapezoidal ringing. The bias benches use ``method=gear``.

Current spread over corners
   The beta multiplier's current is set by the resistor and rises with temperature, so the tail copy runs from 3.46 uA (ss, -40 C) to 7.55 uA (ff, 125 C) against 5 uA at tt. Resistor corners alone give ±14 %. Longer channels (4 um) brought the copy's supply sensitivity from 32 %/V to 14 to 22 %/V, and wider, more weakly inverted units did not narrow the spread but slowed settling to 1.1 us at ss and -40 C, so the 8/4 unit was kept. The spread is still open, because it moves the preamp (see below).

Kick capacitor
   A 200 fF kick capacitor held the start-up on longer than needed. 100 fF starts the loop at every corner and from supply ramps of 10 us to 1 ms.

Preamplifier and latch
----------------------

Gain spread
   With a fixed tail current the gain follows gm/ID times I R, so temperature and the resistor corner spread it over 4.8 to 7.0. Poly degeneration of 1/40 of the load in each source makes the gain lean on a resistor ratio, and it now spans 4.1 to 5.8 with an ideal 5 uA tail.

Gain with the real bias
   With the bias block's own 7.7 uA at ff_1v98_125C the preamp's output common mode rises to about 0.73 V and its gain falls to 2.75 (noise 0.38 mV). No row fails there, since the noise estimate stays far inside its limit, but the preamp budget of gain 4 to 6 is missed at that corner. A bias current that tracks the load resistor is the fix to try next.

Noise against bandwidth
   A MIM band-limit capacitor is high at the same corner as the poly loads, so the pole spread 1.7 times, giving 21.8 MHz at ss_1v62_125C but 0.34 mV of noise at ff_1v98_125C. lvt gate capacitors to avdd track the load instead, which gives at least 23.5 MHz and at most 0.30 mV.

Tail saturation voltage
   A 10 um tail had 0.15 V of saturation voltage at 125 C. The 40/1 tail has at most 0.092 V.

Latch memory
   With the set-reset NOR gates straight on the latch nodes, their load depended on the stored state and the latch kept its last decision against inputs up to 200 uV. Inverters ahead of a NAND latch removed the imbalance.

Decisions at 60 uV
   At ngspice's default reltol (and at 1e-5) the latch bench took every 60 uV decision the wrong way at ff_1v98_125C. The latch bench runs at reltol 1e-6, where decisions are right down to 5 uV. In the converter the latch sees 0.1 LSB times the preamp gain, about 1 mV, so the converter decks keep reltol 1e-3.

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

Edge overshoot
   The 100 ps track edge overshot internal nodes by up to 8 %. An RC filter on track (about 20 kohm and 76 fF), minimum inverters and 34 fF on the discharge node bring it to about 2 %. The bench's largest voltage across any two terminals is still 1 to 2 % above avdd (2.022 V at 1.98 V), from kicks of 20 to 40 mV that last under 1 ns on logic-level nodes. The devices on the boosted nodes stay within avdd plus 0.4 %. This is open.

Ron at 125 C
   The worst Ron is at 125 C, not at -40 C, and it was 312 ohm at ss_1v62_125C with low passives. A two-finger 6 um switch with vout on the shared drain (4.5 fF) and a 9 x 9 um boost capacitor bring it to 268 ohm.

Converter runs
--------------

Co-simulation stalled
   ngspice stopped advancing as soon as a bit between 4 and 31 of the controller's 35-bit output vector changed. The fault is in the Icarus shim of d_cosim, and it does not occur with vectors of 8 bits or with scalar ports. The co-simulation wrapper has scalar ports only.

Controller never reset
   The first converter run strobed no valid at all. The reset was released before the first clock edge, and the falling edge at time zero never reached Icarus, so the registers stayed unknown. The benches pull reset low after time zero and hold it across two clock edges.

Gain error has the other sign
   The top-node parasitic attenuates the DAC steps but not the sampled input, so the converter gives about 1.6 % more codes per volt and its end transitions sit inside their ideal places (-1.1 V converts to 35, not 43). The transition search starts from brackets 1.7 % inside the ideal transitions.

Mid nodes beyond the rails
   The dc bench reads the mid nodes at -0.12 to 1.24 V during the decisions over the four corners, against the -0.02 to 1.22 V expected in the design review (finding R1). When every bit returns to preset at the start of cycle 15 they glitch further, to as much as -0.22 and 1.32 V, for about a nanosecond after the last decision. No linearity error has been traced to either, but the cause of the excursion during the decisions has not been found yet.

Codes that cross over near a transition
   At ss_1v62_m40C and ff_1v98_125C the transition search met probes 0.035 and 0.12 LSB apart whose codes came out in the wrong order, so the bench stopped. Each run converts several inputs in a row, and the previous frame leaves a memory of about 0.1 LSB. The search now takes an overlap of up to 1/4 LSB as its bracket, so the midpoint stays within 1/8 LSB, and the bench prints the widest overlap as ``dc.crossover_lsb``.

Measurement slips
   Two slips in the measurement code were found by its own runs: the transition search widened a bracket on the side it had already verified, and the code reader took its settling delay in nanoseconds on a time axis in seconds. Both have tests now.
