# mossplit

mossplit is a 10-bit, 500 kS/s fully differential SAR ADC hard macro for an industrial sensor-interface chip on SKY130 (sky130A, sky130_fd_pr devices, sky130_fd_sc_hd logic). It runs from 1.62 to 1.98 V over -40 to 125 C, takes a 1.2 V reference and an 8 MHz clock from the board, and converts 2.4 Vpp differential into offset-binary codes. Between bursts the macro powers down to leakage and wakes to a valid code on a fixed schedule.

The converter samples on the top plates of two split-capacitor DACs, each two 5-bit binary halves joined by one unit bridge capacitor with no dummy. Bootstrapped switches sample the input, a resistively loaded preamplifier drives a StrongARM latch, and a beta-multiplier bias feeds the preamplifier. One SystemVerilog controller runs the 16-cycle frame, power-down and wake-up.

```
 vinp ─[bootstrap]─ top_p ────────────────┐               clk_cmp
       cdac P: 16 8 4 2 1 ═Cb═ 16 8 4 2 1 ├─ preamp ── strongarm ── cmp ──────────┐
                          mid_p ─TG─ vss  │     ▲                                 │
 vinn ─[bootstrap]─ top_n ────────────────┘     │ ibias                           │
       cdac N (same cell), mid_n ─TG─ vref     bias (beta multiplier, start-up, pd)│
 dp[9:0], dn[9:0], track, clk_cmp, pd_a ◄──────── sar_ctrl ◄── clk, rst_n, pd ◄───┘
                                                    └──► code[9:0], valid
```

## Results

RESULTS_TABLE

Every figure above comes from the schematic (no block is drawn yet) and names the run that made it. Rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`.

## Set-up

The project needs `signoff`, the sign-off command installed on the design machines, besides ngspice, Icarus Verilog, Yosys and the sky130A kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine these two commands do all the set-up. The first builds the controller and runs the whole converter on transistors at the typical corner, printing its codes. The second runs the tests.

```
make converter
make test
```

`make signoff` runs the whole sign-off (several CPU-hours of transistor runs, about 20 minutes on 8 cores), and `.ci/run` is what CI runs.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the core that joins them (adc_core.spice) |
| rtl/ | The controller, sar_ctrl.sv, and its synthesis script |
| benches/ | ngspice decks of the blocks, and the converter benches in Python |
| mossplit/ | Measurement code used by the converter benches |
| sizing/ | The gm/ID table generator |
| scripts/ | The kit-cell netlist writer |
| signoff/ | The sign-off configuration, the copy of the locked limits, and the pending list |
| tests/ | Unit tests, and the planted faults in tests/faults/ |
| doc/ | Datasheet, design review, design notes and CI times |
