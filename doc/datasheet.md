# nought-echo datasheet

nought-echo is the receiver front end of a short-range LiDAR chip, hard IP on SKY130 at 1.8 V. A shunt-feedback transimpedance amplifier of three CMOS inverters turns the photocurrent of an on-chip APD (470 fF) into a voltage pulse of at least 64 dBΩ and 200 MHz, buffered into a 200 fF next-stage load. An active feedback path sinks photocurrents of up to 1.5 mA at the input, so the output limits without a limiting amplifier and the pulse width stays within 1.5 ns of the input's. A second range, selected by the gain input at any time, raises the feedback resistance about 2.3 times for at least 72 dBΩ and 200 MHz. The block powers down between laser shots and trims its output DC level onto a replica of the first inverter at start-up, in each range, with a 5-bit current-steering DAC whose step halves in the high range and a StrongARM comparator run by a successive-approximation logic.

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
| Input current, average, low range (operating maximum) | 0 | | 20 | µA |
| Input current, average, high range (operating maximum) | 0 | | 10 | µA |
| Input current, average, during calibration | 0 | | 2 | µA |
| Input pulse width at half height | | 5 | | ns |
| Detector capacitance at x | | 470 | | fF |
| Load on vout | | 200 | | fF |
| Calibration clock | | 50 | | MHz |

Every transimpedance and bandwidth row holds with a steady input up to the operating maximum of its range, which the ac bench shows at the five corners (rows zt_lit_dbohm and bw_lit_mhz at 20 µA, zt_lit_high_dbohm and bw_lit_high_mhz at 10 µA). A steady input turns the clamp on a little, and the active loop multiplies its conductance at the input, so the transimpedance falls as the average input grows. Outside the five corners, at ff, 1.62 V, 85 °C with resistors low, the high range holds 72 dBΩ only with the input dark (72.22 dBΩ, and 71.30 dBΩ at 10 µA, `make crossings` at commit 0b2ef9c), which stays open in signoff/pending. With 10 µA it also fell below 72 dBΩ at tt, 1.62 V, 85 °C with resistors low, in a run not kept in the project, at a point that `make crossings` does not run. The absolute maximum average input is 100 µA, in either range and with en high or low. The core's contacts, vias and tracks are sized for it at ff_hot (Layout). A steady input during calibration shifts vo by its current times the transimpedance, and the search trims that shift into the code, so calibration should run with the input dark or its average below 2 µA. Beyond about 10 µA in the high range and 20 µA in the low range the shift exceeds what the trim span leaves after the worst raw offset, and the search ends at a rail code. These two currents are estimates from the spans, raw offsets and transimpedances of the CI run of commit 0b2ef9c, not from a calibrate run with a steady input, and the 2 µA figure is a recommendation with margin below them.

While en is low the amplifier is unpowered, and a steady input has no path but the junctions at x. With 80 µA into x, x settles at 0.43 to 0.73 V and the core's header side of the supply (vdda) at 0.15 to 0.19 V, with no measurable supply current (a power-down run at tt, ff_hot and ss_cold of the design of commit 0b2ef9c, not kept as a bench). The input recovers its working level with the next enable.

## Performance

Every row of the specification holds at the five corners of process, supply and temperature below, and so do the project's rows for the high range and the model; CI signs them off. The table gives, for each row, the figure nearest its limit over the corners and mismatch seeds, and where it fell. It was written by `tools/results.py --summary` from the signoff report of one `.ci/run` in a clean clone of commit 0b2ef9c. Rows whose names end in `_high` are measured with gain high; every other row with gain low. Rows whose names contain `_lit` carry a steady input at the operating maximum of their range. power_goal_mw is a stretch row of the project's, printed and gating nothing, and it is not met (see Power). Corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, resistors and capacitors high), ss_cold_rlow (ss, 1.62 V, -40 °C, resistors and capacitors low), ff_cold_rhigh (ff, 1.98 V, -40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, resistors and capacitors low). The figures at every corner are in the README.

