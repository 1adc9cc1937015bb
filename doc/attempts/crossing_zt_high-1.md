# crossing_zt_high, attempt 1: neutralised clamp with a wider active driver

The core of commit 7d829d4: a 150 fF capacitor from ga to the clamp node returns the clamp's charge after limiting, the active path's resistor is two in parallel with 0.72 pF at ga, and the active driver nfet is 72 µm instead of 64 µm, so the high range's 1.5 mA pulse recovers in time at ss.

| Figure | Point | Value | Limit |
|---|---|---|---|
| zt_high_dbohm | ff, 1.62 V, 85 °C, resistors low | 70.88 dBΩ | at least 72 |
| bw_high_mhz | ff, 1.62 V, 85 °C, resistors low | 259.6 MHz | at least 200 |
| pulse_width_high_ns | ss, 1.62 V, 85 °C, resistors low | 6.466 ns | 3.5 to 6.5 |
| pulse_rebound_high_mv | ff_cold_rhigh | 0.37 mV | at most 10 |

The runs were `signoff sim signoff/tia.toml ac --corner ff_hot --at vdd=1.62 --at gain=0,1`, `signoff sim signoff/tia.toml pulse --corner ss_cold_rlow --at temp=85 --at gain=0,1` and `signoff sim signoff/tia.toml pulse --corner ff_cold_rhigh --at gain=0,1`, on the extracted core.

The transimpedance misses by 1.12 dB, 0.44 dB more than the core before the neutraliser (71.32 dBΩ). At this point the amplifier's loop gain is least and the clamp conducts a little at rest. The active loop multiplies the clamp's conductance at x, so a wider driver, which rests va lower and the clamp nearer conduction, costs transimpedance here while it shortens the pulse at ss. The width and the rebound are met.
