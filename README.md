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

Figures from the sign-off run of CI (`signoff run signoff/adc.toml` in a clean clone, 2026-12-21), all on the schematic, since no block is drawn yet.

| Row | Figure | Limit | tt_1v80_27C | ss_1v62_m40C | ss_1v62_125C | ff_1v98_125C |
|---|---|---|---|---|---|---|
| dc_linearity_tt, dc_linearity | dc.inl_lsb (two inputs 3/8 LSB either side of 15 code centres) | at most 1 LSB | 1 | 1 | 1 | 1 |
| | dc.offset_lsb | reported | 0.062 | 0.065 | 0.124 | 0.134 |
| | dc.gain_error_lsb | reported | -15.8 | -10.2 | -16.9 | -26.3 |
| wakeup | wake.first_valid_us | at most 5 us | 2.064 | 2.064 | 2.064 | 2.064 |
| pd_current | pd.analog_ua | at most 2 uA | | | | 0.0035 |
| | pd.logic_ua (controller and interface cells, on transistors) | reported | | | | 0.20 |
| power | power.total_uw | at most 180 uW | 42.9 | | | |
| noise | noise.input_lsb (estimate: .noise of preamp and latch, plus kT/C of the schematic array) | at most 0.3 LSB | 0.103 | 0.087 | 0.119 | 0.178 |
| bridge_parasitic | bridge.parasitic_units (schematic, 8 fF wire estimate; the row wants the extracted array) | at most 0.4 | 0.113 | 0.098 | 0.095 | 0.130 |
| bias_startup | startup.settle_us | at most 1 us | 0.282 | 0.343 | 0.341 | 0.255 |
| preamp_input_charge (own) | preamp.qin_ff | at most 25 fF | 21.3 | 16.0 | 22.6 | 23.6 |
| preamp_tail_margin (own) | preamp.tail_margin_mv | at least 50 mV | | 193 | | |

The model rows (model_sndr, model_inl, model_sfdr, model_agreement) and the logic rows (logic_bench, logic_reset and the flow's slack and violations) have no bench yet.

Every figure above comes from the schematic (no block is drawn yet) and names the run that made it. Rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`.

## Set-up

The project needs `signoff`, the sign-off command installed on the design machines, besides ngspice, Icarus Verilog, Yosys and the sky130A kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine these two commands do all the set-up. The first builds the controller and runs the whole converter on transistors at the typical corner, printing its codes. The second runs the tests.

```
make converter
make test
```

`make signoff` runs the whole sign-off (about six CPU-hours of transistor runs, 35 minutes on 8 cores), and `.ci/run` is what CI runs.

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
