# nought-echo datasheet

nought-echo is the receiver front end of a short-range LiDAR chip, hard IP on SKY130 at 1.8 V. A shunt-feedback transimpedance amplifier of three CMOS inverters turns the photocurrent of an on-chip APD (470 fF) into a voltage pulse of at least 64 dBΩ and 200 MHz, buffered into a 200 fF next-stage load. An active feedback path sinks photocurrents of up to 1.5 mA at the input, so the output limits without a limiting amplifier and the pulse width stays within 1.5 ns of the input's. A second range, selected by the gain input at any time, doubles the feedback resistance for at least 72 dBΩ and 200 MHz. The block powers down between laser shots and trims its output DC level onto a replica of the first inverter at start-up, in each range, with a 5-bit current-steering DAC whose step halves in the high range and a StrongARM comparator run by a successive-approximation logic.

## Pinout

| Port | Direction | Function |
|---|---|---|
| x | input | Photocurrent into the summing node (current flows into the IP), with the APD's 470 fF |
| vin, clamp | inout | Loop breaks of the first-stage gate and of the clamp, joined to x outside (the loop testbench alone opens them) |
| vg, vf | inout | Loop break of the buffer's summing node, joined outside |
| vout | output | Buffered signal into a 200 fF load, pulled to vss while powered down |
| vo, vrep | output | Amplifier output and replica level, for observation |
| clk | input | 50 MHz calibration clock |
| en | input | Enable, active high. Low powers every analog block down and keeps the code |
| cal_req | input | Calibration request, asynchronous. Resets the code to 16 and done to 0 |
| gain | input | Range select, level-sensitive, may change at any time. Low selects the low range, high the high range |
| trim4 to trim0 | output | Trim code of the range in use, offset binary (16 is zero current) |
| done | output | High once the searches of both ranges have finished, until the next request |
| vdd, vss | supply | Single 1.8 V supply |

## Operating range

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | °C |
| Input current, peak | 0 | | 1.5 | mA |
| Input pulse width at half height | | 5 | | ns |
| Detector capacitance at x | | 470 | | fF |
| Load on vout | | 200 | | fF |
| Calibration clock | | 50 | | MHz |

## Performance

Every row of the specification holds at the five corners of process, supply and temperature below, and so do the project's rows for the high range and the model; CI signs them off. The table gives, for each row, the figure nearest its limit over the corners and mismatch seeds, and where it fell. It was written by `tools/results.py --summary` from the signoff report of one `.ci/run` in a clean clone of commit c21bf34. Rows whose names end in `_high` are measured with gain high; every other row with gain low. power_goal_mw is a stretch row of the project's, printed and gating nothing, and it is not met (see Power). Corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, resistors and capacitors high), ss_cold_rlow (ss, 1.62 V, -40 °C, resistors and capacitors low), ff_cold_rhigh (ff, 1.98 V, -40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, resistors and capacitors low). The figures at every corner are in the README.

