* preamp
.subckt preamp avdd vss pd inp inn outp outn ibias

* power-down inverter
* minimum devices, leakage only
xpdp pdb pd avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror gate pull-up
xoff ibias pdb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail mirror
* The bias sets 3.3 to 7.7 uA over the corners. 40/1 keeps 0.24 V above saturation at
* ss_1v62_m40C with a 0.65 V input common mode.
xdiode ibias ibias avdd avdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=44.64 ps=66.96
xtail tail ibias avdd avdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=44.64 ps=66.96

* input pair
* 8.5/0.75 at gm/ID near 14 holds the input charge to 23.4 fF at ff_1v98_125C, the largest.
* The sources go straight to the tail. The bias current follows the poly loads, so the gain
* needs no degeneration to stay within 4.4 to 5.4 over the corners and crossings.
xinp outn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8.5 l=0.75 ad=2.465 as=2.465 pd=17.58 ps=17.58
xinn outp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8.5 l=0.75 ad=2.465 as=2.465 pd=17.58 ps=17.58

* loads
* About 165 kohm a side at tt. The common mode is half the tail current across it, 0.29 V at
* -40 C to 0.60 V at 125 C, since the bias current is close to PTAT over the same poly.
xrp1 outp rp1 vss sky130_fd_pr__res_high_po w=0.35 l=40.6
xrp2 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=40.6
xrp3 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l=40.6
xrp4 rp3 vss vss sky130_fd_pr__res_high_po w=0.35 l=40.6
xrn1 outn rn1 vss sky130_fd_pr__res_high_po w=0.35 l=40.6
xrn2 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.35 l=40.6
xrn3 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.35 l=40.6
xrn4 rn3 vss vss sky130_fd_pr__res_high_po w=0.35 l=40.6

* band limit
* About 20 fF of gate a side with the latch input sets the pole at 29 to 42 MHz over the corners.
* The lvt device stays inverted with its gate at the output and its channel at avdd.
xbandp avdd outp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18
xbandn avdd outn avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18
.ends
