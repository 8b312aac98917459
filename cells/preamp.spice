* preamp
.subckt preamp avdd vss pd inp inn outp outn ibias

* power-down inverter
* minimum devices, leakage only
xpdp pdb pd avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror gate pull-up
* minimum width lifts the 0.35 pF of mirror gates to avdd within 50 ns of pd
xoff ibias pdb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail mirror
* 5 uA in 40 um puts the tail at gm/ID 14 to 21, saturation voltage 0.06 to 0.092 V over the corners.
* The length of 1 um holds the copy within 8 % while the tail sees 0.3 V and the diode 1.1 V.
xdiode ibias ibias avdd avdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=44.64 ps=66.96
xtail tail ibias avdd avdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=44.64 ps=66.96

* input pair
* gm/ID 12 to 17 at 2.5 uA, so that gm times the load is 5 to 7 before degeneration.
* The length of 0.75 um gives the best gain at ff_1v98_125C, where the pair has only 0.36 V
* across it, for 24 fF of input charge.
xinp outn inp sp tail sky130_fd_pr__pfet_01v8_lvt w=9 l=0.75 ad=2.61 as=2.61 pd=18.58 ps=18.58
xinn outp inn sn tail sky130_fd_pr__pfet_01v8_lvt w=9 l=0.75 ad=2.61 as=2.61 pd=18.58 ps=18.58

* source degeneration
* About 4.7 kohm, a fortieth of the load. Gain then leans on the ratio of two poly resistors and
* stays within 4.1 to 5.8 against resistor corners and temperature. Without it the span is 4.8 to 7.0.
xdegp sp tail vss sky130_fd_pr__res_high_po w=0.35 l=4
xdegn sn tail vss sky130_fd_pr__res_high_po w=0.35 l=4

* loads
* 2.5 uA across 200 kohm sets the output common mode near 0.5 V
xrp1 outp rp1 vss sky130_fd_pr__res_high_po w=0.35 l=49.7
xrp2 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=49.7
xrp3 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l=49.7
xrp4 rp3 vss vss sky130_fd_pr__res_high_po w=0.35 l=49.7
xrn1 outn rn1 vss sky130_fd_pr__res_high_po w=0.35 l=49.7
xrn2 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.35 l=49.7
xrn3 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.35 l=49.7
xrn4 rn3 vss vss sky130_fd_pr__res_high_po w=0.35 l=49.7

* band limit
* About 20 fF of gate a side sets the pole near 23 MHz at ss_1v62_125C. A wider band would only add
* noise, which is thermal and integrates up to the pole. Gate oxide is thicker at ss, where the
* loads are high, so the pole moves over the corners half as much as with a MIM capacitor, and the
* noise at ff_1v98_125C stays near 0.30 mV instead of 0.34 mV. The lvt device stays inverted with
* its gate at the 0.5 V output and its channel at avdd.
xbandp avdd outp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18
xbandn avdd outn avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18
.ends