| Row | Limit | Unit | Worst | At | Source |
|---|---|---|---|---|---|
| zt_high_dbohm | ≥ 72 | dBOhm | 72.83 | ss_cold_rlow gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| bw_high_mhz | ≥ 200 | MHz | 224.1 | ff_hot gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| noise_high_na | ≤ 100 | nA | 50.75 | ff_hot gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| pulse_width_high_ns | 3.5 to 6.5 | ns | 6.435 | ss_cold_rlow gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| pm_off_high_deg | ≥ 45 | deg | 76.57 | ss_cold gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| pm_on_high_deg | ≥ 45 | deg | 60.54 | ff_cold_rhigh gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| pm_active_high_deg | ≥ 45 | deg | 65.98 | ff_cold_rhigh gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| dac_span_up_high_mv | ≥ 45 | mV | 62.43 | ss_cold_rlow gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| dac_span_down_high_mv | ≥ 45 | mV | 76.59 | ss_cold_rlow gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| cal_offset_high_mv | ≤ 15 | mV | 8.703 | ff_hot sample 10 | transistors, tia_core extracted, other blocks on the schematic |
| raw_offset_high_mv | reported | mV | 14.81 | ff_hot sample 4 | transistors, tia_core extracted, other blocks on the schematic |
| range_settle_ns | ≤ 200 | ns | 4.216 | ss_cold | transistors, tia_core extracted, other blocks on the schematic |
| power_high_mw | ≤ 20 | mW | 15.97 | tt gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| power_goal_mw | ≤ 10 | mW | 15.99 | tt | transistors, tia_core extracted, other blocks on the schematic |
| enable_start_vbn_mv | ≤ 10 | mV | 0.01453 | ff_hot | transistors, tia_core extracted, other blocks on the schematic |
| enable_start_vbp_mv | ≤ 10 | mV | 6.543 | ff_hot | transistors, tia_core extracted, other blocks on the schematic |
| model_zt_dbohm | ≥ 64 | dBOhm | 66.95 | ss_cold_rlow | Verilog-A model, parameters from the transistors at that corner |
| model_agreement_high_db | ≤ 1 | dB | 0.007221 | ss_cold_rlow | Verilog-A model, parameters from the transistors at that corner |
| model_bw_error_pct | -10 to 10 | % | 3.402 | tt | Verilog-A model, parameters from the transistors at that corner |
| model_bw_error_high_pct | -10 to 10 | % | 2.252 | ss_cold_rlow | Verilog-A model, parameters from the transistors at that corner |
| smoke_failures | ≤ 0 |  | 0 | tt | RTL in Icarus |
| zt_dbohm | ≥ 64 | dBOhm | 66.96 | ss_cold_rlow | transistors, tia_core extracted, other blocks on the schematic |
| bw_mhz | ≥ 200 | MHz | 411.1 | ff_hot | transistors, tia_core extracted, other blocks on the schematic |
| noise_na | ≤ 141 | nA | 77.55 | ff_hot | transistors, tia_core extracted, other blocks on the schematic |
| pulse_width_ns | 3.5 to 6.5 | ns | 6.114 | ss_cold_rlow | transistors, tia_core extracted, other blocks on the schematic |
| pm_off_deg | ≥ 45 | deg | 66.54 | ss_cold_rlow | transistors, tia_core extracted, other blocks on the schematic |
| pm_on_deg | ≥ 45 | deg | 66.54 | ss_cold_rlow | transistors, tia_core extracted, other blocks on the schematic |
| pm_active_deg | ≥ 45 | deg | 77.65 | ff_cold_rhigh | transistors, tia_core extracted, other blocks on the schematic |
| pm_buffer_deg | ≥ 45 | deg | 63.03 | ss_cold | transistors, tia_core extracted, other blocks on the schematic |
| startup_ns | ≤ 200 | ns | 177.6 | ss_cold | transistors, tia_core extracted, other blocks on the schematic |
| dac_span_up_mv | ≥ 45 | mV | 63.13 | ss_cold_rlow | transistors, tia_core extracted, other blocks on the schematic |
| dac_span_down_mv | ≥ 45 | mV | 79.14 | ss_cold_rlow | transistors, tia_core extracted, other blocks on the schematic |
| dac_step_mv | reported | mV | 7.222 | ff_hot | transistors, tia_core extracted, other blocks on the schematic |
| cal_offset_mv | ≤ 15 | mV | 8.058 | ff_hot sample 10 | transistors, tia_core extracted, other blocks on the schematic |
| raw_offset_mv | reported | mV | 15.33 | ff_hot sample 4 | transistors, tia_core extracted, other blocks on the schematic |
| cal_time_ns | ≤ 1500 | ns | 850.5 | ss_cold sample 10 | transistors, tia_core extracted, other blocks on the schematic |
| settle_ns | ≤ 200 | ns | 172.5 | ss_cold | transistors, tia_core extracted, other blocks on the schematic |
| power_mw | ≤ 20 | mW | 15.99 | tt | transistors, tia_core extracted, other blocks on the schematic |
| pd_current_ua | ≤ 5 | uA | 0.01669 | ss_cold temp=85 | transistors, tia_core extracted, other blocks on the schematic |
| function_tt | ≥ 64 | dBOhm | 69.02 | tt | transistors, tia_core extracted, other blocks on the schematic |
| function | ≥ 64 | dBOhm | 66.89 | ss_cold_rlow | transistors, tia_core extracted, other blocks on the schematic |
| model_agreement_db | ≤ 1 | dB | 0.005071 | ss_cold_rlow | Verilog-A model, parameters from the transistors at that corner |
| walk_ns | reported | ns | 0.8442 | ss_cold_rlow | Verilog-A model, parameters from the transistors at that corner |
| logic_failures | ≤ 0 |  | 0 | tt | RTL in Icarus and Verilator |
| logic_reset_unknown | ≤ 0 |  | 0 | tt | RTL in Icarus |
| flow_violations | ≤ 0 |  | 0 | tt | routed logic, OpenSTA |
| flow_setup_slack_ns | ≥ 0 | ns | 1.82 | tt | routed logic, OpenSTA |
| flow_hold_slack_ns | ≥ 0 | ns | 0.1501 | tt | routed logic, OpenSTA |

