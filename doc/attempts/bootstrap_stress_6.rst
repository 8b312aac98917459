Bootstrap overstress, attempt 6
===============================

The remedies were tried on 2026-12-22 with the bootstrap bench deck that ``signoff sim`` writes, run by ngspice on a development copy of the cell with attempts 4 and 5. The final figures come from ``signoff sim`` on the bootstrap and bootstrap_open benches at the four CI corners and the four crossings on the same day (schematic, the switch in the project).

Trace
-----

After attempt 5 the worst device was xtrackdn at ss_1v62_m40C_rclow, with trackd 17.0 mV over avdd at the end of track at 1.2 V in. The excursion starts as trackb leaves vss and peaks 2.7 ns after the falling track edge, with trackb near 1 V. In that window both devices of the trackd inverter are nearly off at this slow, cold corner, and the rising trackb lifts trackd through their gate-drain capacitance. mid rises 9 mV the same way through xmidup and xdischarge. The second mechanism was bottom, pushed 12 to 13.5 mV below vss at the start of track at 0 V in, when top drops by 0.1 V in 0.5 ns as the gate joins it.

Remedies
--------

===================================================== ========================================= ==========
Change                                                Effect                                    Kept
===================================================== ========================================= ==========
LVT pfet and nfet in the trackd inverter              trackd off the list, but 0.74 uA in hold  no
                                                      at ff_1v98_125C against 0.15 uA
LVT nfet alone                                        trackd 15.0 mV at ss_1v62_m40C_rclow      no
LVT nfet 1 um wide and 76 fF on trackd                trackd off the list, worst 11.6 mV there  yes
55 fF on trackb instead                               trackd still worst, 11.7 mV               no
xtopgate 1 um long                                    bottom 13.5 to 4.7 mV at tt_1v80_27C      yes
55 fF on mid                                          10.9 to 5.5 mV at ss_1v62_125C            yes
xmidup 1.2 um wide                                    14.0 mV at ss_1v62_125C, gatelow 24 mV    no
                                                      at ss_1v62_m40C_rclow
20 fF on gatelow                                      bow 0.796 ns at ss_1v62_125C              no
xpgateup 0.35 um long                                 main gate 2.9 to 56 mV inside the supply  yes
                                                      at ff_1v98_125C_rchigh, pgate 8.5 mV
                                                      below vss at tt_1v80_27C
===================================================== ========================================= ==========

The long xtopgate cannot share the 0.3 ns rise of pgate with top at the end of track, and it lifted the main switch's gate to 1.9772 V at ff_1v98_125C_rchigh. The longer xpgateup slows that rise and restores the margin, at the cost of its larger gate coupling the fall of trackd into pgate at 0 V in. Halving xpgatewait did not change that undershoot.

Result
------

The rows are still missed, at 4.4 to 9.7 mV over the supply. Every other bootstrap row stays met at all eight corners.

==================== ========== ============ ===================================================
Corner               stress, V  Margin, mV   Worst node and event
==================== ========== ============ ===================================================
tt_1v80_27C          1.80854    -8.54        pgate below vss as trackd falls, 0 V in
ss_1v62_m40C         1.62839    -8.39        gatelow over avdd as mid rises, start of track
ss_1v62_125C         1.62639    -6.39        pgate below vss as trackd falls, 0 V in
ff_1v98_125C         1.98635    -6.35        dischargetail below vss as trackb falls
ss_1v62_m40C_rclow   1.62973    -9.73        gatelow over avdd as mid rises, start of track
ff_1v62_125C         1.62506    -5.06        dischargetail below vss as trackb falls
ff_1v98_m40C         1.98780    -7.80        pgate below vss as trackd falls, 0 V in
ff_1v98_125C_rchigh  1.98444    -4.44        notready over avdd at the start of track
==================== ========== ============ ===================================================

Each remaining excursion is a logic node of the switch held at a rail through a transistor while a gate edge next to it couples charge outward. It is either the node's own inverter, whose input crosses the window where both devices are nearly off, or a device whose gate moves under the node. The excursion is the coupled current times the holding resistance, or the coupled charge over the node's capacitance, and no finite size makes it zero. Each remedy above trades a few millivolts against edge timing, the opening bow or hold leakage, and moves the worst case to the next node. A margin of 0 mV is therefore out of reach for any CMOS logic inside the switch.
