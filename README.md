# nought-echo

nought-echo is the receiver front end of a short-range LiDAR chip, delivered as hard IP on SKY130 at 1.8 V, with two gain ranges. The photocurrent of the on-chip APD (modelled as a current source with 470 fF) enters a shunt-feedback transimpedance amplifier of three CMOS inverters with two res_high_po feedback resistors. An active feedback path, a unity-gain inverter driven from the second stage that returns to the input through a diode-connected nfet, sinks large photocurrents at the input, so the output limits cleanly without a limiting amplifier. An inverter with resistive feedback drives the 200 fF next-stage load. At start-up a successive-approximation loop trims the amplifier's output DC level onto a shorted-input replica of the first inverter through a 5-bit current-steering DAC at the input and a StrongARM comparator. A transmission gate across the second segment of RF1 selects the gain range: closed, the specification's range; open, RF1 about 2.3 times as large for at least 72 dBΩ and 200 MHz. The DAC's step halves in the high range, and the logic keeps one trim code a range and searches both on a request. Header switches power every analog block down between laser shots, and the logic keeps the trim codes.

```
 iin ─┬─ x ──┬── vin ─[inv1 x4]─ v1 ─[inv2]─ v2 ─[inv3]─┬── vo ──[buffer]────── vout (200 fF)
      │      │                              │  └─RF3──┘ │   │
 APD ═╡      ├── fb ─ RF1a ─┬─ mid ─ RF1b ──┼───────────┤   └──▶ comparator ◀── vrep
470 fF│      │      └─ CF ──┘     └─[range switch]──────┘              │ cmp
      │      └── clamp ─[nfet]─ va ◀─[active inverter]─┘    ▲ high      ▼
 DAC ─┘ ◀── pos, neg, negfix, high ◀────────────────────── tia_cal (SAR) ──▶ trim[4:0], done
  ▲ vbn, vbp (filtered) ◀── tia_bias (beta multiplier)           ▲ clk, en, cal_req, gain
 tia_power: header pfets for core, buffer, bias and DAC, comparator, switched by en
```

## Results

Every row is simulated with tia_core extracted from its drawn layout (capacitance only) and the other blocks on the schematic. The table below was written by `tools/results.py` from the signoff report of one `.ci/run` in a clean clone of commit 0b2ef9c (build/signoff/tia/spec/values.csv of that run). Each cell is the figure nearest its limit at that corner, over the seeds where a row has them. Rows whose names end in `_high` are the high range (gain high, set by the row with `at = {gain = [1]}`); every other row is measured with gain low. The rows of the specification are those of signoff/tia.limits.toml; the others (the high range's rows, the rows with a steady input at each range's operating maximum, the rebound and recovery after the 1.5 mA pulse, range_settle_ns and range_glitch_mv, power_goal_mw, the bias lines' start at enable, model_zt_dbohm, the model's bandwidth, pulse-width and high-range rows and smoke_failures) are the project's own, in signoff/tia.toml. Rows whose names contain `_lit` carry a steady input of 20 µA (low range) or 10 µA (high range). Corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, resistors and capacitors high), ss_cold_rlow (ss, 1.62 V, -40 °C, resistors and capacitors low), ff_cold_rhigh (ff, 1.98 V, -40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, resistors and capacitors low).