| Row | Limit | Unit | Worst | At | Source |
|---|---|---|---|---|---|
| zt_high_dbohm | ≥ 72 | dBOhm | 73.91 | ss_cold_rlow gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| bw_high_mhz | ≥ 200 | MHz | 227.2 | ff_hot gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| noise_high_na | ≤ 100 | nA | 48.52 | ff_hot gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| pulse_width_high_ns | 3.5 to 6.5 | ns | 6.231 | ss_cold_rlow gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| zt_lit_dbohm | ≥ 64 | dBOhm | 66.5 | ss_cold_rlow input_dc=2e-05 | transistors, tia_core extracted, other blocks on the schematic |
| bw_lit_mhz | ≥ 200 | MHz | 516.7 | ff_hot input_dc=2e-05 | transistors, tia_core extracted, other blocks on the schematic |
| zt_lit_high_dbohm | ≥ 72 | dBOhm | 73.25 | ss_cold_rlow gain=1 input_dc=1e-05 | transistors, tia_core extracted, other blocks on the schematic |
| bw_lit_high_mhz | ≥ 200 | MHz | 245.4 | ff_hot gain=1 input_dc=1e-05 | transistors, tia_core extracted, other blocks on the schematic |
| pulse_rebound_mv | ≤ 5 | mV | 2.4 | ss_cold_rlow | transistors, tia_core extracted, other blocks on the schematic |
| pulse_rebound_high_mv | ≤ 10 | mV | 2.026 | ff_cold_rhigh gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| pulse_recovery_ns | reported | ns | 3.142 | ff_cold_rhigh | transistors, tia_core extracted, other blocks on the schematic |
| pulse_recovery_high_ns | reported | ns | 3.826 | ff_hot gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| pm_off_high_deg | ≥ 45 | deg | 72.68 | ss_cold gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| pm_on_high_deg | ≥ 45 | deg | 50.76 | ff_cold_rhigh gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| pm_active_high_deg | ≥ 45 | deg | 54.47 | ff_cold_rhigh gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| dac_span_up_high_mv | ≥ 45 | mV | 69.82 | ss_cold_rlow gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| dac_span_down_high_mv | ≥ 45 | mV | 87.69 | ss_cold_rlow gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| cal_offset_high_mv | ≤ 15 | mV | 7.777 | ff_hot sample 5 | transistors, tia_core extracted, other blocks on the schematic |
| raw_offset_high_mv | reported | mV | 19.51 | ff_hot sample 8 | transistors, tia_core extracted, other blocks on the schematic |
| range_settle_ns | ≤ 200 | ns | 19.18 | ff_hot | transistors, tia_core extracted, other blocks on the schematic |
| power_high_mw | ≤ 20 | mW | 16.44 | tt gain=1 | transistors, tia_core extracted, other blocks on the schematic |
| power_goal_mw | ≤ 10 | mW | 16.41 | tt | transistors, tia_core extracted, other blocks on the schematic |
| enable_start_vbn_mv | ≤ 10 | mV | 0.0144 | ff_hot | transistors, tia_core extracted, other blocks on the schematic |
| enable_start_vbp_mv | ≤ 10 | mV | 0.003673 | ff_hot | transistors, tia_core extracted, other blocks on the schematic |
| model_zt_dbohm | ≥ 64 | dBOhm | 67.06 | ss_cold_rlow | Verilog-A model, parameters from the transistors at that corner |
| model_agreement_high_db | ≤ 1 | dB | 0.01343 | ss_cold_rlow | Verilog-A model, parameters from the transistors at that corner |
| model_bw_error_pct | -10 to 10 | % | 3.876 | ff_cold_rhigh | Verilog-A model, parameters from the transistors at that corner |
| model_bw_error_high_pct | -10 to 10 | % | 4.351 | ff_cold_rhigh | Verilog-A model, parameters from the transistors at that corner |
| model_pulse_error_ns | -0.3 to 0.3 | ns | 0.08633 | ss_cold_rlow | Verilog-A model, parameters from the transistors at that corner |
| model_pulse_error_high_ns | -0.3 to 0.3 | ns | 0.1307 | ss_cold_rlow | Verilog-A model, parameters from the transistors at that corner |
| smoke_failures | ≤ 0 |  | 0 | tt | RTL in Icarus |
| range_glitch_mv | reported | mV | 24.62 | ff_cold_rhigh | transistors, tia_core extracted, other blocks on the schematic |
| zt_dbohm | ≥ 64 | dBOhm | 67.06 | ss_cold_rlow | transistors, tia_core extracted, other blocks on the schematic |
| bw_mhz | ≥ 200 | MHz | 486.8 | ff_hot | transistors, tia_core extracted, other blocks on the schematic |
| noise_na | ≤ 141 | nA | 76.26 | ff_hot | transistors, tia_core extracted, other blocks on the schematic |
| pulse_width_ns | 3.5 to 6.5 | ns | 5.961 | ss_cold | transistors, tia_core extracted, other blocks on the schematic |
| pm_off_deg | ≥ 45 | deg | 62.06 | ss_cold_rlow | transistors, tia_core extracted, other blocks on the schematic |
| pm_on_deg | ≥ 45 | deg | 62.06 | ss_cold_rlow | transistors, tia_core extracted, other blocks on the schematic |
| pm_active_deg | ≥ 45 | deg | 69.46 | ff_cold_rhigh | transistors, tia_core extracted, other blocks on the schematic |
| pm_buffer_deg | ≥ 45 | deg | 62.8 | ss_cold | transistors, tia_core extracted, other blocks on the schematic |
| startup_ns | ≤ 200 | ns | 177.6 | ss_cold | transistors, tia_core extracted, other blocks on the schematic |
| dac_span_up_mv | ≥ 45 | mV | 63.95 | ss_cold_rlow | transistors, tia_core extracted, other blocks on the schematic |
| dac_span_down_mv | ≥ 45 | mV | 80.22 | ss_cold | transistors, tia_core extracted, other blocks on the schematic |
| dac_step_mv | reported | mV | 7.353 | ff_hot | transistors, tia_core extracted, other blocks on the schematic |
| cal_offset_mv | ≤ 15 | mV | 7.89 | ff_hot sample 1 | transistors, tia_core extracted, other blocks on the schematic |
| raw_offset_mv | reported | mV | 20.59 | ff_hot sample 8 | transistors, tia_core extracted, other blocks on the schematic |
| cal_time_ns | ≤ 1500 | ns | 850.5 | ss_cold sample 6 | transistors, tia_core extracted, other blocks on the schematic |
| settle_ns | ≤ 200 | ns | 172.3 | ss_cold | transistors, tia_core extracted, other blocks on the schematic |
| power_mw | ≤ 20 | mW | 16.41 | tt | transistors, tia_core extracted, other blocks on the schematic |
| pd_current_ua | ≤ 5 | uA | 0.00318 | ff_hot temp=85 | transistors, tia_core extracted, other blocks on the schematic |
| function_tt | ≥ 64 | dBOhm | 69.07 | tt | transistors, tia_core extracted, other blocks on the schematic |
| function | ≥ 64 | dBOhm | 66.99 | ss_cold_rlow | transistors, tia_core extracted, other blocks on the schematic |
| model_agreement_db | ≤ 1 | dB | 0.008256 | tt | Verilog-A model, parameters from the transistors at that corner |
| walk_ns | reported | ns | 0.7957 | ss_cold_rlow | Verilog-A model, parameters from the transistors at that corner |
| logic_failures | ≤ 0 |  | 0 | tt | RTL in Icarus and Verilator |
| logic_reset_unknown | ≤ 0 |  | 0 | tt | RTL in Icarus |
| flow_violations | ≤ 0 |  | 0 | tt | routed logic, OpenSTA |
| flow_setup_slack_ns | ≥ 0 | ns | 1.825 | tt | routed logic, OpenSTA |
| flow_hold_slack_ns | ≥ 0 | ns | 0.1552 | tt | routed logic, OpenSTA |

