# tia_frontend

tia_frontend.va is a behavioural model of tia_analog at code 16 and at any other trim code, in either gain range, compiled by `make model` with OpenVAF into build/model/tia_frontend.osdi. It is continuous time only. The amplifier is a gain a0 with a real pole, a pole-zero doublet and a second-order section, driving vo through a tanh limiter of height vsat. Its drive is itself limited by a tanh at the input excursion elim, as the first stage limits at its rail. The feedback network closes the loop onto the summing node x. It holds RF1a from x to a midpoint, RF1b from the midpoint to vo, the range switch across RF1b, the midpoint's capacitance cmid to vss, CF across RF1a, from the midpoint to x, as the core draws it, and cb across RF1b (the open switch and its wiring, 68 to 69 fF; the closed switch hides it in the low range). The node carries the capacitance cin, a Miller part cmiller that fades above fmiller, and a conductance gin. gin is the clamp's conduction at rest, which the active inverter enlarges by driving the clamp's source against x. The APD's 470 fF is placed outside the model, as in every testbench. The buffer is an inverting gain gbuf with a second-order section, fitted with the 200 fF load in place.

Large photocurrents are sunk at x by the clamp, so the output swing saturates and the input stays within a few hundred millivolts. The clamp's drive is the input excursion plus the fall of its source, which the active inverter pulls down as x rises. That fall follows the inverter's gate, modelled as the excursion limited at eactive and lagged by tactive, and is at most dclamp, limited at esource. The clamp conducts as the square of its drive above eclamp over the width wclamp and linearly with the slope gclamp beyond it. Because of the lag, x overshoots as a 1.5 mA pulse rises (by about 0.25 V at ff_cold_rhigh), as the transistors' x does, and the source stays down as the pulse ends, so x is back at rest as the input current reaches zero. With a static clamp driven by the excursion alone, the model's 1.5 mA pulse was 0.32 ns (low range) and 0.43 ns (high range) wider than the transistors' at ff_cold_rhigh. Without the limit at elim, a 1.5 mA pulse drove the amplifier's poles about six times past the output's limit, and the model's pulse came out 0.25 to 0.66 ns wider than the transistors' (design review, R71). The trim DAC is a current into x of (code - 16) steps, scaled so that one step moves vo by dac_step_mv. While en is low, vo and vout are pulled to vss and the model has no transimpedance.

## Ranges

The range is the parameter high. The bench writes both cards to model_card.spice as frontend (high=0) and frontend_high (high=1). Each card is fitted to its own range's runs. In the runs of the model bench at the five corners on commit 170b4a0 (`signoff sim signoff/tia.toml model --corner C -j 2`), a0, gin, cin, vsat and the rest levels vx0, vo0 and vout0 agree between the ranges within 2.2 %, fp1 within 6 %, dac_step_mv within 3.5 % and elim within 5.7 %. The clamp's knee agrees within 5.7 % in gclamp and 4.9 % in wclamp, and eclamp is the same or one or two 2.5 mV steps of its grid apart. tactive is the same in both ranges, and so is eactive except at ff_hot (12 % higher in the high range). esource and dclamp agree within 8.5 %. The ranges differ in the upper pair (fp2 14 to 23 % higher in the high range, qp2 up to 12 % higher), in the Miller part (cmiller 1 to 11 % less in the high range at four corners and 1.5 % more at ff_cold_rhigh, fmiller 3 to 25 % apart) and in cmid (7 and 13 % more in the high range at tt and ss_cold_rlow, 4 to 35 % less at the other three corners). cf and cb are one fit shared by both cards.

A rest current of (vo0 - vx0) over the range's DC feedback resistance is sunk at x, so the model rests exactly at vx0 and vo0. It is 0.35 to 0.63 µA in both ranges (0.04 µA at ff_cold_rhigh).

| Range | high | Switch across RF1b | Midpoint |
|---|---|---|---|
| low | 0 | ron, so RF1b is nearly shorted | cmid includes the closed switch's channel |
| high | 1 | roff | cmid of the open switch's junctions, which adds a zero near 1 GHz |

## Ports