Rows from the logic's benches and its flow are run once, at the place of tt in the table. The flow times its own slow (ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) libraries with a 5% derate and reports the worse. The calibration rows draw 10 fixed mismatch seeds at each corner. pd_current_ua is taken at 85 °C at every corner. raw_offset_mv, dac_step_mv and walk_ns are reported and have no limit. At the six points of the supply, temperature and resistor ranges outside these corners (doc/crossings.md, `make crossings` at commit adff4fa, every bench but the model's) every row of the specification holds; three of the project's rows do not, and stay in signoff/pending: zt_high_dbohm at ff, 1.62 V, 85 °C with resistors low (71.32 dBΩ), pulse_width_high_ns at ss, 1.62 V, 85 °C with resistors low (6.552 ns), and enable_start_vbp_mv at both 85 °C, 1.62 V points with resistors high (15.0 and 11.0 mV).

## Transimpedance and bandwidth

![Transimpedance against frequency at the five corners, in both ranges](plots/transimpedance.png)

In the low range the transimpedance is flat to beyond 100 MHz at every corner and falls through 64 dBΩ near 1 GHz. In the high range RF1b (3.04 kΩ at tt, as the model bench reads its extracted device) is in series with RF1a, and the transimpedance is 6 dB higher with about half the bandwidth. Both are lowest at ss_cold_rlow, where the poly resistors are at their low corner. The high range's bandwidth is least at ff_hot, where the open switch's midpoint and RF1b's capacitances set the upper poles (about 150 fF on the midpoint and 69 fF across RF1b, as the model bench fits them). The range switch is a transmission gate of 110 µm nfet and 220 µm pfet across RF1b, with its drive inverters on the core's supply; the model bench prints its on-resistance from the switch simulated alone (`switch_on_ohm`, 68.5 Ω at ss_cold_rlow) and the share of the low range's RF1, and so of its transimpedance, that the closed switch across RF1b makes up (`switch_share_pct`, 2.7% at ss_cold_rlow, CI run of commit c21bf34). The plots of this datasheet were made by `make plots` (tools/datasheet_plots.py) on the design that commit adff4fa holds. It runs each bench's own deck through `signoff sim`, with tia_core extracted from its layout, and this plot comes from the ac bench at each corner with gain low (solid) and high (dashed).

## Large signals and walk

![vout for 5 ns pulses of 1 µA, 100 µA, 500 µA and 1.5 mA at tt](plots/pulses.png)

