# crossing_zt_high, attempt 3: more loop gain from RF3

The core of attempt 1 with RF3, the third stage's local feedback resistor, at l=2.2 instead of l=1.5 (about 910 instead of 620 Ω). The loop gain scales with gm2 RF3, so this raises the loop gain at every corner, 85 °C included. Everything else is as in attempt 1, redrawn and extracted.

| Figure | Point | Value | Limit |
|---|---|---|---|
| zt_high_dbohm | ff, 1.62 V, 85 °C, resistors low | 71.31 dBΩ | at least 72 |
| bw_high_mhz | ff, 1.62 V, 85 °C, resistors low | 317.3 MHz | at least 200 |
| pulse_width_high_ns | ss, 1.62 V, 85 °C, resistors low | 6.286 ns | 3.5 to 6.5 |
| pulse_rebound_high_mv | ff_cold_rhigh | 1.87 mV | at most 10 |

At the lock's corners the high range read 73.51 dBΩ and 271.8 MHz at ff_hot and 72.86 dBΩ and 376.2 MHz at ss_cold_rlow. The runs were those of attempts 1 and 2, from a copy of commit 5f8bb4b with the one change.

The transimpedance gains 0.43 dB and misses by 0.69 dB, while the bandwidth, the pulse width and the rebound all improve. The peaking at the crossing rises to 0.32 dB. The higher loop gain is the right lever, so the next step takes RF3 further while the phase margin at ff_cold_rhigh allows it.
