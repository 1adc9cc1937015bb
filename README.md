# nought-echo

nought-echo is the receiver front end of a short-range LiDAR chip, delivered as hard IP on SKY130 at 1.8 V. The photocurrent of the on-chip APD (modelled as a current source with 470 fF) enters a shunt-feedback transimpedance amplifier of three CMOS inverters with two res_high_po feedback resistors. An active feedback path, a unity-gain inverter driven from the second stage that returns to the input through a diode-connected nfet, sinks large photocurrents at the input, so the output limits cleanly without a limiting amplifier. An inverter with resistive feedback at a gain of -1 drives the 200 fF next-stage load. At start-up a successive-approximation loop trims the amplifier's output DC level onto a shorted-input replica of the first inverter through a 5-bit current-steering DAC at the input and a StrongARM comparator. Header switches power every analog block down between laser shots, and the logic keeps the trim code.

```
 iin ─┬─ x ──┬── vin ─[inv1 x4]─ v1 ─[inv2]─ v2 ─[inv3]─┬── vo ──[buffer, -1]── vout (200 fF)
      │      │                              │  └─RF3──┘ │   │
 APD ═╡      ├── fb ─────────── RF1 ────────┼───────────┘   └──▶ comparator ◀── vrep
470 fF│      └── clamp ─[nfet]─ va ◀─[active inverter]─┘               │ cmp
      │                                                                ▼
 DAC ─┘ ◀── pos, neg, negfix ◀──────────────────────────────── tia_cal (SAR) ──▶ trim[4:0], done
  ▲ vbn, vbp (filtered) ◀── tia_bias (beta multiplier)           ▲ clk, en, cal_req
 tia_power: header pfets for core, buffer, bias and DAC, comparator, switched by en
```

## Results

First-cut figures from the schematic with estimated wire loads (no block is drawn yet), from `signoff sim signoff/tia.toml BENCH --corner CORNER` runs of the benches named in the table. The signoff report of the CI run is the reference for every row at every corner.

RESULTS_TABLE

## Use

All set-up on a fresh machine of this kind is done by `tools/setup.sh` (apt and pip packages, and a check that signoff, ngspice, Icarus and the SKY130 kit are installed). The main job runs the whole circuit at the typical corner (enable, calibration, a 10 µA step and a 1.5 mA pulse) and prints its figures:

    bash tools/setup.sh && make whole

The tests (pytest of the project's own tools, the Icarus smoke run of the logic, then `signoff run signoff/tia.toml` whole, and the list of open items) run with:

    bash tools/setup.sh && make check

CI runs `.ci/run`, which does exactly that. CI_WALL_TIME

`make sim BENCH=ac CORNER=ss_cold` runs one bench at one corner while designing. `make tables` writes the gm/ID tables of nfet_01v8 and pfet_01v8 (lengths 0.15 to 1 µm at tt, ss and ff) into build/gmid.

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
