Bootstrap overstress, attempt 2
===============================

Run on 2026-12-22 with ``signoff sim`` on the bootstrap bench at the four CI corners and the four crossings (schematic, the switch in the project).

The kicks traced in the waveforms were mended: a shorter wait device so that mid's fall no longer couples into notready, keepers on the bottomlow and kick nodes, which floated, a kick that waits for ready, 34 fF on mid, and small MIMs on the logic nodes. The largest voltage across two terminals falls to 11.3 to 18.3 mV above the supply (1.9938 V at ff_1v98_125C, 1.9973 V at ff_1v98_m40C). What remains is the Miller overshoot of the switch's own inverters past their rails: a minimum inverter with 5 fF on its output, driven by the same filtered edge, overshoots avdd by 4.7, 11.7, 5.6 and 3.6 mV at tt_1v80_27C, ss_1v62_m40C, ss_1v62_125C and ff_1v98_125C.
