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
* Slows pdb to edges of a few ns. The buffer's fast pd edges otherwise coupled through the
* inverter and took pdb 0.25 V below vss and 0.14 V above avdd.
xc_pdb pdb vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* Power-down clamps on both gate lines
* long, so that vbn falls over several ns and the units do not couple deg below vss
xn_pd vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_pd vbp pdb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Holds vbn near vss while the kick drags vbp down through the units' overlap, at a release,
* when nothing else holds vbn. Without it vbn went 0.09 V below vss.
xc_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Start-up
* A ratioed inverter on vbn. While the loop is off, the weak pull-up lifts the kick node and the
* kick device drags vbp down, so the loop starts from whatever state a pd pulse or a supply ramp
* left. Once the loop runs, the sense device holds the kick node near vss and the kick device is off.
* 0.30 to 0.83 uA at the four corners, the rise of the bias bench's awake current
xp_pull kick vss avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sinks several times the pull-up's current at the running vbn, also at -40 C and 1.98 V
xn_sense kick vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* holds the kick node within a few mV of its rails against the edges of vbn
xc_kick kick avdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* drags vbp low until the loop carries current, within 0.25 us of a release at every corner
xn_kick vbp kick kick_src vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Opens the kick path during power-down, when the kick node sits at avdd. Minimum width, so that
* little of the fall of pdb reaches kick_src.
xn_kick_en kick_src pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Without it the enable's overlap coupled the fall of pdb 0.3 V below vss on this floating node.
xc_kick_src kick_src vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
