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

Converter runs
--------------

Co-simulation stalled
   ngspice stopped advancing as soon as a bit between 4 and 31 of the controller's 35-bit output vector changed. The fault is in the Icarus shim of d_cosim, and it does not occur with vectors of 8 bits or with scalar ports. The co-simulation wrapper has scalar ports only.

Controller never reset
   The first converter run strobed no valid at all. The reset was released before the first clock edge, and the falling edge at time zero never reached Icarus, so the registers stayed unknown. The benches pull reset low after time zero and hold it across two clock edges.

Gain error has the other sign
   The top-node parasitic attenuates the DAC steps but not the sampled input, so the converter gives about 1.6 % more codes per volt and its end transitions sit inside their ideal places (-1.1 V converts to 35, not 43). The transition search starts from brackets 1.7 % inside the ideal transitions.

Measurement slips
   Two slips in the measurement code were found by its own runs: the transition search widened a bracket on the side it had already verified, and the code reader took its settling delay in nanoseconds on a time axis in seconds. Both have tests now.
