* beta-multiplier bias
.subckt bias avdd vss pd ibias

* Reference diode and its degenerated 4x partner
* Units of 16/1 run at gm/ID 17 to 27 over the corners, close to weak inversion, so that the
* current is near n UT ln 4 over the resistor. Its product with the preamp's res_high_po loads
* then holds over the resistor corners (preamp common mode 0.596 V at ff_1v98_125C, 0.598 V with
* res high).
xn_ref vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Four repeated units set K = 4
xn_deg1 vbp vbn deg vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn_deg2 vbp vbn deg vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn_deg3 vbp vbn deg vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn_deg4 vbp vbn deg vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 41.1 um of 0.69 um poly, set in simulation for a 5.0 uA preamp tail at tt
xr_deg deg vss vss sky130_fd_pr__res_high_po w=0.69 l=41.1

* PMOS mirror
xp_ref vbn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp_diode vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Tail copy, two reference units
* The copy moves 21 to 37 %/V with avdd (tt, ss_1v62_m40C and ff_1v98_125C at 1.62 and 1.98 V),
* because these units have an Early voltage near 6 V and their drain follows avdd while the
* reference diode's does not. The preamp's gain budget carries it.
xn_out1 ibias vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn_out2 ibias vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Power-down inverter
xp_inv pdb pd avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_inv pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Power-down clamps on both gate lines
xn_pd vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_pd vbp pdb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Start-up
* The kick node is precharged to avdd during power-down and coupled up by the capacitor during a supply ramp.
* Once the loop runs, the sense copy holds it at vss, so the kick device sits at zero gate voltage and draws only leakage.
xp_pre kick pdb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_kick kick avdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* quarter unit
xn_sense kick vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* drags vbp low until the loop carries current
xn_kick vbp kick kick_src vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Opens the kick path during power-down, when the kick node sits at avdd. Sized as the kick device.
xn_kick_en kick_src pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
