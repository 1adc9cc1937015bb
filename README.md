# nought-echo

nought-echo is the receiver front end of a short-range LiDAR chip, delivered as hard IP on SKY130 at 1.8 V, with two gain ranges. The photocurrent of the on-chip APD (modelled as a current source with 470 fF) enters a shunt-feedback transimpedance amplifier of three CMOS inverters with two res_high_po feedback resistors. An active feedback path, a unity-gain inverter driven from the second stage that returns to the input through a diode-connected nfet, sinks large photocurrents at the input, so the output limits cleanly without a limiting amplifier. An inverter with resistive feedback drives the 200 fF next-stage load. At start-up a successive-approximation loop trims the amplifier's output DC level onto a shorted-input replica of the first inverter through a 5-bit current-steering DAC at the input and a StrongARM comparator. A transmission gate across half of RF1 selects the gain range: closed, the specification's range; open, RF1 doubled for at least 72 dBΩ and 200 MHz. The DAC's step halves in the high range, and the logic keeps one trim code a range and searches both on a request. Header switches power every analog block down between laser shots, and the logic keeps the trim codes.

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

Every row is simulated with tia_core extracted from its drawn layout (capacitance only) and the other blocks on the schematic. The table below was written by `tools/results.py` from the signoff report of one `.ci/run` in a clean clone of commit c21bf34 (build/signoff/tia/spec/values.csv of that run). Each cell is the figure nearest its limit at that corner, over the seeds where a row has them. Rows whose names end in `_high` are the high range (gain high, set by the row with `at = {gain = [1]}`); every other row is measured with gain low. The rows of the specification are those of signoff/tia.limits.toml; the others (the high range's rows, range_settle_ns, power_goal_mw, the bias lines' start at enable, model_zt_dbohm, the model's bandwidth and high-range rows and smoke_failures) are the project's own, in signoff/tia.toml. Corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, resistors and capacitors high), ss_cold_rlow (ss, 1.62 V, -40 °C, resistors and capacitors low), ff_cold_rhigh (ff, 1.98 V, -40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, resistors and capacitors low).