Small inputs keep the amplifier linear, with a swing of about 2.8 mV for 1 µA. Between 100 and 500 µA the output saturates, near 580 mV above its rest level at tt, and the active path sinks the rest of the input current, so the 1.5 mA pulse keeps the width of the input within the limits of the specification (3.5 to 6.5 ns at half swing). The undershoot after 1.5 mA and the recovery to within 10 mV of the base are recorded by `make pulses` and, at the points outside the five corners, in doc/crossings.md. The plot is the pulse-train bench's deck at tt in the low range, run by `make plots`.

In the high range x returns from limiting through twice the resistance, so the trailing edge of the 1.5 mA pulse comes later: the pulse is 6.16 ns wide at tt and 6.44 ns at ss_cold_rlow against the low range's 5.95 and 6.11 ns (pulse bench, CI run of commit c21bf34). The clamp is 480 µm wide and CF spans RF1a alone for that recovery; the attempts that led there are in doc/failures.rst. A change of gain with en high moves vout to its new level within 3.5 to 4.2 ns over the five corners (range bench, `range_settle_ns`).

![Threshold-crossing time against peak current, on the model at tt](plots/walk.png)

Walk is taken on the Verilog-A model with its parameters from the transistors at the same corner. The threshold is fixed at 1 mV above the resting vout, which the 1 µA pulse crosses, and each pulse is 5 ns at half height with 1 ns edges. The crossing moves earlier by 0.67 ns from 1 µA to 1.5 mA at tt in the low range (the model bench's `walk_ns` in the CI run of commit c21bf34, from 0.61 ns at ff_cold_rhigh to 0.84 ns at ss_cold_rlow), and by 0.49 to 0.75 ns in the high range. Most of it occurs below 20 µA, where the fixed threshold is a large part of the swing and is crossed late on the rising edge.

## Noise

![Input-referred noise density at tt, ss_cold_rlow and ff_hot](plots/noise.png)

The input-referred noise density is flat at 3.5 to 4 pA/√Hz over most of the 1 to 200 MHz band (shaded) and rises above it where the loop gain falls. The noise row integrates it over that band at codes 0, 16 and 31 and takes the worst. In the high range the doubled RF1 makes half the current noise, and the integrated figure is 35.6 to 50.8 nA over the five corners (`noise_high_na`, limit 100 nA) against 54.4 to 77.6 nA in the low range (noise bench, CI run of commit c21bf34) (limit 141 nA). ngspice's .noise is a small-signal analysis about the operating point, so the figure holds for the amplifier between pulses and with the calibration clock stopped.

## Offset and calibration

![Output offset before and after calibration over 100 seeds](plots/offset.png)

The amplifier's output DC (vo) is trimmed onto the replica level (vrep) by the comparator and the SAR logic, with one code for each range. Before calibration the offset is mostly systematic. The second stage needs the first stage's output 39 to 110 mV above the trip point, and the first stage's gain (17.5 at ss_cold_rlow, 8.6 at ff_hot) divides that onto the input. Over 100 fixed mismatch seeds, with one request running both searches on each seed:

| Corner | Range | Mean (mV) | Sigma (mV) | Worst seed (mV) | Calibrated worst (mV) | Codes | Step at vo (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold_rlow | low | -1.92 | 4.28 | -11.78 | +5.88 | 13 to 19 | 4.59 |
| ss_cold_rlow | high | -1.46 | 4.30 | -11.39 | +6.30 | 13 to 19 | 4.48 |
| ff_hot | low | -12.23 | 3.55 | -20.52 | +8.85 | 13 to 15 | 7.22 |
| ff_hot | high | -11.65 | 3.56 | -20.00 | +9.31 | 13 to 16 | 7.28 |

These figures are from `make mismatch` at commit fb7dea1 (doc/mismatch.md, which also gives the span left at each end of the trim range and the split of the systematic part). The high range doubles RF1 and the DAC halves its current step there, so the step at vo, and with it the residual after calibration, is nearly the same in both ranges. The worst seed leaves at least 53.8 mV of trim range unused at either end, in either range.

## Calibration procedure

Calibration runs once after power-up, and again whenever the output level must be refreshed. The logic keeps one code for each gain range, because the raw offset differs by range and the DAC's step is halved in the high range. Both codes are held through power-down, so en may toggle between laser shots without a new search.

1. Apply the supply and run the 50 MHz clock.
2. Pulse cal_req high. It resets both codes to 16 (zero DAC current) and done to 0 at once, and leaves a request pending. Its release is synchronised to clk, so the searches start only with the clock running.
3. Raise en, or hold it high. The logic synchronises en in two clock cycles, waits 16 cycles (320 ns) and starts the search on the next cycle, so the first comparator clock comes on the 20th rising clk edge after en rises, or the 22nd after cal_req falls when en is already high. The wait lets the amplifier and the comparator settle, which takes up to 200 ns after enable. Until the search starts gain selects the range and both codes stay at 16, so the untrimmed offset of either range can be observed.
4. The low range is searched first, with the range held low whatever gain does. Each bit takes two cycles, most significant bit first. In the first cycle the trial bit is applied and the output settles, and in the second the comparator is clocked (cmp_clk high for half a cycle) and the bit is kept or cleared.
5. The logic then switches the core and the DAC to the high range, waits three cycles for them to settle, and searches the high range's code in the same way.
6. One cycle after the tenth decision done rises and the register clock stops. done rises on the 43rd rising clk edge after en, or on the 30th when the high range is searched alone.

```
clk       _/‾\_/‾\_/‾\_ ... _/‾\_/‾\_ ... _/‾\_/‾\_/‾\_/‾\_ ... _/‾\_/‾\_/‾\_/‾\_
cal_req   _/‾‾‾\_______ ... _________ ... _________________ ... _________________
en        _______/‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                 |sync, wait 16 | low, 5 bits x 2 | range, 3 | high, 5 bits x 2 |
high      == gain ======== ... =\_____________ ... ____/‾‾‾‾‾ ... ‾‾‾‾‾‾‾X== gain ==
cmp_clk   _____________ ... _/‾\_____ ... _/‾\_____________ ... _/‾\_____________
trim      ==== 16 ===== ... =X=b4==== ... =X=low==X=16===== ... =X= code of gain =
done      _____________ ... _________ ... _________________ ... ______/‾‾‾‾‾‾‾‾‾‾
```

Outside a search, high (the core's range switch and the DAC's halving) and the code in use follow gain without the clock, which may be stopped after calibration. trim shows the code in use, and a change of gain moves the range and the code together within a few nanoseconds.

A drop of en aborts the search in progress, done stays low and the request stays pending. The low range's code is kept once en has stayed high for one cycle after its last decision, the same margin that done has after the high range's last decision. A drop before that leaves the low code to be searched again, and the next enable runs both searches. Each search resets its own code to 16 as it starts, so until then trim shows the code that the aborted search left. A later drop keeps it, and the next enable runs the high range's search alone, so a calibration can finish across enable windows shorter than both searches. A request at any point, the range change included, restarts both searches.

In the calibrate bench at tt (whole circuit with tia_core extracted, the logic in d_cosim, 10 mismatch seeds, CI run of commit c21bf34) done rises 850.5 ns after en, within the 1.5 µs of the specification. The searches are clocked, so the figure does not depend on the transistor corner. Before the first cal_req after power-up, trim and done are undefined.

## Power

The active supply power is 15.99 mW at tt in the low range and 15.97 mW in the high range (enable bench, `power_mw` and `power_high_mw`, limit 20 mW), of which the unity-gain active inverter draws about 4.2 mW (2.35 mA). The project's goal of 10 mW at tt (`power_goal_mw`, a stretch row) is not met and stays in signoff/pending: at half its width the active inverter left the high range's 1.5 mA pulse at 6.48 ns on the schematic at ss_cold_rlow, against 6.5 ns, before the wiring of the drawn core adds to it, so its idle current was kept (doc/failures.rst). While en is low the headers cut every analog block's supply. The enable bench's power-down current at 85 °C (analog blocks, headers and the kit cells of the top level) is at most 0.017 µA over the five corners. ngspice's d_cosim draws no supply current for the logic, so its leakage is taken from the OpenROAD flow's power report with the kit's ff, 100 °C, 1.95 V library: 1.42 µA in the CI run of commit c21bf34. The sum, about 1.44 µA against the 5 µA stretch limit, is an estimate, because the two figures come from different tools and the logic's figure is at a hotter, faster corner than any of the five.

## Layout

![tia_core as drawn](tia_core_layout.png)

The core (the three-stage amplifier, RF1 in two segments with the range switch and its drive, RF3 and CF, the active inverter with its RC, the clamp and the replica) is drawn by layout/tia_core.py and measures 220.3 by 45.0 µm (9913 µm²). The four first-stage instances and the replica sit in one row (A A R A A) at one pitch, with dummies at both ends, each nfet under its pfet and in a tap ring of their own; the script stops unless the pitches are equal and the replica's centroid is the first stage's. RF1's two segments lie inside a ring, and CF's bottom plate is on the midpoint of RF1, away from the summing node. The picture is drawn from the built GDS by `make plots`.

signoff/core.toml runs the kit's KLayout DRC deck and Magic's full rules (zero errors), an LVS match with netgen, and the core's bandwidth row on the extracted netlist; every row of the performance table simulates the core extracted with capacitance. Neither DRC deck that signoff runs checks antenna or density rules, and the core is not a finished tile. `make layout` runs Magic's antenna check, which reports no violation on the core; it also reports none for a 40,000 µm² met2 plate planted on the range input's gates (tests/test_antenna.py keeps that case as a listed miss), so the clean result is no proof.

DRC and LVS do not see current density either. Every contact, via stack and track is sized from the operating-point current of its device at ff_hot in both ranges (`make currents`), and the drawing script stops when any of them carries more than the kit's average-current limit at 90 °C. The worst in the final core, as `make layout` printed it:

| Layer | Worst current | Limit | Where |
|---|---|---|---|
| mcon | 0.091 mA a contact | 0.36 | third-stage nfet source strip |
| via1 | 0.274 mA a via | 0.29 | third-stage nfet source strip |
| via2 | 0.470 mA a via | 0.48 | third-stage pfet source spine |
| met1 | 2.49 mA/µm | 2.8 | third-stage nfet source strip |
| met2 | 2.235 mA/µm | 2.8 | va track |
| met3 | 6.791 mA/µm | 6.8 | vdda rail |

via3 and met4 carry no operating current (capacitor plates only). Capacitance-only extraction leaves out the wires' resistance. `make rc` runs the ac and offset benches at tt in both ranges with the core extracted with resistance too (run on the design of commit adff4fa), against the same benches with capacitance alone:

| Figure at tt | Capacitance | Resistance and capacitance |
|---|---|---|
| zt_dbohm, low range | 69.02 dBΩ | 69.19 dBΩ |
| bw_mhz, low range | 548.7 MHz | 613.9 MHz |
| zt_high_dbohm | 75.09 dBΩ | 75.17 dBΩ |
| bw_high_mhz | 337.4 MHz | 327.2 MHz |
| raw offset vo - vrep, low range | -5.08 mV | -5.52 mV |
| raw offset vo - vrep, high range | -4.20 mV | -4.43 mV |

The wires move the transimpedance by less than 0.2 dB and the untrimmed offset by 0.2 to 0.4 mV, which the trim takes up. The low range's bandwidth rises by 12% and the high range's falls by 3%; which wires move it was not traced. Every row is judged on the capacitance-only extraction.

The other blocks (buffer, bias, DAC, comparator and headers) are simulated on their schematics. The logic, placed and routed by the kit's stock OpenROAD flow (sky130hd), takes a die of 70 by 70 µm with 252 instances (fill cells not counted), among them two of the kit's clock-gating cells.

![tia_cal as routed by the OpenROAD flow](tia_cal_layout.png)

## Behavioural model

model/tia_frontend.va is a continuous-time Verilog-A model of the analog signal path for OpenVAF, with the range as its parameter high. It holds the amplifier as a gain with a real pole, a pole-zero doublet and a second-order section and a tanh limit; RF1 as its two segments with the range switch's on or off resistance across RF1b, the midpoint's capacitance, CF across RF1a and the open switch's capacitance across RF1b, as the core draws them; the summing node's capacitances and the clamp's rest conductance; the active path that sinks large currents; the trim DAC as a current of (code - 16) steps; a buffer with a second-order section; and power-down. The model bench fits one card a range at each corner from runs of the transistors (an open-loop run broken at the first-stage gate, RF1's extracted segments and the switch simulated alone, a 1.5 mA pulse and the DAC's end codes) and then compares the model's transimpedance and -3 dB frequency with those of the closed-loop transistors. The limited swing and the DAC step are fitted from the same transistor runs, so they agree by construction and are not a comparison. The parameters and their sources are listed in model/README.md.

The model bench of the CI run of commit c21bf34 compares the model with the transistors at each corner, in each range:

| Corner | Range | Error at 1 MHz (dB) | Error at the -3 dB frequency (dB) | Bandwidth, model / transistors (MHz) | Limited swing, fitted / transistors (mV) | 1.5 mA width, model / transistors (ns) | Walk (ns) |
|---|---|---|---|---|---|---|---|
| tt | low | 0.0048 | 0.094 | 566.7 / 548.1 | 579 / 579 | 6.20 / 5.95 | 0.674 |
| tt | high | 0.0048 | 0.022 | 338.2 / 336.4 | 587 / 587 | 6.66 / 6.16 | 0.564 |
| ss_cold | low | 0.0029 | 0.002 | 571.9 / 571.3 | 507 / 507 | 6.36 / 6.08 | 0.710 |
| ss_cold | high | 0.0067 | 0.034 | 283.1 / 280.2 | 517 / 517 | 6.88 / 6.35 | 0.636 |
| ss_cold_rlow | low | 0.0051 | 0.212 | 602.5 / 626.7 | 358 / 358 | 6.36 / 6.11 | 0.844 |
| ss_cold_rlow | high | 0.0072 | 0.059 | 232.8 / 227.7 | 367 / 367 | 6.89 / 6.44 | 0.747 |
| ff_cold_rhigh | low | 0.0008 | 0.062 | 481.8 / 472.5 | 697 / 709 | 6.01 / 5.65 | 0.610 |
| ff_cold_rhigh | high | 0.0004 | 0.092 | 370.0 / 362.1 | 703 / 713 | 6.30 / 5.71 | 0.487 |
| ff_hot | low | 0.0028 | 0.020 | 407.8 / 410.6 | 551 / 552 | 6.15 / 5.83 | 0.797 |
| ff_hot | high | 0.0025 | 0.075 | 218.2 / 224.1 | 559 / 559 | 6.64 / 5.99 | 0.660 |

The model's -3 dB frequency is within 4% of the transistors' in both ranges (rows model_bw_error_pct and model_bw_error_high_pct, limit 10%). Its 1.5 mA pulse is 0.25 to 0.36 ns wider than the transistors' at half swing in the low range and 0.45 to 0.65 ns wider in the high range, so the model's recovery from limiting is pessimistic and its pulse widths are not a substitute for the pulse bench. Walk is taken on the leading edge at a fixed threshold.
