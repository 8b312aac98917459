* split-capacitor DAC, one side
.subckt cdac vref vss top mid mid_rst reset reset_b d9 d8 d7 d6 d5 d4 d3 d2 d1 d0

* 12 x 12 um MIM unit, 295 fF at tt. The kit draws each instance with a sigma of 0.47 %·um / sqrt(W L),
* 0.039 % here, which keeps the pair's INL under 0.09 LSB in 99.9 % of samples (sizing/mismatch.py).
* Each unit is its own instance so that it draws its own mismatch.
* capm plate on the common node, met3 plate on the driven one
* MSB half
xc9_0 top b9 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc9_1 top b9 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc9_2 top b9 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc9_3 top b9 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc9_4 top b9 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc9_5 top b9 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc9_6 top b9 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc9_7 top b9 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc9_8 top b9 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc9_9 top b9 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc9_10 top b9 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc9_11 top b9 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc9_12 top b9 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc9_13 top b9 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc9_14 top b9 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc9_15 top b9 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

xc8_0 top b8 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc8_1 top b8 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc8_2 top b8 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc8_3 top b8 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc8_4 top b8 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc8_5 top b8 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc8_6 top b8 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc8_7 top b8 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

xc7_0 top b7 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc7_1 top b7 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc7_2 top b7 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc7_3 top b7 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

xc6_0 top b6 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc6_1 top b6 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

xc5_0 top b5 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* LSB half
xc4_0 mid b4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4_1 mid b4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4_2 mid b4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4_3 mid b4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4_4 mid b4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4_5 mid b4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4_6 mid b4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4_7 mid b4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4_8 mid b4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4_9 mid b4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4_10 mid b4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4_11 mid b4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4_12 mid b4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4_13 mid b4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4_14 mid b4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4_15 mid b4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

xc3_0 mid b3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc3_1 mid b3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc3_2 mid b3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc3_3 mid b3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc3_4 mid b3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc3_5 mid b3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc3_6 mid b3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc3_7 mid b3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

xc2_0 mid b2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc2_1 mid b2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc2_2 mid b2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc2_3 mid b2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

xc1_0 mid b1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc1_1 mid b1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

xc0_0 mid b0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* bridge, one unit and no dummy, met3 plate on top so its bottom-plate parasitic stays off mid
xbridge mid top sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* mid reset gate
* It stays open until the LSB half is back at its preset, which returns mid to within vref/32
* of its rail by charge alone, so the gate only trims that in the last 250 ns of track.
xmid_n mid reset mid_rst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its junction is part of the bridge-node parasitic
xmid_p mid reset_b mid_rst vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a stronger gate would add to mid's parasitic

* bottom-plate drivers, inverting, from vref
* The lvt PMOS keeps 0.6 V of overdrive from the 1.2 V vref at ss and -40 C, and a gate at dvdd turns it off.
* Each driver's conductance follows its capacitance, and rise matches fall at ss_1v62_125C.
* The b9 plate's real load is its 16 units in series with the rest of the top node, about 8 units,
* on which 12 um of lvt PMOS and 1.8 um of NMOS give time constants near 2 ns (3.7 to 4.0 ns into
* 16 grounded units in sizing/drivers.py), so the plate is within 0.1 LSB about 17 ns into the
* 30 ns before the strobe.
* The LSB half runs at three times its matched conductance. When b9 falls and b8 rises, every array
* node first jumps by the conductance-weighted step, 8/124 of vref with these sizes against 8/93 at
* twice, which would carry mid_n from its 1.2 V reset to about 1.30 V.
* Wide devices are repeated 6 um instances, drawn as 6 um fingers of one device.

* b9, 16 units
xdp9_0 b9 d9 vref vref sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdp9_1 b9 d9 vref vref sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdn9 b9 d9 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
* b8, 8 units
xdp8 b8 d8 vref vref sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdn8 b8 d8 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
* b7, 4 units
xdp7 b7 d7 vref vref sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn7 b7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* b6, 2 units, NMOS lengthened to match at minimum width
xdp6 b6 d6 vref vref sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdn6 b6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* b5, 1 unit
xdp5 b5 d5 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xdn5 b5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* b4, 16 units behind the bridge
xdp4_0 b4 d4 vref vref sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdp4_1 b4 d4 vref vref sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdp4_2 b4 d4 vref vref sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdp4_3 b4 d4 vref vref sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdp4_4 b4 d4 vref vref sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdp4_5 b4 d4 vref vref sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdn4 b4 d4 vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
* b3, 8 units
xdp3_0 b3 d3 vref vref sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdp3_1 b3 d3 vref vref sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdp3_2 b3 d3 vref vref sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdn3 b3 d3 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
* b2, 4 units
xdp2 b2 d2 vref vref sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58
xdn2 b2 d2 vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
* b1, 2 units
xdp1 b1 d1 vref vref sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
xdn1 b1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
* b0, 1 unit
xdp0 b0 d0 vref vref sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xdn0 b0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cdac
