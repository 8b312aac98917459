# mossplit

mossplit is a 10-bit, 500 kS/s fully differential SAR ADC hard macro for an industrial sensor-interface chip on SKY130 (sky130A, sky130_fd_pr devices, sky130_fd_sc_hd logic). It runs from 1.62 to 1.98 V over -40 to 125 C, takes a 1.2 V reference and an 8 MHz clock from the board, and converts 2.4 Vpp differential into offset-binary codes. Between bursts the macro powers down to leakage and wakes to a valid code on a fixed schedule.

The converter samples on the top plates of two split-capacitor DACs, each two 5-bit binary halves of 12 x 12 um MIM units joined by one unit bridge capacitor with no dummy. Bootstrapped switches sample the input, weak pre-track switches hold the top plates at the input while the DAC returns to mid-code in five steps, a resistively loaded preamplifier drives a StrongARM latch, and a beta-multiplier bias feeds the preamplifier. One SystemVerilog controller runs the 16-cycle frame, power-down and wake-up. The DAC array is drawn by a gdstk script in common-centroid order inside a ring of dummy units, and every converter bench simulates its extracted netlist.

```
 vinp ─[bootstrap]─ top_p ────────────────┐               clk_cmp
       cdac P: 16 8 4 2 1 ═Cb═ 16 8 4 2 1 ├─ preamp ── strongarm ── cmp ──────────┐
                          mid_p ─TG─ vss  │     ▲                                 │
 vinn ─[bootstrap]─ top_n ────────────────┘     │ ibias                           │
       cdac N (same cell), mid_n ─TG─ vref     bias (beta multiplier, start-up, pd)│
 dp[9:0], dn[9:0], track, clk_cmp, pd_a ◄──────── sar_ctrl ◄── clk, rst_n, pd ◄───┘
                                                    └──► code[9:0], valid
```

![DAC array layout](doc/cdac_layout.png)

## Results

Figures from CI's sign-off run on a clean clone (`.ci/run`, which runs `signoff run signoff/adc.toml` and `signoff run signoff/cdac.toml`, 2026-12-23, commit bf77a61). signoff/adc.toml ends SIGNOFF OPEN with the rows of signoff/pending, and signoff/cdac.toml ends SIGNOFF PASS. Every block is simulated from its schematic except the DAC array, which every converter bench, the noise bench, the array benches and the bootstrap bench's load take from its extracted layout. Rows marked (own) are the project's own, from the design review; the others are the specification's. Rows with mismatch give the worst of their ten fixed-seed samples.

