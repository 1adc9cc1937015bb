# tia_frontend

tia_frontend.va is a behavioural model of tia_analog at code 16 and at any other trim code, compiled by `make model` with OpenVAF into build/model/tia_frontend.osdi. It is continuous time only. The three-stage amplifier is a gain a0 with three real poles, driving vo through a tanh limiter of height vsat. RF1 with CF closes the loop onto the summing node x. The node carries the capacitance cin, a Miller part cmiller that fades above fmiller, and a conductance gin. gin is the clamp's conduction at rest, which the active inverter enlarges by driving the clamp's source against x (34 µS at tt, a tenth of 1/rf1, which lowers the transimpedance by 0.6 %). The APD's 470 fF is placed outside the model, as in every testbench. The buffer is an inverting gain gbuf with one pole, fitted with the 200 fF load in place.

Large photocurrents are sunk at x by the active path, which conducts once the amplifier's input excursion passes vsat/a0, so the output swing saturates and the input stays within a few hundred millivolts. The trim DAC is a current into x of (code - 16) steps, scaled so that one step moves vo by dac_step_mv. While en is low, vo and vout are pulled to vss and the model has no transimpedance.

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

Every parameter is fitted by benches/model.py to transistor runs of tia_analog at one corner, with tia_core extracted from its layout. No parameter of the amplifier or the feedback network is taken from the closed-loop transimpedance that the model is judged against.

The amplifier comes from an open-loop run at code 16. A zero-volt source between x and the first-stage gate carries a 1 V ac drive, and the clamp is tied to the gate side, so the operating point is the closed loop's and every stage is loaded as in the loop. The gate's impedance is high beside that of x, so the drive lands on the gate and the ratio -vo/vin is the loaded forward gain. The source's own current is the input admittance of the gate and the clamp together. With RF1 known, the remaining current balance at x gives CF and the node's capacitance (the APD's 470 fF is subtracted).

RF1 is the resistor alone. The bench finds the one resistor of tia_core between vo and fb in the netlist that signoff supplies (the extracted core, so a change of its length or width in layout is seen), and simulates that device line by itself at the corner's temperature and models, its ends 20 mV apart about the closed loop's levels of vo and x.

The buffer's gain and pole come from -vout/vo of the closed-loop ac run, which is the buffer's own transfer into the 200 fF load. A 1.5 mA pulse gives vsat and gclamp, and operating points at codes 0 and 31 give dac_step_mv. The fitted card of each corner is written to model_card.spice in that run's folder.

| Parameter | Unit | Source |
|---|---|---|
| a0, fp1, fp2, fp3 | V/V, Hz | gain at 1 MHz and pole fit of -vo/vin in the open-loop run, 1 MHz to 3 GHz |
| rf1 | Ω | RF1's device alone, operating point |
| gin, cmiller, fmiller | S, F, Hz | least-squares fit of the input admittance in the open-loop run, fmiller on a grid |
| cin | F | the input admittance fit plus the node's own capacitance, less the APD |
| cf | F | least-squares fit of the current balance at x in the open-loop run |
| gbuf, fbuf | V/V, Hz | gain at 1 MHz and pole fit of -vout/vo in the closed-loop run |
| vsat | V | vout swing 2 to 5 ns into a 1.5 mA pulse, over gbuf |
| gclamp | S | x in the same window, with the current that RF1 and gin do not carry |
| dac_step_mv | mV | vo at code 0 less vo at code 31, over 31 |
| vx0, vo0, vout0 | V | operating point at code 16 |

## Model bench

The bench `model` of signoff/tia.toml runs benches/model.py once at each corner. It prints the model's transimpedance at 1 MHz (model_zt_dbohm) and its difference from the transistors' closed-loop ac run at vout (zt_error_db), both bandwidths and the difference at the transistors' -3 dB frequency (zt_error_f3_db), the trim step and the 1.5 mA pulse width of both, and the threshold-crossing walk (walk_ns).

Walk is taken on the model at a fixed threshold of 1 mV above the resting vout, for pulses of 1 µA to 1.5 mA peak, 5 ns wide at half height with 1 ns edges. It is the spread of the crossing times. The threshold lies below the 1 µA response (about 2.2 mV at the lowest transimpedance) and about five times above the output noise that 67 nA rms at the input gives at tt.

Two files are left in each run's folder for plots: zt.csv (frequency against the transistors' and the model's transimpedance in dBΩ) and walk.csv (peak current against crossing time).