Rows from the logic's benches and its flow are run once, at the place of tt in the table. The flow times its own slow (ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) libraries with a 5% derate and reports the worse, with the recovery and removal checks of the asynchronous clears counted in. The calibration rows draw 10 fixed mismatch seeds at each corner. pd_current_ua is taken at 85 °C at every corner. raw_offset_mv, dac_step_mv, walk_ns, the recovery times and range_glitch_mv are reported and have no limit. `make crossings` (doc/crossings.md, at commit 0b2ef9c) runs every bench but the model's, in both ranges, calibration, power-down and recovery included, at six points outside these corners: ss and ff at 1.62 V and 85 °C with either resistor corner, and tt at -40 and 85 °C. At these six points every row of the specification holds, and so does every project row but one: the high range's transimpedance with a steady 10 µA input at ff, 1.62 V, 85 °C with resistors low (71.30 dBΩ against 72 dBΩ), which stays in signoff/pending. The high range's transimpedance with the input dark (72.22 dBΩ there), its 1.5 mA pulse at ss, 1.62 V, 85 °C with resistors low (6.34 ns) and vbp's start at enable (at most 0.007 mV) are met at those points, where the previous core missed them. power_goal_mw, a stretch row, misses at every point. The other points of the supply, temperature and resistor ranges are not run by `make crossings`. In runs at some of them, not kept in the project, the high range failed its own 1.5 mA pulse row at ss and 1.98 V with resistors low, and its transimpedance with 10 µA at the tt point given under Operating range.

