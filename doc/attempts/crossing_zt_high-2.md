# crossing_zt_high, attempt 2: RF1b longer

The core of attempt 1 with RF1b at l=15 instead of l=12 (3.8 instead of 3.05 kΩ), so that the high range's feedback resistance is 12.6% larger. Everything else is as in attempt 1, redrawn and extracted.

| Figure | Point | Value | Limit |
|---|---|---|---|
| zt_high_dbohm | ff, 1.62 V, 85 °C, resistors low | 71.65 dBΩ | at least 72 |
| bw_high_mhz | ff, 1.62 V, 85 °C, resistors low | 231.4 MHz | at least 200 |
| pulse_width_high_ns | ss, 1.62 V, 85 °C, resistors low | 6.518 ns | 3.5 to 6.5 |
| pulse_rebound_high_mv | ff_cold_rhigh | 0.37 mV | at most 10 |

At the lock's ff_hot corner the high range's bandwidth fell to 187.5 MHz (limit 200 MHz), with 74.24 dBΩ; at ss_cold_rlow it read 73.51 dBΩ and 240.6 MHz. The runs were those of attempt 1 plus `signoff sim signoff/tia.toml ac --corner ff_hot,ss_cold_rlow --at gain=1`, from a copy of commit 5f8bb4b with the one change.

The transimpedance gains 0.77 dB and still misses by 0.35 dB, while the bandwidth at ff_hot and the pulse width at ss, 85 °C both fail. Reaching 72 dBΩ this way needs about 27% more RF1b, which would lower the bandwidth at ff_hot further.