| Row | Figure | Limit | Netlist | tt_1v80_27C | ss_1v62_m40C | ss_1v62_125C | ff_1v98_125C |
|---|---|---|---|---|---|---|---|
| dc_linearity_tt, dc_linearity | dc.inl_lsb, a code distance (a whole number): the largest distance of the code of an input 3/8 LSB either side of a code centre from that code, over 15 codes | at most 1 LSB | blocks, extracted array | 1 | 0 | 0 | 1 |
|  | dc.offset_lsb | reported | blocks, extracted array | 0.060 | 0.060 | 0.000 | 0.060 |
|  | dc.gain_error_lsb | reported | blocks, extracted array | -5.91 | -4.67 | -5.91 | -8.94 |
| top_low, top_high (own) | dc.top_min_v, dc.top_max_v over every decision | -0.1 to 1.72 V | blocks, extracted array | -0.081, 1.312 | -0.088, 1.348 | -0.055, 1.354 | -0.059, 1.305 |
| mid_low, mid_high (own) | dc.mid_min_v, dc.mid_max_v over every decision | -0.1 to 1.3 V | blocks, extracted array | -0.023, 1.230 | -0.021, 1.224 | -0.022, 1.226 | -0.024, 1.233 |
| plate_low, plate_high (own) | dc.plate_min_v, dc.plate_max_v over every decision | -0.4 to 1.6 V | blocks, extracted array | -0.263, 1.437 | -0.240, 1.410 | -0.216, 1.514 | -0.276, 1.445 |
| preset_plate_low, preset_plate_high (own) | dc.preset_min_v, dc.preset_max_v, plates over the return to mid-code and the track | -0.1 to 1.3 V | blocks, extracted array | -0.077, 1.260 | -0.065, 1.267 | -0.075, 1.268 | -0.085, 1.271 |
| preset_top_low, preset_top_high (own) | dc.preset_top_min_v, dc.preset_top_max_v, same span | -0.1 to 1.72 V | blocks, extracted array | -0.059, 1.261 | -0.051, 1.250 | -0.055, 1.272 | -0.069, 1.271 |
| preset_mid_low, preset_mid_high (own) | dc.preset_mid_min_v, dc.preset_mid_max_v, same span | -0.1 to 1.3 V | blocks, extracted array | -0.016, 1.212 | -0.017, 1.212 | -0.016, 1.213 | -0.016, 1.212 |
|  | dc.vref_error_lsb just before every strobe | reported | blocks, extracted array | 0.023 | 0.026 | 0.026 | 0.020 |
| wakeup | wake.first_valid_us | at most 5 us | blocks, extracted array | 2.064 | 2.064 | 2.064 | 2.064 |
| sleep_plate_low, sleep_plate_high (own) | wake.sleep_plate_min_v, wake.sleep_plate_max_v, from pd in a frame to the first valid code after release | -0.1 to 1.3 V | blocks, extracted array | -0.049, 1.247 | -0.039, 1.256 | -0.042, 1.257 | -0.059, 1.257 |
| sleep_top_low, sleep_top_high (own) | wake.sleep_top_min_v, wake.sleep_top_max_v, same span | -0.1 to 1.72 V | blocks, extracted array | 0.286, 0.896 | 0.294, 0.892 | 0.289, 0.907 | 0.280, 0.900 |
| sleep_mid_low, sleep_mid_high (own) | wake.sleep_mid_min_v, wake.sleep_mid_max_v, same span | -0.1 to 1.3 V | blocks, extracted array | -0.009, 1.210 | -0.009, 1.208 | -0.009, 1.211 | -0.010, 1.212 |
| pd_pulse_wakeup (own) | pd_pulse.first_valid_us, pd high for about one clock cycle, pd_a pulses of 3.5 and 5.5 ns | at most 5 us | blocks, extracted array | 1.998 | 1.998 | 1.998 | 1.998 |
| pd_current | pd.analog_ua | at most 2 uA | blocks, extracted array |  |  |  | 0.0070 |
|  | pd.logic_ua (controller and interface cells, on transistors) | reported | kit cells |  |  |  | 0.24 |
| power | power.total_uw, two frames after a warm-up frame | at most 180 uW | blocks, extracted array, kit cells | 60.8 |  |  |  |
| noise | noise.input_lsb (estimate: .noise of preamp and latch, plus kT/C of the extracted array) | at most 0.3 LSB | schematic comparator, extracted array | 0.098 | 0.083 | 0.111 | 0.123 |
| model_agreement | dc.model_error_lsb: largest code difference between the model and the transistors on the dc bench's 46 inputs | at most 1 LSB | model and transistors | 1 | 0 | 1 | 1 |
| model_sndr | model.sndr_db at -1 dBFS, 248.9 kHz, 4096 points, 10 samples | at least 57 dB | model (block runs, extracted array) | 60.32 | 60.50 | 60.28 | 60.09 |
| model_nominal_sndr (own) | model.sndr_db, the run without mismatch | at least 57 dB | model (block runs, extracted array) | 60.51 | 60.64 | 60.33 | 60.16 |
| model_inl | model.inl_lsb, endpoint, untrimmed, 10 samples | at most 1 LSB | model (block runs, extracted array) | 0.323 | 0.237 | 0.305 | 0.313 |
| model_sfdr (stretch) | model.sfdr_db | at least 72 dB | model (block runs, extracted array) | 80.2 | 80.7 | 79.6 | 76.5 |
|  | model.lost_codes, codes that no input inside +-1.2 V reaches, 10 samples | reported | model (block runs, extracted array) | 0 | 1 | 0 | 0 |
| logic_bench | logic.failures (11013 checks around the model) | 0 | RTL in Icarus | 0 |  |  |  |
| logic_reset | reset.unknown_outputs (9079 samples) | 0 | RTL in Icarus | 0 |  |  |  |
| logic_setup_slack | flow.setup_slack_ns, ss_n40C_1v60 and ff_n40C_1v95 Liberty, 5 % derate | at least 0 | routed controller | 0.636 |  |  |  |
| logic_hold_slack | flow.hold_slack_ns, same corners and derate | at least 0 | routed controller | 0.191 |  |  |  |
| logic_route_violations | flow.route_violations | 0 | routed controller | 0 |  |  |  |
|  | flow.leakage_ff_100c_1v95_ua, labelled with the Liberty's corner, since the kit has none above 100 C | reported | routed controller | 1.66 |  |  |  |
| bridge_parasitic | bridge.parasitic_units | at most 0.4 | extracted array | 0.100 | 0.088 | 0.087 | 0.114 |
| bias_startup | startup.settle_us | at most 1 us | schematic | 0.166 | 0.222 | 0.209 | 0.134 |
| bias_startup_mismatch (own) | startup.settle_us, 10 samples | at most 1 us | schematic |  | 0.238 |  |  |
| bias_pd_current (own) | bias.pd_ua | at most 0.1 uA | schematic |  |  |  | 0.0033 |
| bias_pd_pulse (own) | bias_pulse.settle_us, slowest of 25 pd pulses of 1 to 512 ns | at most 1 us | schematic | 0.287 | 0.416 | 0.509 | 0.223 |
| bias_pd_pulse_cold (own) | bias_pulse.settle_us at 1.62 V, -40 and 0 C, the slower | at most 1 us | schematic | 0.357 | 0.423 |  | 0.269 |
| bias_node_high, bias_node_low (own) | bias_pulse.over_mv, bias_pulse.under_mv: bias nodes past avdd and vss | at most 100 mV each | schematic | 28.4, 46.7 | 22.5, 41.2 | 26.9, 34.8 | 33.5, 51.8 |
| preamp_gain (own) | preamp.gain | 4 to 6 | schematic | 4.97 | 4.51 | 5.32 | 4.74 |
| preamp_bandwidth (own) | preamp.f3db_mhz | at least 20 MHz | schematic | 33.8 | 30.8 | 29.2 | 41.4 |
| preamp_input_charge (own) | preamp.qin_ff | at most 25 fF | schematic | 16.5 | 7.4 | 21.9 | 23.4 |
| preamp_tail_margin (own) | preamp.tail_margin_mv | at least 50 mV | schematic |  | 236 |  |  |
| strongarm_errors (own) | strongarm.errors | 0 | schematic | 0 | 0 | 0 | 0 |
| strongarm_delay (own) | strongarm.delay_ns | at most 30 ns | schematic | 1.85 | 4.19 | 2.94 | 1.09 |
| comparator_offset (own) | offset.offset_abs_mv, 10 samples | at most 5 mV | schematic |  | **8.88, unmet** |  |  |
| cdac_inl, cdac_dnl (own) | weights.inl_lsb, weights.dnl_lsb, 10 samples | at most 0.3, 0.45 LSB | extracted array | 0.086, 0.119 |  |  |  |
| bootstrap_stress (own) | bootstrap.stress_v | at most 1.98 V | schematic switch, extracted array | 1.809 | 1.628 | 1.626 | **1.986, unmet** |
| bootstrap_stress_margin (own) | bootstrap.stress_margin_mv | at least 0 | schematic switch, extracted array | **-8.54, unmet** | **-8.39, unmet** | **-6.39, unmet** | **-6.35, unmet** |
| bootstrap_open_bow (own) | bootstrap.open_bow_ns | at most 0.7 ns | schematic switch, extracted array | 0.32 | 0.46 | 0.43 | 0.21 |
| bootstrap_ron (own) | bootstrap.ron_max_ohm | at most 300 ohm | schematic switch, extracted array | 146 | 148 | 239 | 158 |
| bootstrap_settle (own) | bootstrap.settle_ns | at most 100 ns | schematic switch, extracted array | 37.8 | 44.3 | 60.2 | 34.0 |
| bootstrap_vout_junction (own) | bootstrap.cj_vout_ff | at most 5 fF | schematic switch, extracted array | 4.04 | 4.26 | 4.51 | 3.86 |
| bootstrap_turnon (own) | bootstrap.turnon_ns | at most 50 ns | schematic switch, extracted array | 11.1 | 18.4 | 16.6 | 8.0 |
| bootstrap_pedestal (own) | bootstrap.pedestal_max_mv | at most 2.34 mV | schematic switch, extracted array | 0.60 | 0.52 | 0.61 | 0.82 |
| bootstrap_droop (own) | bootstrap.droop_mv | at most 0.23 mV | schematic switch, extracted array | 0.000 | 0.000 | 0.018 | 0.141 |
| bootstrap_first_sample (own) | bootstrap.first_sample_error_mv | at most 0.23 mV | schematic switch, extracted array | 0.006 | 0.006 | 0.002 | 0.004 |
| bootstrap_recharge (own) | bootstrap.recharge_ns | at most 125 ns | schematic switch, extracted array | 12.6 | 20.5 | 18.8 | 8.6 |
| bootstrap_open_bow_conductance (own) | bootstrap_open.open_bow_ns, open at 100 uS of channel conductance | at most 0.7 ns | schematic | 0.31 | 0.47 | 0.43 | 0.21 |
| bootstrap_hold_current (own) | bootstrap.pd_ua | at most 0.15 uA | schematic switch, extracted array | 0.00003 | 0.00002 | 0.00018 | 0.00046 |