| Port | Direction | Function |
|---|---|---|
| x | inout | Summing node. Photocurrent flows into it, with the APD's 470 fF outside |
| vo | output | Amplifier output |
| vout | output | Buffer output, into the 200 fF load outside |
| en | input | Enable, active high, threshold at vdd/2 |
| trim4 to trim0 | input | Trim code, offset binary (16 is zero current) |
| vdd, vss | supply | Reference for the logic thresholds only |

## Parameters

Every parameter is fitted by benches/model.py to transistor runs of tia_analog at one corner in each range, with tia_core extracted from its layout. No parameter of the amplifier or the feedback network is taken from the closed-loop transimpedance that the model is judged against. A card that leaves out a parameter that the module declares, or sets one that it does not, stops the bench with an error, because the module would otherwise fill it from its default.

A zero-volt source between x and the first-stage gate opens the loop, and the clamp is tied to the gate side, so the operating point is the closed loop's. Two open-loop sweeps are run with a 1 V ac drive on the gate. In the first, x is left to the network, and the source's own current is the input admittance of the gate and the clamp together. With the feedback devices known, the current balance at x gives CF, cmid and the node's capacitance (the APD's 470 fF is subtracted). In the second, a 1 F capacitor holds x to the drive, so vo carries exactly the load that the closed loop puts on it. With x left free the network loads vo differently, and the amplifier's output resistance then makes the gain 3 % (low range) to 7 % (high range) too high at ss_cold_rlow.

A DC sweep then holds x through 1 mΩ from 0.1 V below its rest to 0.3 V above it, in 5 mV steps, with the loop opened the same way (the resistor is 1 TΩ in every other run). vo against the excursion gives elim, and the holding source's current, less what RF1, gin and the rest term carry, is the clamp's static current. A least-squares fit of a second tanh to the static transfer was tried for elim and dropped, because it ran to the end of the sweep at ff_cold_rhigh, where the output's limit alone fits as well.

The sweep and the 1.5 mA pulse run also record the active inverter's gate (ga) and output (va, the clamp's source), found by their net names in tia_core. The gate is fitted as a scale times the excursion limited at eactive and lagged by tactive, over the pulse run and the static sweep from rest to +0.3 V with half the weight each, on a grid of eactive and tactive. The source's static fall is then fitted as dclamp tanh(limited excursion / esource), on a grid of esource, with a resistance times the clamp's static current beside it. That resistance is the driver's drop under the clamp's current, which the knee takes in when it is fitted against the clamp's static drive, so it is left out of the card. A first fit took the lag from va in the pulse run directly. It was dropped because at ss_cold the clamp's current through the driver lifts va above rest in the first nanosecond while ga is already rising, so the source's limit ran to the end of its grid and the high range's width error grew to 0.86 ns. The fitted lag is 1.3 ns at ss_cold_rlow, 2.8 ns at ff_cold_rhigh and 1.7 ns at the other three corners.

The amplifier's upper poles are complex (qp2 of 0.87 to 1.0 at the five corners). Fitted as two real poles they met at one point. The doublet, between 58 and 110 MHz, comes from the active inverter's input filter, which loads v2. The buffer peaks with its own feedback (qbuf of 0.85 to 0.95), so a single pole would miss its response by 1.3 dB at 1 GHz.

RF1a, RF1b and the switch are the devices alone. The bench finds RF1's two segments in the netlist that signoff supplies (the extracted core, so a change of their length or width in layout is seen), as the resistors from fb and from vo that meet at one midpoint, and the switch as the nfet and pfet whose channel joins vo and that midpoint. Each is simulated by itself at the corner's temperature and models, its ends 20 mV apart about the closed loop's levels. The switch's gates are held at vdda and vss, closed and then open. The open switch's current is as small as its junction leakage, so the mean of the currents at its two ends is used, and a conductance below 1 nS is taken as 1 GΩ.

