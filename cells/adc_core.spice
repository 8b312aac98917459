* mossplit converter core
.subckt adc_core vinp vinn vref avdd dvdd vss pd_a track track_b preset preset_b mid_reset mid_reset_b clk_cmp
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp

* sampling switches, and the pre-track switches that close first
xboot_p avdd vss track_a vinp top_p bootstrap
xboot_n avdd vss track_a vinn top_n bootstrap
xpre_p avdd vss preset_a preset_b_a vinp top_p pretrack
xpre_n avdd vss preset_a preset_b_a vinn top_n pretrack

* capacitor arrays, mid_p reset to vss and mid_n to vref
xdac_p vref vss top_p mid_p vss mid_reset_a mid_reset_b_a
+ dp9_a dp8_a dp7_a dp6_a dp5_a dp4_a dp3_a dp2_a dp1_a dp0_a cdac
xdac_n vref vss top_n mid_n vref mid_reset_a mid_reset_b_a
+ dn9_a dn8_a dn7_a dn6_a dn5_a dn4_a dn3_a dn2_a dn1_a dn0_a cdac

* comparator and its bias
xbias avdd vss pd_a_a ibias bias
xpreamp avdd vss pd_a_a top_p top_n pre_p pre_n ibias preamp
xlatch avdd vss clk_cmp_a pre_p pre_n latch_p latch_n strongarm

* logic to analog, kit buffers on dvdd
* The three largest drivers of each side take their gates through a slew cell, which
* slows their edges while preset is high, so that the return to preset moves the array gently.
* The resistor of each is sized to its driver's gate.
xbuf_pd pd_a vss vss dvdd dvdd pd_a_a sky130_fd_sc_hd__buf_2
xbuf_track track vss vss dvdd dvdd track_a sky130_fd_sc_hd__buf_4
xbuf_track_b track_b vss vss dvdd dvdd track_b_a sky130_fd_sc_hd__buf_2
xbuf_preset preset vss vss dvdd dvdd preset_a sky130_fd_sc_hd__buf_2
xbuf_preset_b preset_b vss vss dvdd dvdd preset_b_a sky130_fd_sc_hd__buf_2
xbuf_mid_reset mid_reset vss vss dvdd dvdd mid_reset_a sky130_fd_sc_hd__buf_2
xbuf_mid_reset_b mid_reset_b vss vss dvdd dvdd mid_reset_b_a sky130_fd_sc_hd__buf_2
xbuf_clk clk_cmp vss vss dvdd dvdd clk_cmp_a sky130_fd_sc_hd__buf_2
xbuf_dp9 dp9 vss vss dvdd dvdd dp9_s sky130_fd_sc_hd__buf_2
xslew_dp9 vss dvdd preset_a preset_b_a dp9_s dp9_a slew length=700
xbuf_dp8 dp8 vss vss dvdd dvdd dp8_a sky130_fd_sc_hd__buf_2
xbuf_dp7 dp7 vss vss dvdd dvdd dp7_a sky130_fd_sc_hd__buf_2
xbuf_dp6 dp6 vss vss dvdd dvdd dp6_a sky130_fd_sc_hd__buf_2
xbuf_dp5 dp5 vss vss dvdd dvdd dp5_a sky130_fd_sc_hd__buf_2
xbuf_dp4 dp4 vss vss dvdd dvdd dp4_s sky130_fd_sc_hd__buf_2
xslew_dp4 vss dvdd preset_a preset_b_a dp4_s dp4_a slew length=400
xbuf_dp3 dp3 vss vss dvdd dvdd dp3_s sky130_fd_sc_hd__buf_2
xslew_dp3 vss dvdd preset_a preset_b_a dp3_s dp3_a slew length=600
xbuf_dp2 dp2 vss vss dvdd dvdd dp2_a sky130_fd_sc_hd__buf_2
xbuf_dp1 dp1 vss vss dvdd dvdd dp1_a sky130_fd_sc_hd__buf_2
xbuf_dp0 dp0 vss vss dvdd dvdd dp0_a sky130_fd_sc_hd__buf_2
xbuf_dn9 dn9 vss vss dvdd dvdd dn9_s sky130_fd_sc_hd__buf_2
xslew_dn9 vss dvdd preset_a preset_b_a dn9_s dn9_a slew length=700
xbuf_dn8 dn8 vss vss dvdd dvdd dn8_a sky130_fd_sc_hd__buf_2
xbuf_dn7 dn7 vss vss dvdd dvdd dn7_a sky130_fd_sc_hd__buf_2
xbuf_dn6 dn6 vss vss dvdd dvdd dn6_a sky130_fd_sc_hd__buf_2
xbuf_dn5 dn5 vss vss dvdd dvdd dn5_a sky130_fd_sc_hd__buf_2
xbuf_dn4 dn4 vss vss dvdd dvdd dn4_s sky130_fd_sc_hd__buf_2
xslew_dn4 vss dvdd preset_a preset_b_a dn4_s dn4_a slew length=400
xbuf_dn3 dn3 vss vss dvdd dvdd dn3_s sky130_fd_sc_hd__buf_2
xslew_dn3 vss dvdd preset_a preset_b_a dn3_s dn3_a slew length=600
xbuf_dn2 dn2 vss vss dvdd dvdd dn2_a sky130_fd_sc_hd__buf_2
xbuf_dn1 dn1 vss vss dvdd dvdd dn1_a sky130_fd_sc_hd__buf_2
xbuf_dn0 dn0 vss vss dvdd dvdd dn0_a sky130_fd_sc_hd__buf_2

* decision to logic
xbuf_cmp latch_p vss vss dvdd dvdd cmp sky130_fd_sc_hd__buf_1

* estimated wire loads between blocks; the drawn array carries its own
* top: about 100 um of met3 from the array's edge to the switch and the preamp
ctop_p top_p vss 8f
ctop_n top_n vss 8f
* preamp to latch, about 40 um of met1
cpre_p pre_p vss 4f
cpre_n pre_n vss 4f
* input pins to the switches, about 200 um of met3
cvin_p vinp vss 20f
cvin_n vinn vss 20f
* track runs to two switches, the others to two cells each across the core
ctrack track_a vss 20f
ctrack_b track_b_a vss 10f
cpreset preset_a vss 40f
cpreset_b preset_b_a vss 40f
cmid_reset mid_reset_a vss 15f
cmid_reset_b mid_reset_b_a vss 15f
* driver inputs, about 100 um from the logic each
cdp9 dp9_a vss 10f
cdp8 dp8_a vss 10f
cdp7 dp7_a vss 10f
cdp6 dp6_a vss 10f
cdp5 dp5_a vss 10f
cdp4 dp4_a vss 10f
cdp3 dp3_a vss 10f
cdp2 dp2_a vss 10f
cdp1 dp1_a vss 10f
cdp0 dp0_a vss 10f
cdn9 dn9_a vss 10f
cdn8 dn8_a vss 10f
cdn7 dn7_a vss 10f
cdn6 dn6_a vss 10f
cdn5 dn5_a vss 10f
cdn4 dn4_a vss 10f
cdn3 dn3_a vss 10f
cdn2 dn2_a vss 10f
cdn1 dn1_a vss 10f
cdn0 dn0_a vss 10f
* clock and bias lines
cclk clk_cmp_a vss 10f
cibias ibias vss 5f
.ends adc_core
