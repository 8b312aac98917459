Bootstrap overstress, attempt 5
===============================

Run on 2026-12-22 with the bootstrap bench deck that ``signoff sim`` writes, run by ngspice at the four CI corners and the four crossings (schematic, a development copy of the cell with attempt 4).

Cause
-----

At tt_1v80_27C trackd peaks 13 to 15 mV over avdd at 1.2 V in, about 6 ns after it reaches its rail, while bottom, kick and pgate rise by 1.2 V in 0.5 ns. trackd is the gate of xpgatekick, whose channel sits on bottom and kick, and of xpgateup and xvinten. The ready node, which gated the other device of the same kick path, rose 11 to 13 mV over avdd at the end of track at 0 V in, when pgate swings to avdd under xkickready.

The waveforms show that the series kick path on trackd and ready never led. xpgatehold, turned on by the pre-charged gate, pulls pgate through half the supply 2.6 to 7.7 ns before ready gets there, at every corner and input.

Change
------

xpgatekick, xkickready, xkickhold and the ready inverter with its capacitor were taken out, so trackd drives only xpgateup and xvinten and nothing rides on the rising bottom. Turn-on time moved by less than 0.1 ns at every corner, which confirms that xpgatehold made the kick before.

The other candidate, a stronger trackd inverter (1.5 um pfet, 0.84 um nfet) with 55 fF and a 1.5 um pfet on ready, was run at the four CI corners first. It left 11.2 to 13.1 mV over the supply there. The same with 0.15 um pfets drew 0.41 uA in hold at ff_1v98_125C against the 0.15 uA row.

Result
------

trackd no longer rises at the start of track, and the ready node is gone. Every other bootstrap row stayed met, and the change was kept. The worst nodes are now bottom, pushed below vss when top drops as the gate joins it at 0 V in, and trackd, lifted at the end of track at 1.2 V in by the gate-drain capacitance of its own inverter.

==================== ============ ==================
Corner               Margin, mV   Worst node
==================== ============ ==================
tt_1v80_27C          -13.47       bottom
ss_1v62_m40C         -12.58       bottom
ss_1v62_125C         -12.62       bottom
ff_1v98_125C         -8.86        trackd
ss_1v62_m40C_rclow   -17.00       trackd
ff_1v62_125C         -7.57        trackd
ff_1v98_m40C         -11.93       bottom
ff_1v98_125C_rchigh  -6.93        bottom
==================== ============ ==================