| Parameter | Unit | Source |
|---|---|---|
| high | | range of the card |
| a0, fp1, fdz, fdp, fp2, qp2 | V/V, Hz | gain at 1 MHz and fit of -vo/vin with x held to the drive, 1 MHz to 3 GHz |
| rf1a, rf1b | Ω | each segment alone, operating point |
| ron, roff | Ω | the switch alone, closed and open |
| cmid, cf, cb | F | fit of the current balance at x, with x left free: cx by least squares, and on a grid and then a finer one cf and cmid in the low range (given cb) and cb and cmid in the high range (given cf), twice over |
| gin, cmiller, fmiller | S, F, Hz | least-squares fit of the input admittance, fmiller on a grid |
| cin | F | the input admittance fit plus the node's own capacitance, less the APD |
| gbuf, fbuf, qbuf | V/V, Hz | gain at 1 MHz and fit of -vout/vo in the open-loop run |
| elim | V | static sweep, the excursion at which vo has made 90 % of its way to its level at +0.3 V |
| vsat | V | vout swing 2 to 5 ns into a 1.5 mA pulse, over gbuf, as the limit behind elim gives it |
| tactive, eactive | s, V | fit of ga in the 1.5 mA pulse run and the static sweep, on a grid |
| esource, dclamp | V, V | static sweep, fit of va's fall with the driver's drop beside it, esource on a grid |
| gclamp, eclamp, wclamp | S, V, V | static sweep, the current that RF1, gin and the rest term do not carry, against the clamp's static drive, fitted on a grid of eclamp and wclamp from rest to +0.3 V |
| dac_step_mv | mV | vo at code 0 less vo at code 31, over 31 |
| vx0, vo0, vout0 | V | operating point at code 16 |
| rout, vlogic | Ω, V | fixed at 10 Ω and 20 mV |

cmiller is negative where the clamp conducts at rest, because the active path's share of the input conductance then falls above its own pole.

## Model bench

The bench `model` of signoff/tia.toml runs benches/model.py once at each corner, with both ranges' transistor decks running as two ngspice processes at once. It prints the following figures for the low range, and the same with _high before the unit for the high range.

| Figure | Compared or fitted |
|---|---|
| zt_error_db, model_zt_dbohm, transistor_zt_dbohm | compared, transimpedance at 1 MHz |
| bw_error_pct, model_bw_mhz, transistor_bw_mhz | compared, -3 dB frequency (signed error of the model) |
| zt_error_f3_db | compared, at the transistors' -3 dB frequency |
| model_width_ns, transistor_width_ns | compared, 1.5 mA pulse at half its limited swing |
| width_error_ns | compared, model_width_ns less transistor_width_ns |
| walk_ns | the model alone |
| fitted_step_mv, transistor_step_mv | fitted through dac_step_mv |
| fitted_swing_mv, transistor_swing_mv | fitted through vsat |

The fitted step is within 0.2 % of the transistors'. The fitted swing is 1.1 to 2.0 % below, and 3.9 % below at ff_cold_rhigh, because x is not flat over the window in which the swing is taken.

The pulse widths in the runs on commit 170b4a0 are as follows, against the ±0.3 ns of model_pulse_error_ns and model_pulse_error_high_ns.

| Corner | Low range, model / transistors (ns) | Error (ns) | High range, model / transistors (ns) | Error (ns) |
|---|---|---|---|---|
| tt | 5.924 / 5.910 | +0.014 | 6.133 / 6.086 | +0.046 |
| ss_cold | 6.144 / 6.077 | +0.067 | 6.409 / 6.344 | +0.065 |
| ss_cold_rlow | 6.143 / 6.070 | +0.073 | 6.504 / 6.356 | +0.148 |
| ff_cold_rhigh | 5.494 / 5.568 | -0.074 | 5.527 / 5.622 | -0.095 |
| ff_hot | 5.740 / 5.766 | -0.026 | 5.824 / 5.883 | -0.059 |

walk_threshold_mv and model_off_vout_mv are printed once. Walk is taken on the model at a fixed threshold of 1 mV above the resting vout, for pulses of 1 µA to 1.5 mA peak, 5 ns wide at half height with 1 ns edges. It is the spread of the crossing times. The threshold lies below the 1 µA response (about 2.2 mV at the lowest transimpedance) and about five times above the output noise that 67 nA rms at the input gives at tt.

Files are left in each run's folder for plots: zt.csv (frequency against the transistors' and the model's transimpedance of both ranges in dBΩ), walk.csv and walk_high.csv (peak current against crossing time).
