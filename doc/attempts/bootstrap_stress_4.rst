Bootstrap overstress, attempt 4
===============================

Run on 2026-12-22 with the bootstrap bench deck that ``signoff sim`` writes, run by ngspice at the four CI corners and the four crossings (schematic, a development copy of the cell).

Cause
-----

At ff_1v98_125C the main switch's gate-to-vout voltage reached 1.9936 V, and 1.9967 V at ff_1v98_125C_rchigh. With 0 V in, the pre-charge through xcascode leaves the gate at 1.913 V in track, 0.97 of avdd, against 1.694 V above vin at 1.2 V in. At the end of track pgate rises from vin to avdd in 0.3 ns, and the channel of xpgatehold (0.42 x 2 um, on in track) couples that edge into the gate, which rises a further 80 mV before the discharge takes it down.

Change
------

xpgatehold went from 2 um to 1 um long, which halves its gate area and leaves it five times weaker than xpgateup. xtopgate went from 1 um to 0.42 um wide, for less overlap on the gate. Lowering the boost at low inputs was tried as well. A regular-Vt xcascode pre-charges the gate one threshold lower and brought the track level at 0 V in from 1.913 V to 1.882 V at ff_1v98_125C, with Ron unchanged. Tried together with the shorter xpgatehold, it raised the drain-source voltage of xcascode at the end of track to 1.6416 V at ss_1v62_m40C, 21.6 mV over the supply, so it was dropped. A smaller boost capacitor was not tried, because Ron at 1.2 V in is already 240 ohm at ss_1v62_125C against its 300 ohm row.

Result
------

The main switch's largest gate-to-channel voltage fell to 1.9342 V at ff_1v98_125C and 1.9381 V at ff_1v98_125C_rchigh, 46 and 42 mV inside the supply. Every other bootstrap row stayed met. The change was kept, but the stress rows still fail, now on trackd and ready.

==================== ============ ==================
Corner               Margin, mV   Worst node
==================== ============ ==================
tt_1v80_27C          -13.46       trackd
ss_1v62_m40C         -12.17       ready
ss_1v62_125C         -12.04       bottom
ff_1v98_125C         -12.94       ready
ss_1v62_m40C_rclow   -16.71       trackd
ff_1v62_125C         -11.71       trackd
ff_1v98_m40C         -15.26       trackd
ff_1v98_125C_rchigh  -10.57       trackd
==================== ============ ==================

Before this attempt the margins were -15.39, -14.35, -11.30, -13.61, -18.34, -12.99, -17.29 and -16.66 mV in the same order.
