* driver gate slew
.subckt slew vss dvdd slow slow_b in out length=400

* While slow is high the gate of one bottom-plate driver is fed through the resistor alone,
* about 1 kohm per um of length. Its Miller plateau then sets a plate edge of 10 to 20 ns
* instead of 1 to 4 ns, so that returning the bit to its preset moves the rest of its half by
* tens of mV and not by its share of the array's conductance, 0.36 V for bit 4.
xr in out vss sky130_fd_pr__res_high_po w=0.35 l={length}

* Bypass in conversion
* The pfet is six times the nfet so that the gate rises as fast as it falls. A slower rise
* delays the nfet of a falling plate against the pfet of the rising one beside it, and at
* ss_1v62_m40C carried the held plates 0.2 V further past vref at each decision.
xn in slow_b out vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ carries the low half of each edge
xp in slow out dvdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carries the high half, where the nfet is off
.ends slew