## Transimpedance and bandwidth

![Transimpedance against frequency at the five corners, in both ranges](plots/transimpedance.png)

In the low range the transimpedance is flat to beyond 100 MHz at every corner and falls through 64 dBΩ near 1 GHz. In the high range RF1b (3.85 kΩ at tt, as the model bench reads its extracted device) is in series with RF1a (2.93 kΩ), and the transimpedance is 7 dB higher with less than half the bandwidth. Both are lowest at ss_cold_rlow, where the poly resistors are at their low corner. The high range's bandwidth is least at ff_hot, where the open switch's midpoint and RF1b's capacitances set the upper poles (about 150 to 210 fF on the midpoint and 76 fF across RF1b, as the model bench fits them at tt). That coupling across RF1b is the switch's own drain and source metal. Designed capacitance added across RF1b lowered the high range's bandwidth in scratch runs, so none is added, and bw_high_mhz on the extracted core guards it. The range switch is a transmission gate of 110 µm nfet and 220 µm pfet across RF1b, with its drive inverters on the core's supply. Simulated alone, it measures 69.6 Ω at ss_cold and ss_cold_rlow, 17.7 Ω at tt and 8.5 to 11.8 Ω at the ff corners (`switch_on_ohm`). In the low range it makes up 0.3 to 2.7% of RF1 (`switch_share_pct`). The design review's own runs of the switch at ss, -40 °C and 1.60 to 1.62 V found 65 to 83 Ω with the midpoint at 0.78 V and up to 129 Ω at 0.85 V. These figures are from the model bench in the CI run of commit 0b2ef9c. The plots of this datasheet were made by `make plots` (tools/datasheet_plots.py). It runs each bench's own deck through `signoff sim`, with tia_core extracted from its layout, and this plot comes from the ac bench at each corner with gain low (solid) and high (dashed). The plots and the core's picture were made by `make plots` on the design of commit 0b2ef9c, which later commits change only in the pulse bench's handling of a pulse too late for its window and in documents.

## Large signals and walk

![vout for 5 ns pulses of 1 µA, 100 µA, 500 µA and 1.5 mA at tt](plots/pulses.png)

Small inputs keep the amplifier linear. Between 100 and 500 µA the output saturates, about 620 mV above its rest level at tt, and the active path sinks the rest of the input current, so the 1.5 mA pulse keeps the width of the input within the limits of the specification (3.5 to 6.5 ns at half swing). The plot is the pulse-train bench's deck at tt in the low range, run by `make plots`.

After the 1.5 mA pulse the clamp's source (va) climbs back to its rest level, and the clamp's capacitance from x to va (about 150 fF) would push that charge into the input as a second, smaller pulse. A 150 fF capacitor from the active inverter's input, whose swing is opposite to va's, returns it. The rebound, the largest rise of vout above the higher of its base and its lowest level so far, from the trailing half-height crossing to 40 ns after it, is at most 2.4 mV in the low range (limit 5 mV, at ss_cold_rlow) and 2.0 mV in the high range (limit 10 mV, at ff_cold_rhigh), against 0.7 to 0.9 of a 10 µA echo before the neutraliser. vout then stays within 5 mV of its base 1.4 to 3.1 ns after the trailing crossing in the low range and 2.6 to 3.8 ns in the high range (pulse bench, CI run of commit 0b2ef9c). The undershoot after the pulse is recorded by `make pulses`.