| Row | Limit | Unit | tt | ss_cold | ss_cold_rlow | ff_cold_rhigh | ff_hot |
|---|---|---|---|---|---|---|---|
| zt_high_dbohm | ≥ 72 | dBOhm | 76.14 | 76.93 | 73.91 | 77.54 | 74.59 |
| bw_high_mhz | ≥ 200 | MHz | 344.7 | 320.8 | 314.1 | 335 | 227.2 |
| noise_high_na | ≤ 100 | nA | 41.77 | 38.46 | 43.39 | 34.22 | 48.52 |
| pulse_width_high_ns | 3.5 to 6.5 | ns | 5.925 | 6.187 | 6.231 | 5.548 | 5.767 |
| zt_lit_dbohm | ≥ 64 | dBOhm | 68.96 | 69.51 | 66.5 | 70.27 | 67.37 |
| bw_lit_mhz | ≥ 200 | MHz | 789 | 573.9 | 598.6 | 549.6 | 516.7 |
| zt_lit_high_dbohm | ≥ 72 | dBOhm | 75.9 | 76.28 | 73.25 | 77.5 | 74.45 |
| bw_lit_high_mhz | ≥ 200 | MHz | 368.8 | 271.3 | 258.3 | 344.4 | 245.4 |
| pulse_rebound_mv | ≤ 5 | mV | 0.0007942 | 0 | 2.4 | 0.4104 | 1.215 |
| pulse_rebound_high_mv | ≤ 10 | mV | 0.0004784 | 0.1226 | 0.5837 | 2.026 | 0.3207 |
| pulse_recovery_ns | reported | ns | 2.739 | 2.669 | 1.353 | 3.142 | 2.241 |
| pulse_recovery_high_ns | reported | ns | 3.558 | 3.507 | 2.635 | 3.6 | 3.826 |
| pm_off_high_deg | ≥ 45 | deg | 79.49 | 72.68 | 72.91 | 84.87 | 86.62 |
| pm_on_high_deg | ≥ 45 | deg | 78.52 | 72.68 | 71.66 | 50.76 | 74.02 |
| pm_active_high_deg | ≥ 45 | deg | 101.1 | 159.9 | 180 | 54.47 | 87.99 |
| dac_span_up_high_mv | ≥ 45 | mV | 96.17 | 71.15 | 69.82 | 85.97 | 119.3 |
| dac_span_down_high_mv | ≥ 45 | mV | 115.9 | 88.3 | 87.69 | 103 | 139.8 |
| cal_offset_high_mv | ≤ 15 | mV | 6.86 | 4.432 | 3.849 | 7.603 | 7.777 |
| raw_offset_high_mv | reported | mV | 10.42 | 8.06 | 8.552 | 17.63 | 19.51 |
| range_settle_ns | ≤ 200 | ns | 14.66 | 0 | 0 | 14.29 | 19.18 |
| power_high_mw | ≤ 20 | mW | 16.44 | – | – | – | – |
| power_goal_mw | ≤ 10 | mW | 16.41 | – | – | – | – |
| enable_start_vbn_mv | ≤ 10 | mV | 0.002914 | 0.002481 | 0.002466 | 0.001205 | 0.0144 |
| enable_start_vbp_mv | ≤ 10 | mV | 0.001582 | 0.0002597 | 0.0004566 | 0.0001667 | 0.003673 |
| model_zt_dbohm | ≥ 64 | dBOhm | 69.09 | 70.02 | 67.06 | 70.29 | 67.43 |
| model_agreement_high_db | ≤ 1 | dB | 0.006076 | 0.008879 | 0.01343 | 0.0006763 | 0.003719 |
| model_bw_error_pct | -10 to 10 | % | -1.825 | -1.487 | 0.318 | 3.876 | 2.476 |
| model_bw_error_high_pct | -10 to 10 | % | -1.296 | -2.064 | 1.001 | 4.351 | -2.569 |
| model_pulse_error_ns | -0.3 to 0.3 | ns | -0.01538 | 0.04848 | 0.08633 | -0.08041 | -0.04557 |
| model_pulse_error_high_ns | -0.3 to 0.3 | ns | -0.03434 | 0.09685 | 0.1307 | -0.09841 | -0.06597 |
| smoke_failures | ≤ 0 |  | 0 | – | – | – | – |
| range_glitch_mv | reported | mV | 20.16 | 9.098 | 7.906 | 24.62 | 16.64 |
| zt_dbohm | ≥ 64 | dBOhm | 69.08 | 70.02 | 67.06 | 70.29 | 67.43 |
| bw_mhz | ≥ 200 | MHz | 746.1 | 735.7 | 741 | 539.9 | 486.8 |
| noise_na | ≤ 141 | nA | 64.62 | 55.29 | 63.69 | 53.89 | 76.26 |
| pulse_width_ns | 3.5 to 6.5 | ns | 5.793 | 5.961 | 5.953 | 5.494 | 5.662 |
| pm_off_deg | ≥ 45 | deg | 76.96 | 66.14 | 62.06 | 90.96 | 86.57 |
| pm_on_deg | ≥ 45 | deg | 76.53 | 66.14 | 62.06 | 68.33 | 84.65 |
| pm_active_deg | ≥ 45 | deg | 122.5 | 180 | 180 | 69.46 | 108.1 |
| pm_buffer_deg | ≥ 45 | deg | 65.44 | 62.8 | 65.74 | 70.01 | 73.45 |
| startup_ns | ≤ 200 | ns | 134.1 | 177.6 | 149.6 | 117.5 | 112.3 |
| dac_span_up_mv | ≥ 45 | mV | 86.25 | 64.58 | 63.95 | 74.68 | 105.7 |
| dac_span_down_mv | ≥ 45 | mV | 102.3 | 80.22 | 80.45 | 89.41 | 122.2 |
| dac_step_mv | reported | mV | 6.081 | 4.671 | 4.658 | 5.293 | 7.353 |
| cal_offset_mv | ≤ 15 | mV | 6.405 | 6.55 | 6.701 | 5.721 | 7.89 |
| raw_offset_mv | reported | mV | 12.7 | 9.783 | 9.863 | 17.82 | 20.59 |
| cal_time_ns | ≤ 1500 | ns | 850.5 | 850.5 | 850.5 | 850.4 | 850.4 |
| settle_ns | ≤ 200 | ns | 132.6 | 172.3 | 143.4 | 118.6 | 113.2 |
| power_mw | ≤ 20 | mW | 16.41 | – | – | – | – |
| pd_current_ua | ≤ 5 | uA | 0.001153 | 0.0007917 | 0.0007918 | 0.00318 | 0.00318 |
| function_tt | ≥ 64 | dBOhm | 69.07 | – | – | – | – |
| function | ≥ 64 | dBOhm | 69.07 | 69.94 | 66.99 | 70.29 | 67.43 |
| model_agreement_db | ≤ 1 | dB | 0.008256 | 0.001852 | 0.0009153 | 0.001187 | 0.004325 |
| walk_ns | reported | ns | 0.6389 | 0.6856 | 0.7957 | 0.5886 | 0.7606 |
| logic_failures | ≤ 0 |  | 0 | – | – | – | – |
| logic_reset_unknown | ≤ 0 |  | 0 | – | – | – | – |
| flow_violations | ≤ 0 |  | 0 | – | – | – | – |
| flow_setup_slack_ns | ≥ 0 | ns | 1.825 | – | – | – | – |
| flow_hold_slack_ns | ≥ 0 | ns | 0.1552 | – | – | – | – |