| Row | Limit | Unit | tt | ss_cold | ss_cold_rlow | ff_cold_rhigh | ff_hot |
|---|---|---|---|---|---|---|---|
| zt_high_dbohm | ≥ 72 | dBOhm | 75.09 | 75.9 | 72.83 | 76.37 | 73.39 |
| bw_high_mhz | ≥ 200 | MHz | 337.4 | 280.3 | 227.8 | 362.6 | 224.1 |
| noise_high_na | ≤ 100 | nA | 43.46 | 39.2 | 45.01 | 35.58 | 50.75 |
| pulse_width_high_ns | 3.5 to 6.5 | ns | 6.157 | 6.349 | 6.435 | 5.711 | 5.989 |
| pm_off_high_deg | ≥ 45 | deg | 80.59 | 76.57 | 79.06 | 84.38 | 88.49 |
| pm_on_high_deg | ≥ 45 | deg | 80.09 | 75.57 | 77.34 | 60.54 | 85.88 |
| pm_active_high_deg | ≥ 45 | deg | 180 | 180 | 180 | 65.98 | 157.2 |
| dac_span_up_high_mv | ≥ 45 | mV | 86.12 | 63.91 | 62.43 | 75.2 | 104.9 |
| dac_span_down_high_mv | ≥ 45 | mV | 101.8 | 77.72 | 76.59 | 89.89 | 120.9 |
| cal_offset_high_mv | ≤ 15 | mV | 7.417 | 5.915 | 5.73 | 6.159 | 8.703 |
| raw_offset_high_mv | reported | mV | 7.735 | 5.019 | 5.068 | 12.81 | 14.81 |
| range_settle_ns | ≤ 200 | ns | 3.814 | 4.216 | 3.765 | 3.467 | 4.032 |
| power_high_mw | ≤ 20 | mW | 15.97 | – | – | – | – |
| power_goal_mw | ≤ 10 | mW | 15.99 | – | – | – | – |
| enable_start_vbn_mv | ≤ 10 | mV | 0.002966 | 0.002478 | 0.002465 | 0.001203 | 0.01453 |
| enable_start_vbp_mv | ≤ 10 | mV | 5.189 | 6.172 | 0.7494 | 2.707 | 6.543 |
| model_zt_dbohm | ≥ 64 | dBOhm | 69.03 | 69.97 | 66.95 | 70.2 | 67.28 |
| model_agreement_high_db | ≤ 1 | dB | 0.004799 | 0.006721 | 0.007221 | 0.0004289 | 0.002536 |
| model_bw_error_pct | -10 to 10 | % | 3.402 | 0.1068 | -3.863 | 1.963 | -0.6848 |
| model_bw_error_high_pct | -10 to 10 | % | 0.5203 | 1.024 | 2.252 | 2.178 | -2.612 |
| smoke_failures | ≤ 0 |  | 0 | – | – | – | – |
| zt_dbohm | ≥ 64 | dBOhm | 69.02 | 69.97 | 66.96 | 70.2 | 67.28 |
| bw_mhz | ≥ 200 | MHz | 548.7 | 572.2 | 627.4 | 473.3 | 411.1 |
| noise_na | ≤ 141 | nA | 65.4 | 56.14 | 65.19 | 54.43 | 77.55 |
| pulse_width_ns | 3.5 to 6.5 | ns | 5.95 | 6.083 | 6.114 | 5.65 | 5.834 |
| pm_off_deg | ≥ 45 | deg | 78.73 | 67.92 | 66.54 | 90.77 | 88.41 |
| pm_on_deg | ≥ 45 | deg | 78.15 | 67.92 | 66.54 | 73.08 | 86.2 |
| pm_active_deg | ≥ 45 | deg | 180 | 180 | 180 | 77.65 | 180 |
| pm_buffer_deg | ≥ 45 | deg | 65.97 | 63.03 | 66.03 | 70.64 | 73.95 |
| startup_ns | ≤ 200 | ns | 134.1 | 177.6 | 149.6 | 117.5 | 112.3 |
| dac_span_up_mv | ≥ 45 | mV | 86.05 | 64.31 | 63.13 | 73.99 | 104.3 |
| dac_span_down_mv | ≥ 45 | mV | 101.2 | 79.52 | 79.14 | 88.46 | 119.6 |
| dac_step_mv | reported | mV | 6.041 | 4.639 | 4.589 | 5.24 | 7.222 |
| cal_offset_mv | ≤ 15 | mV | 6.347 | 5.557 | 5.54 | 5.823 | 8.058 |
| raw_offset_mv | reported | mV | 8.532 | 5.532 | 5.453 | 12.87 | 15.33 |
| cal_time_ns | ≤ 1500 | ns | 850.5 | 850.5 | 850.5 | 850.5 | 850.5 |
| settle_ns | ≤ 200 | ns | 132.6 | 172.5 | 143.2 | 118.9 | 113 |
| power_mw | ≤ 20 | mW | 15.99 | – | – | – | – |
| pd_current_ua | ≤ 5 | uA | 0.002808 | 0.01669 | 0.01662 | 0.004934 | 0.004898 |
| function_tt | ≥ 64 | dBOhm | 69.02 | – | – | – | – |
| function | ≥ 64 | dBOhm | 69.02 | 69.89 | 66.89 | 70.2 | 67.28 |
| model_agreement_db | ≤ 1 | dB | 0.004822 | 0.002904 | 0.005071 | 0.0007925 | 0.002795 |
| walk_ns | reported | ns | 0.6735 | 0.7101 | 0.8442 | 0.6101 | 0.7974 |
| logic_failures | ≤ 0 |  | 0 | – | – | – | – |
| logic_reset_unknown | ≤ 0 |  | 0 | – | – | – | – |
| flow_violations | ≤ 0 |  | 0 | – | – | – | – |
| flow_setup_slack_ns | ≥ 0 | ns | 1.82 | – | – | – | – |
| flow_hold_slack_ns | ≥ 0 | ns | 0.1501 | – | – | – | – |