In the high range x returns from limiting through more resistance, so the trailing edge of the 1.5 mA pulse comes later: the pulse is 5.93 ns wide at tt and 6.23 ns at ss_cold_rlow against the low range's 5.79 and 5.95 ns (pulse bench, CI run of commit 0b2ef9c). The clamp is 480 µm wide, CF spans RF1a alone and the active driver is 72 µm for that recovery; the attempts that led there are in doc/failures.rst.

gain is a between-shots control. A change of gain with en high moves vout to its new level within 19.2 ns over the five corners (`range_settle_ns`), and on the way vout moves by up to 25 mV from its settled level (`range_glitch_mv`, 7.9 to 24.6 mV, range bench in the same CI run). The switch's gate drivers are long-channel devices that slow its gate edges, which keeps that excursion to about a third of what fast edges gave. A change during an echo would add that excursion to the echo, so gain should change between shots.

![Threshold-crossing time against peak current, on the model at tt](plots/walk.png)

Walk is taken on the Verilog-A model with its parameters from the transistors at the same corner. The threshold is fixed at 1 mV above the resting vout, which the 1 µA pulse crosses, and each pulse is 5 ns at half height with 1 ns edges. The crossing moves earlier by 0.64 ns from 1 µA to 1.5 mA at tt in the low range (the model bench's `walk_ns` in the CI run of commit 0b2ef9c, from 0.59 ns at ff_cold_rhigh to 0.80 ns at ss_cold_rlow), and by 0.48 to 0.71 ns in the high range. Most of it occurs below 20 µA, where the fixed threshold is a large part of the swing and is crossed late on the rising edge.

## Noise

![Input-referred noise density at tt, ss_cold_rlow and ff_hot](plots/noise.png)

The input-referred noise density is flat at 3.5 to 4 pA/√Hz over most of the 1 to 200 MHz band (shaded) and rises above it where the loop gain falls. The noise row integrates it over that band at codes 0, 16 and 31 and takes the worst. In the high range the longer RF1 makes less current noise, and the integrated figure is 34.2 to 48.5 nA over the five corners (`noise_high_na`, limit 100 nA) against 53.9 to 76.3 nA in the low range (limit 141 nA, noise bench, CI run of commit 0b2ef9c). ngspice's .noise is a small-signal analysis about the operating point, so the figure holds for the amplifier between pulses and with the calibration clock stopped.

## Offset and calibration

![Output offset before and after calibration over 100 seeds](plots/offset.png)

The amplifier's output DC (vo) is trimmed onto the replica level (vrep) by the comparator and the SAR logic, with one code for each range. Before calibration the offset is mostly systematic. The second stage needs the first stage's output 39 to 110 mV above the trip point, and the first stage's gain (17.5 at ss_cold_rlow, 8.6 at ff_hot) divides that onto the input. Over 100 fixed mismatch seeds, with one request running both searches on each seed:

| Corner | Range | Mean (mV) | Sigma (mV) | Worst seed (mV) | Calibrated worst (mV) | Codes | Step at vo (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold_rlow | low | -1.92 | 4.28 | -11.78 | +5.88 | 13 to 19 | 4.59 |
| ss_cold_rlow | high | -1.46 | 4.30 | -11.39 | +6.30 | 13 to 19 | 4.48 |
| ff_hot | low | -12.23 | 3.55 | -20.52 | +8.85 | 13 to 15 | 7.22 |
| ff_hot | high | -11.65 | 3.56 | -20.00 | +9.31 | 13 to 16 | 7.28 |

These figures are from `make mismatch` at commit fb7dea1 (doc/mismatch.md, which also gives the span left at each end of the trim range and the split of the systematic part), on the core before its neutraliser, its wider active driver and its longer RF3 and RF1b. `make mismatch` was not run on the present core. Its calibration rows at ten seeds a corner give at most 7.89 mV in the low range and 7.78 mV in the high range after calibration, and 20.6 and 19.5 mV before it (CI run of commit 0b2ef9c). The high range raises RF1 about 2.3 times and the DAC halves its current step there, so the step at vo is about 1.1 times the low range's on the present core (6.84 against 6.08 mV at tt, as the model bench fits them in the CI run of commit 0b2ef9c). The worst seed leaves at least 53.8 mV of trim range unused at either end, in either range.

## Calibration procedure

The trimmed offset holds at the supply and temperature at which the search ran. The code does not follow either, because the replica copies the first inverter alone and not the trip points of the later stages. In whole-circuit runs not kept in the project, a code found at one end of the supply or temperature range failed the specification's 15 mV limit at the other end, so cal_req must be pulsed after power-up and again after either moves. The logic keeps one code for each gain range, because the raw offset differs by range and the DAC's step is halved in the high range. Both codes are held through power-down, so en may toggle between laser shots without a new search while the supply and the temperature stay put.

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

In the calibrate bench at tt (whole circuit with tia_core extracted, the logic in d_cosim, 10 mismatch seeds, CI run of commit 0b2ef9c) done rises 850.5 ns after en, within the 1.5 µs of the specification. The searches are clocked, so the figure does not depend on the transistor corner. Before the first cal_req after power-up, trim and done are undefined.

## Power

The active supply power is 16.41 mW at tt in the low range and 16.44 mW in the high range (enable bench, `power_mw` and `power_high_mw`, limit 20 mW, CI run of commit 0b2ef9c), of which the unity-gain active inverter draws about a quarter. The project's goal of 10 mW at tt (`power_goal_mw`, a stretch row) is not met and stays in signoff/pending: at half its width the active inverter left the high range's 1.5 mA pulse at 6.48 ns on the schematic at ss_cold_rlow, against 6.5 ns, so its idle current was kept (doc/failures.rst). While en is low the headers cut every analog block's supply. The powerdown bench holds codes 0 and 31 on the DAC's inputs through the top level's kit cells and takes the supply current from a transient after the state is set. At 85 °C it reads at most 0.0032 µA over the five corners (analog blocks, headers and the kit cells of the top level). ngspice's d_cosim draws no supply current for the logic, so its leakage is taken from the OpenROAD flow's power report with the kit's ff, 100 °C, 1.95 V library: 1.416 µA in the same CI run. The sum, about 1.42 µA against the 5 µA stretch limit, is an estimate, because the two figures come from different tools and the logic's figure is at a hotter, faster corner than any of the five.

## Layout

![tia_core as drawn](tia_core_layout.png)

The core (the three-stage amplifier, RF1 in two segments with the range switch and its drive, RF3 and CF, the active inverter with its RC, the neutralising capacitor, the clamp and the replica) is drawn by layout/tia_core.py and measures 299.9 by 51.7 µm (15,504 µm², `make layout` in the CI run of commit 0b2ef9c). The four first-stage instances and the replica sit in one row (A A R A A) at one pitch, with dummies at both ends, each nfet under its pfet and in a tap ring of their own; the script stops unless the pitches are equal and the replica's centroid is the first stage's. RF1's two segments lie inside a ring, and CF's bottom plate is on the midpoint of RF1, away from the summing node. The neutralising capacitor's top plate is on the clamp node, so its bottom plate's substrate capacitance lands on ga. The picture is drawn from the built GDS by `make plots`.

signoff/core.toml runs the kit's KLayout DRC deck and Magic's full rules (zero errors), an LVS match with netgen, and the core's bandwidth row on the extracted netlist; every row of the performance table simulates the core extracted with capacitance. Neither DRC deck that signoff runs checks antenna or density rules, and the core is not a finished tile. `make layout` runs Magic's antenna check with the kit's partial-ratio rules, which reports no violation on the core. tests/test_antenna.py shows that it catches a met3 comb planted on the range input's gates, about 2,500 times their gate area, and that it passes a large met2 plate on the same track, which reaches the gates only through met3 and so is not yet joined to them at the met2 etch.

DRC and LVS do not see current density either. Every contact, via stack and track is sized from the operating-point current of its device at ff_hot in both ranges, dark and with the absolute maximum average input of 100 µA (`make currents`), and the drawing script stops when any of them carries more than the kit's average-current limit at 90 °C. Each met1 strip is measured from its via1 column. The vdda and vss rails are sized for a feed at their middle pin or at either end, so the top may feed them at any of those. The worst in the final core, as `make layout` printed it:

| Layer | Worst current | Limit | Where |
|---|---|---|---|
| mcon | 0.101 mA a contact | 0.36 | third-stage nfet source strip |
| via1 | 0.282 mA a via | 0.29 | RF3's head |
| via2 | 0.446 mA a via | 0.48 | a tap of the vo track |
| met1 | 2.527 mA/µm | 2.8 | third-stage nfet source strip |
| met2 | 2.784 mA/µm | 2.8 | va track |
| met3 | 6.757 mA/µm | 6.8 | vss rail, fed at an end |

via3 and met4 carry no operating current (capacitor plates only). Capacitance-only extraction leaves out the wires' resistance. `make rc` runs the ac and offset benches at tt in both ranges with the core extracted with resistance too. It was run on the design of commit adff4fa, before the neutraliser and the longer RF3 and RF1b, and not again since, against the same benches with capacitance alone:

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

model/tia_frontend.va is a continuous-time Verilog-A model of the analog signal path for OpenVAF, with the range as its parameter high. It holds the amplifier as a gain with a real pole, a pole-zero doublet and a second-order section and a tanh limit; RF1 as its two segments with the range switch's on or off resistance across RF1b, the midpoint's capacitance, CF across RF1a and the open switch's capacitance across RF1b, as the core draws them; the summing node's capacitances and the clamp's rest conductance; the active path that sinks large currents; the trim DAC as a current of (code - 16) steps; a buffer with a second-order section; and power-down. The model bench fits one card a range at each corner from runs of the transistors (an open-loop run broken at the first-stage gate, RF1's extracted segments and the switch simulated alone, a static sweep of x, a 1.5 mA pulse and the DAC's end codes) and then compares the model's transimpedance, -3 dB frequency and 1.5 mA pulse width with those of the closed-loop transistors. The amplifier's drive saturates at the input excursion that the static sweep gives, and the clamp's drive lags by the active path's time constant, fitted from ga in the pulse run, so the model releases after limiting as the transistors do. The limited swing and the DAC step are fitted from the same transistor runs. The step agrees within 0.2% and the swing lies 1 to 5% below the transistors', so neither is an independent comparison. The parameters and their sources are listed in model/README.md.

The model bench of the CI run of commit 0b2ef9c compares the model with the transistors at each corner, in each range:

| Corner | Range | Error at 1 MHz (dB) | Error at the -3 dB frequency (dB) | Bandwidth, model / transistors (MHz) | Limited swing, fitted / transistors (mV) | 1.5 mA width, model / transistors (ns) | Walk (ns) |
|---|---|---|---|---|---|---|---|
| tt | low | 0.0083 | 0.051 | 731.7 / 745.3 | 611 / 623 | 5.78 / 5.80 | 0.639 |
| tt | high | 0.0061 | 0.057 | 339.7 / 344.2 | 621 / 632 | 5.89 / 5.93 | 0.548 |
| ss_cold | low | 0.0019 | 0.102 | 722.7 / 733.6 | 570 / 584 | 6.00 / 5.95 | 0.686 |
| ss_cold | high | 0.0089 | 0.128 | 313.9 / 320.5 | 581 / 594 | 6.28 / 6.18 | 0.623 |
| ss_cold_rlow | low | 0.0009 | 0.035 | 741.2 / 738.8 | 432 / 439 | 6.04 / 5.95 | 0.796 |
| ss_cold_rlow | high | 0.0134 | 0.061 | 317.0 / 313.8 | 446 / 452 | 6.36 / 6.23 | 0.715 |
| ff_cold_rhigh | low | 0.0012 | 0.138 | 560.1 / 539.2 | 683 / 721 | 5.41 / 5.49 | 0.589 |
| ff_cold_rhigh | high | 0.0007 | 0.219 | 349.0 / 334.4 | 694 / 725 | 5.45 / 5.55 | 0.481 |
| ff_hot | low | 0.0043 | 0.092 | 498.3 / 486.2 | 572 / 588 | 5.62 / 5.66 | 0.761 |
| ff_hot | high | 0.0037 | 0.103 | 221.2 / 227.0 | 584 / 597 | 5.70 / 5.77 | 0.642 |

The model's -3 dB frequency is within 4.4% of the transistors' in both ranges (rows model_bw_error_pct and model_bw_error_high_pct, limit 10%), and its 1.5 mA pulse within 0.14 ns of theirs (rows model_pulse_error_ns and model_pulse_error_high_ns, limit 0.3 ns). Walk is taken on the leading edge at a fixed threshold.