Where the active loop stays below unity gain at every conducting point, the loop bench prints 180° for pm_active_deg with its largest gain beside it. The power-down current (powerdown bench) covers the analog blocks, the headers and the kit cells of the top level with codes 0 and 31 held, but not the logic, whose supply current ngspice's d_cosim does not model. The logic's OpenROAD flow reports 1.416 µA of leakage with the kit's ff, 100 °C, 1.95 V library (the flow of the same CI run), so the sum is about 1.42 µA, an estimate. model_zt_dbohm is the project's own row on the Verilog-A model's transimpedance, held at the specification's 64 dBΩ. The logic and flow rows run once (shown under tt), and the flow times its own slow and fast libraries with a 5% derate, with the recovery and removal checks of the asynchronous clears counted into the setup and hold slack.

The drawn core (doc/tia_core_layout.png) measures 299.9 by 51.7 µm (15,504 µm²) and passes its own configuration, signoff/core.toml: zero DRC errors, an LVS match, the core's bandwidth row and its fault. The untrimmed and calibrated offsets of both ranges over 100 seeds at ss_cold_rlow and ff_hot are in doc/mismatch.md (`make mismatch` at commit fb7dea1, on the core before the neutraliser and the longer RF3 and RF1b, not run again since). doc/crossings.md gives every bench of the configuration but the model's, calibrate, powerdown and range included, in both ranges at six points outside the five corners (`make crossings` at commit 0b2ef9c): ss and ff at 1.62 V and 85 °C with either resistor corner, and tt at -40 and 85 °C. At these six points every row of the specification holds, and so does every project row but the high range's transimpedance with a steady 10 µA input at ff, 1.62 V, 85 °C with resistors low (71.30 dBΩ against 72), which stays in signoff/pending. The other points of the ranges are not run by `make crossings`. In runs at some of them, not kept in the project, the high range failed its own 1.5 mA pulse row at ss and 1.98 V with resistors low, and its transimpedance with 10 µA at tt, 1.62 V, 85 °C with resistors low. The datasheet, doc/datasheet.md, gives each figure with its source, the untrimmed offset, the area, the calibration procedure and the main curves.

