# nought-echo

nought-echo is the receiver front end of a short-range LiDAR chip, delivered as hard IP on SKY130 at 1.8 V. The photocurrent of the on-chip APD (modelled as a current source with 470 fF) enters a shunt-feedback transimpedance amplifier of three CMOS inverters with two res_high_po feedback resistors. An active feedback path, a unity-gain inverter driven from the second stage that returns to the input through a diode-connected nfet, sinks large photocurrents at the input, so the output limits cleanly without a limiting amplifier. An inverter with resistive feedback drives the 200 fF next-stage load. At start-up a successive-approximation loop trims the amplifier's output DC level onto a shorted-input replica of the first inverter through a 5-bit current-steering DAC at the input and a StrongARM comparator. Header switches power every analog block down between laser shots, and the logic keeps the trim code.

```
 iin ─┬─ x ──┬── vin ─[inv1 x4]─ v1 ─[inv2]─ v2 ─[inv3]─┬── vo ──[buffer]────── vout (200 fF)
      │      │                              │  └─RF3──┘ │   │
 APD ═╡      ├── fb ─────────── RF1 ────────┼───────────┘   └──▶ comparator ◀── vrep
470 fF│      └── clamp ─[nfet]─ va ◀─[active inverter]─┘               │ cmp
      │                                                                ▼
 DAC ─┘ ◀── pos, neg, negfix ◀──────────────────────────────── tia_cal (SAR) ──▶ trim[4:0], done
  ▲ vbn, vbp (filtered) ◀── tia_bias (beta multiplier)           ▲ clk, en, cal_req
 tia_power: header pfets for core, buffer, bias and DAC, comparator, switched by en
```

## Results

Every figure below comes from the schematic with estimated wire loads, because no block is drawn yet. They were taken from the signoff report of one `.ci/run` in a clean clone of commit 041e834 (build/signoff/tia/spec/table.md of that run). Corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, resistors and capacitors low).

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Transimpedance at 1 MHz | ≥ 64 dBΩ | 71.0 | 68.5 | 68.7 | ac |
| -3 dB bandwidth | ≥ 200 MHz | 832 | 313 | 820 | ac |
| Input-referred noise, 1 to 200 MHz (worst of codes 0, 16, 31) | ≤ 141 nA | 66.2 | 61.9 | 77.9 | noise |
| Output width, 1.5 mA 5 ns pulse | 3.5 to 6.5 ns | 5.99 | 6.46 | 5.77 | pulse |
| Main-loop phase margin, active path off | ≥ 45° | 56.4 | 85.0 | 101 | loop |
| Loop phase margin, active path on (0 to 1.5 mA) | ≥ 45° | 56.4 | 54.1 | 69.9 | loop |
| Active-loop phase margin at the clamp | ≥ 45° | 74.6 | 180 | 80.6 | loop |
| Buffer loop phase margin | ≥ 45° | 80.3 | 83.6 | 96.9 | loop |
| Bias start-up (step, toggle, slow ramp) | ≤ 200 ns | 154 | 145 | 93.5 | startup |
| Trim span above mid-code | ≥ 45 mV | 74.6 | 48.7 | 90.3 | dac |
| Trim span below mid-code | ≥ 45 mV | 80.7 | 52.8 | 98.3 | dac |
| Trim step | reported | 5.01 | 3.27 | 6.09 | dac |
| Output DC from replica after calibration, worst of 10 seeds | ≤ 15 mV | 4.29 | 5.65 | 6.01 | calibrate |
| Untrimmed output DC from replica, worst of 10 seeds | reported | 10.5 | 6.70 | 18.1 | calibrate |
| Calibration done after enable, latest of 10 seeds | ≤ 1500 ns (stretch) | 591 | 591 | 591 | calibrate |
| Output DC within 10 mV after enable, codes 0 and 31 | ≤ 200 ns | 99.9 | 130 | 84.4 | enable |
| Active supply power | ≤ 20 mW at tt | 11.9 | – | – | enable |
| Power-down current at 85 °C, analog only | ≤ 5 µA (stretch) | 0.016 | 0.023 | 0.011 | enable |
| Whole circuit after calibration, 10 µA step | ≥ 64 dBΩ | 71.0 | 68.8 | 68.7 | whole |

At ss_cold the active loop stays below unity gain wherever the clamp conducts (its largest gain is -18.7 dB), so it has no crossover, and the loop bench prints 180° with the loop gain beside it. The power-down current covers the analog blocks, the headers and the kit cells of the top level, but not the logic, whose supply current ngspice's d_cosim does not model.

Not measured yet: the rows on the extracted core (the core is not drawn), the Verilog-A model and its agreement, threshold-crossing walk, the self-checking logic bench, the reset test and the logic's OpenROAD flow. The crossings of the specification's ranges have not been run as kept runs. Each of these stands in signoff/pending with its reason.

## Use

All set-up on a fresh machine of this kind is done by `tools/setup.sh` (apt and pip packages, and a check that signoff, ngspice, Icarus and the SKY130 kit are installed). The main job runs the whole circuit at the typical corner (enable, calibration, a 10 µA step and a 1.5 mA pulse) and prints its figures:

    bash tools/setup.sh && make whole

The tests (pytest of the project's own tools, the Icarus smoke run of the logic, then `signoff run signoff/tia.toml` whole, and the list of open items) run with:

    bash tools/setup.sh && make check

CI runs `.ci/run`, which does exactly that. A whole run took 3 min 4 s of wall time on 8 cores (19.7 CPU minutes) for commit 041e834.

`make sim BENCH=ac CORNER=ss_cold` runs one bench at one corner while designing, and `make corners BENCH=ac` runs it at tt, ss_cold and ff_hot in turn. `make tables` writes the gm/ID tables of nfet_01v8 and pfet_01v8 (lengths 0.15 to 1 µm at tt, ss and ff) into build/gmid.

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
| cal_req | input | Calibration request. Resets the code to 16 and done to 0 asynchronously, and leaves a search pending that starts 16 cycles after en is high |
| trim4 to trim0 | output | Trim code, offset binary (16 is zero current) |
| done | output | High once a search has finished, until the next request |
| vdd, vss | supply | 1.62 V to 1.98 V, -40 °C to 85 °C |

cal_req must be asserted once after power-up. Until then trim and done are undefined.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines. It runs the project's benches at the typical, slow and fast corners of process, supply and temperature, with fixed-seed mismatch where matching matters, and holds each figure to the specification's locked limits (signoff/tia.limits.toml, an exact copy of the lock). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending, which CI prints. That list also holds every part of the specification that is not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One leaf subcircuit a file (tia_core, tia_buffer, tia_bias, tia_dac, tia_comparator, tia_power), and the two netlists above them (tia_analog, tia_top) |
| rtl/ | tia_cal (SAR calibration logic), its d_cosim wrapper and the Icarus smoke bench |
| benches/ | Plain ngspice testbenches, one a bench of signoff/tia.toml |
| signoff/ | The sign-off configuration, the locked limits and the open items |
| tools/ | gm/ID table generator and set-up script |
| tests/ | Tests of the project's own tools, and planted faults |
| doc/ | Design review table and design failure notes |