The datasheet (doc/datasheet.rst) has the transfer curve, the end codes at each corner, the model's linearity, spectrum and SNDR plots, the wake-up waveform and the sine on transistors beside the model. `signoff/pending` lists every row that is not met or not built, with its reason. Three own rows are out of reach in this design, with their attempts recorded in doc/attempts/: the comparator's offset (three attempts), which needs offset storage or an over-range of the array, and the bootstrap's two overstress rows (six attempts), 4.4 to 9.7 mV above the supply on logic nodes of the switch held through one transistor while a gate edge beside them couples charge past the rail. The clocked return to mid-code after a reset is not built, and stands in the pending list too.

The drawn array (signoff/cdac.toml) ends SIGNOFF PASS: zero DRC errors in KLayout's and Magic's decks, an LVS match of 93 devices, and the bridge row at every corner. The array with its ring and drivers is 168 x 184 um (cdac.area_um2 = 30936).

The crossings outside CI's corners are recorded in doc/crossings.rst.

## Set-up

The project needs `signoff`, the sign-off command installed on the design machines, besides ngspice, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, Magic, KLayout and the sky130A kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine these two commands do all the set-up. The first builds the controller and the DAC array and runs the whole converter on transistors at the typical corner, printing its codes. The second builds the model and runs the tests.

