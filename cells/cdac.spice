* split-capacitor DAC, one side
.subckt cdac vref vss top mid mid_rst track track_b d9 d8 d7 d6 d5 d4 d3 d2 d1 d0

* 6 x 6 um MIM unit, 75.6 fF: its 0.076 % matching, not kT/C, sets the size
* capm plate on the common node, met3 plate on the driven one
* MSB half
xc9_0 top b9 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc9_1 top b9 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc9_2 top b9 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc9_3 top b9 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc9_4 top b9 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc9_5 top b9 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc9_6 top b9 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc9_7 top b9 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc9_8 top b9 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc9_9 top b9 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc9_10 top b9 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc9_11 top b9 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc9_12 top b9 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc9_13 top b9 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc9_14 top b9 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc9_15 top b9 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

xc8_0 top b8 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc8_1 top b8 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc8_2 top b8 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc8_3 top b8 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc8_4 top b8 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc8_5 top b8 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc8_6 top b8 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc8_7 top b8 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

xc7_0 top b7 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc7_1 top b7 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc7_2 top b7 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc7_3 top b7 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

xc6_0 top b6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc6_1 top b6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

xc5_0 top b5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* LSB half
xc4_0 mid b4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4_1 mid b4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4_2 mid b4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4_3 mid b4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4_4 mid b4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4_5 mid b4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4_6 mid b4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4_7 mid b4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4_8 mid b4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4_9 mid b4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4_10 mid b4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4_11 mid b4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4_12 mid b4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4_13 mid b4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4_14 mid b4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4_15 mid b4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

xc3_0 mid b3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3_1 mid b3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3_2 mid b3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3_3 mid b3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3_4 mid b3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3_5 mid b3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3_6 mid b3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3_7 mid b3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

xc2_0 mid b2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2_1 mid b2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2_2 mid b2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2_3 mid b2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

xc1_0 mid b1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc1_1 mid b1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

xc0_0 mid b0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* bridge, one unit and no dummy, met3 plate on top so its bottom-plate parasitic stays off mid
xbridge mid top sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* mid reset gate
xmid_n mid track mid_rst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, its junction is part of the bridge-node parasitic
xmid_p mid track_b mid_rst vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, its junction is part of the bridge-node parasitic

* bottom-plate drivers, inverting, from vref
* The lvt PMOS keeps 0.6 V of overdrive from the 1.2 V vref at ss and -40 C, and a gate at dvdd turns it off.
xdp9 b9 d9 vref vref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 units settle within a quarter cycle at ss and -40 C
xdn9 b9 d9 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp8 b8 d8 vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units, half the MSB driver
xdn8 b8 d8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp7 b7 d7 vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one to four units, minimum that settles, least leakage
xdn7 b7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp6 b6 d6 vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one to four units, minimum that settles, least leakage
xdn6 b6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp5 b5 d5 vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one to four units, minimum that settles, least leakage
xdn5 b5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp4 b4 d4 vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 units behind the bridge, same settling
xdn4 b4 d4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp3 b3 d3 vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one to four units, minimum that settles, least leakage
xdn3 b3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp2 b2 d2 vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one to four units, minimum that settles, least leakage
xdn2 b2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp1 b1 d1 vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one to four units, minimum that settles, least leakage
xdn1 b1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp0 b0 d0 vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one to four units, minimum that settles, least leakage
xdn0 b0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends cdac