Where the active loop stays below unity gain at every conducting point, the loop bench prints 180° for pm_active_deg with its largest gain beside it. The power-down current covers the analog blocks, the headers and the kit cells of the top level, but not the logic, whose supply current ngspice's d_cosim does not model. The logic's OpenROAD flow reports 1.42 µA of leakage with the kit's ff, 100 °C, 1.95 V library (the flow of the CI run of commit c21bf34), so the sum is about 1.44 µA, an estimate. model_zt_dbohm is the project's own row on the Verilog-A model's transimpedance, held at the specification's 64 dBΩ. The logic and flow rows run once (shown under tt), and the flow times its own slow and fast libraries with a 5% derate.

The drawn core (doc/tia_core_layout.png) measures 220.3 by 45.0 µm (9913 µm²) and passes its own configuration, signoff/core.toml: zero DRC errors, an LVS match, and the core's bandwidth row. The untrimmed and calibrated offsets of both ranges over 100 seeds at ss_cold_rlow and ff_hot are in doc/mismatch.md (`make mismatch` at commit fb7dea1: the calibrated worst is 8.85 mV in the low range and 9.31 mV in the high range, at ff_hot). doc/crossings.md gives every bench of the configuration, calibrate and range included, in both ranges at the six points of the specification's ranges outside the five corners (`make crossings` at commit adff4fa); the model bench was not run there. Three of the project's rows miss at those points (the high range's transimpedance at ff, 1.62 V, 85 °C with resistors low, its 1.5 mA pulse width at ss, 1.62 V, 85 °C with resistors low, and vbp's start at enable at both 85 °C, 1.62 V points with resistors high), and stay in signoff/pending; every row of the specification holds there. The datasheet, doc/datasheet.md, gives each figure with its source, the untrimmed offset, the area, the calibration procedure and the main curves.

## Use

All set-up on a fresh machine of this kind is done by `tools/setup.sh`. It installs the apt packages, makes a Python virtual environment in .venv (pytest, numpy, gdstk and matplotlib come from the Python registry, and a system python3 refuses pip installs), and checks that signoff, ngspice, OpenVAF, Icarus, Verilator, Magic, Netgen, KLayout, OpenROAD-flow-scripts and the SKY130 kit are installed. `make` compiles the logic for d_cosim, compiles the Verilog-A model with OpenVAF into build/model/tia_frontend.osdi, and draws the core into build/layout/tia_core.gds. The main job runs the whole circuit at the typical corner (enable, calibration, a 10 µA step and a 1.5 mA pulse) and prints its figures:

    bash tools/setup.sh && make whole

The tests (pytest of the project's own tools and bench measurements, the Icarus smoke run of the logic, then `signoff run` whole on every configuration in signoff/, and the list of open items) run with:

    bash tools/setup.sh && make check

CI runs `.ci/run`, which does exactly that. A whole run took 51 min 24 s of wall time on 8 cores for commit c21bf34, with SIGNOFF PASS for both core and tia (41 gated rows at their corners and 7 planted faults caught in tia; DRC, LVS, extraction, the core's row and its fault in core). Of that, tia's rows took 42 min (2519 s) and its faults 8 min (481 s). That is nearly five times the 10 min 37 s of the last whole run before the high range (commit ec84df5): the rows' ngspice runs took 17,682 s of CPU time in all, most of it in the calibrate bench (50 runs, 5473 s, each now running both searches), the enable bench (11 runs, 4374 s, with its longer second window) and the loop bench (10 runs, 4052 s, of which ff_cold_rhigh took 839 s in the low range and 812 s in the high range, so that one run sets the end of the row stage). The run stays within CI's 120 minutes; making the loop bench's margin search cheaper is open.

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

cal_req must be asserted once after power-up. Until then trim and done are undefined.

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