```
make converter
make test
```

`make signoff` runs the whole sign-off of the converter, `make crossings` the crossings, `make sine` a coherent sine on the whole converter beside the model, `make flow` the controller's flow by hand, `make layout-picture` the array's picture, and `.ci/run` is what CI runs (13.9 minutes on an idle 8-core machine, doc/ci_time.rst).

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the core that joins them (adc_core.spice) |
| layout/ | The gdstk script of the DAC array and its picture |
| rtl/ | The controller, sar_ctrl.sv, and its synthesis script |
| model/ | The real-number model of the converter and its sine and DC testbenches |
| flow/ | The controller's OpenROAD flow: configuration, constraints and the script that runs it |
| benches/ | ngspice decks of the blocks, and the converter and array benches in Python |
| mossplit/ | Measurement code used by the benches |
| sizing/ | The gm/ID, driver settling, latch regeneration and array mismatch tables |
| scripts/ | The kit-cell netlist writer and the results table writer |
| signoff/ | The sign-off configurations, the copies of the locked limits, and the pending list |
| crossings/ | The configuration of the crossings, kept outside signoff/ |
| extended/ | The configuration of the long runs that CI leaves out, such as the sine on transistors |
| tests/ | Unit tests, and the planted faults in tests/faults/ |
| doc/ | Datasheet, design review, design notes, crossings, attempt records and CI times |
