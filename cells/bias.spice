* beta-multiplier bias
.subckt bias avdd vss pd ibias

* Reference diode and its degenerated 4x partner
* Unit 8/4 runs 0.31 uA/um, gm/ID 13 to 19 over corners. Wider units spread no less and settle slower,
* and 4 um channels hold the tail copy's supply sensitivity to 14 to 22 %/V.
xn_ref vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Four repeated units set K = 4, which puts 58 mV across the resistor at tt
xn_deg1 vbp vbn deg vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_deg2 vbp vbn deg vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_deg3 vbp vbn deg vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_deg4 vbp vbn deg vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 47.8 um of 0.69 um poly, 23 kohm, set in simulation for a 5.0 uA tail copy at tt
xr_deg deg vss vss sky130_fd_pr__res_high_po w=0.69 l=47.8

* PMOS mirror
* 10/2 keeps VSG near 1.2 V at ss and -40 C, leaving 0.35 V for the degenerated branch at 1.62 V
xp_ref vbn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp_diode vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Tail copy, two reference units for 5 uA
xn_out1 ibias vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_out2 ibias vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Power-down inverter
* 0.5 um channels hold its leakage to tens of pA at ff and 125 C
xp_inv pdb pd avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_inv pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Power-down clamps on both gate lines
* Minimum width still empties the 1.2 pF on vbn within 30 ns
xn_pd vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_pd vbp pdb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Start-up
* The kick node is precharged to avdd during power-down and coupled up by the capacitor during a supply ramp.
* Once the loop runs, the sense copy holds it at vss, so the kick device sits at zero gate voltage and draws only leakage.
* Minimum size charges the kick capacitor to within 0.1 V of avdd in 20 ns
xp_pre kick pdb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 7 x 7 um, about 100 fF, ten times the kick node's own capacitance
xc_kick kick avdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* Quarter unit, discharges the kick node in tens of ns once current flows
xn_sense kick vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.5 drags vbp to within 0.2 V of vss in about 20 ns, a hard start at every corner
xn_kick vbp kick kick_src vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Opens the kick path during power-down, when the kick node sits at avdd. Sized as the kick device.
xn_kick_en kick_src pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