## Use

All set-up on a fresh machine of this kind is done by `tools/setup.sh`. It installs the apt packages, makes a Python virtual environment in .venv (pytest, numpy, gdstk and matplotlib come from the Python registry, and a system python3 refuses pip installs), and checks that signoff, ngspice, OpenVAF, Icarus, Verilator, Magic, Netgen, KLayout, OpenROAD-flow-scripts and the SKY130 kit are installed. `make` compiles the logic for d_cosim, compiles the Verilog-A model with OpenVAF into build/model/tia_frontend.osdi, and draws the core into build/layout/tia_core.gds. The main job runs the whole circuit at the typical corner (enable, calibration, a 10 µA step and a 1.5 mA pulse) and prints its figures:

    bash tools/setup.sh && make whole

The tests (pytest of the project's own tools and bench measurements, the Icarus smoke run of the logic, then `signoff run` whole on every configuration in signoff/, and the list of open items) run with:

    bash tools/setup.sh && make check

CI runs `.ci/run`, which does exactly that. The last whole run, on a clean clone of commit 6c92a74 with an empty HOME and nothing else running, took 27 min 56 s of wall time on 8 cores and 138 min 8 s of CPU time (user, from `time`), with SIGNOFF PASS for both core and tia (49 of 49 spec items and 8 of 8 planted faults in tia, of which the rows took 1094 s and the faults 444 s of wall time; DRC, LVS, extraction, the core's row and its fault in core) and pytest 239 passed. Its figures are the same, row for row, as those of the run of commit 0b2ef9c from which the tables above were written; that earlier run failed only on a planted fault, whose unclamped pulse outran the pulse bench's window. The CPU time is over the 65 min that this project set itself for a two-core machine, so it stays in signoff/pending. The calibrate bench (50 runs) takes the largest share, then the loop bench, the pulse bench and its two faults, and the range bench. After that run the calibrate bench went back to ngspice's tighter timestep tolerance for the logic's bridges (commit 0babe20), which costs some CPU time; that change was compared with the 0.2 ns step in all 50 runs but not through a whole CI run.

| Target | What it runs |
|---|---|
| `make sim BENCH=ac CORNER=ss_cold` | one bench at one corner |
| `make corners BENCH=ac` | one bench at the five corners in turn |
| `make layout` | draws the core from layout/tia_core.py, checks its contacts, vias and wires against the kit's current limits, and runs Magic's antenna check |
| `make currents` | the core's operating-point currents at ff_hot in both ranges, dark and with the absolute maximum average input of 100 µA, into layout/tia_core_currents.csv, which the layout script sizes from |
| `make rc` | the ac and offset benches at tt in both ranges with the core extracted with resistance, from a copy of signoff/tia.toml in build/rc |
| `make pulses` | the pulse-train bench at the five corners (widths, undershoot and recovery after 1.5 mA) into build/pulses.txt |
| `make mismatch` | 100 fixed seeds of the calibrate bench (both ranges' searches) at ss_cold_rlow and ff_hot, with the offset and dac benches in both ranges, into doc/mismatch.md |
| `make crossings` | the benches, calibrate and range included, in both ranges, at ss and ff at 1.62 V and 85 °C with either resistor corner, and tt at -40 and 85 °C, into doc/crossings.md |
| `make plots` | the datasheet's plots (doc/plots), from ac, pulse-train, noise and model runs, and the core's picture (doc/tia_core_layout.png) from its GDS |
| `make flow` | the logic's OpenROAD flow alone, into build/flow |
| `make -C rtl logic` | the logic bench in Icarus and Verilator, and the reset test |
| `make tables` | the gm/ID tables of nfet_01v8 and pfet_01v8 into build/gmid |

## Ports of tia_top

| Port | Direction | Function |
|---|---|---|
| x | input | Photocurrent into the summing node (current flows into the IP), with the APD's 470 fF |
| vin, clamp | inout | Loop breaks of the first-stage gate and the clamp, joined to x outside except in the loop testbench |
| vg, vf | inout | Loop break of the buffer's summing node, joined outside |
| vout | output | Buffered signal into a 200 fF load, pulled to vss while powered down |
| vo, vrep | output | Amplifier output and replica level, for observation |
| clk | input | 50 MHz calibration clock |
| en | input | Enable, active high. Low powers every analog block down and keeps the code |
| cal_req | input | Calibration request. Resets both ranges' codes to 16 and done to 0 asynchronously, and leaves a search of each range pending, whose first comparator clock comes on the 20th rising clk edge after en rises |
| gain | input | Range select, 1.8 V level, may change at any time. Low selects the low range (the specification's), high the high range (RF1 doubled) |
| trim4 to trim0 | output | Trim code of the range in use, offset binary (16 is zero current) |
| done | output | High once the searches of both ranges have finished, until the next request |
| vdd, vss | supply | 1.62 V to 1.98 V, -40 °C to 85 °C |

cal_req must be asserted after power-up, and again after the supply or the temperature has moved. Until the first request trim and done are undefined.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines. It runs the project's benches at the typical, slow and fast corners of process, supply and temperature, with fixed-seed mismatch where matching matters, and holds each figure to the specification's locked limits (signoff/tia.limits.toml, an exact copy of the lock). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending, which CI prints. That list also holds every part of the specification that is not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One leaf subcircuit a file (tia_core, tia_buffer, tia_bias, tia_dac, tia_comparator, tia_power), and the two netlists above them (tia_analog, tia_top) |
| rtl/ | tia_cal (SAR calibration logic) with its clock gate, its d_cosim wrapper, the Icarus smoke bench, and the logic bench with its model of the analog and the reset test |
| model/ | The Verilog-A model of the front end, tia_frontend, for OpenVAF |
| flow/ | The logic's configuration for OpenROAD-flow-scripts (sky130hd), its constraints, and the script that runs it and prints its figures |
| benches/ | Plain ngspice testbenches, one a bench of signoff/tia.toml |
| signoff/ | The sign-off configurations (tia.toml for every row, core.toml for the drawn core), the locked limits and the open items |
| layout/ | The gdstk script that draws tia_core from Magic's kit device generators, the core's operating-point currents with their generator, the antenna check and the picture script |
| tools/ | gm/ID table generator, set-up script, the generators of the mismatch, crossings and results tables, and the datasheet's plot script |
| tests/ | Tests of the project's own tools and of the benches' measurement code on stand-in networks (tests/cases), and planted faults |
| doc/ | Datasheet with its plots, design review table, design failure notes, the recorded attempts on rows that resisted (doc/attempts), mismatch and crossings tables, and layout pictures |
