# crossing_zt_high, attempt 4: RF3 doubled

The core of attempt 1 with RF3 at l=3 instead of l=1.5 (about 1.2 kΩ instead of 620 Ω), taking attempt 3's lever further. Everything else is as in attempt 1, redrawn and extracted.

| Figure | Point | Value | Limit |
|---|---|---|---|
| zt_high_dbohm | ff, 1.62 V, 85 °C, resistors low | 71.64 dBΩ | at least 72 |
| bw_high_mhz | ff, 1.62 V, 85 °C, resistors low | 393.2 MHz | at least 200 |
| pulse_width_high_ns | ss, 1.62 V, 85 °C, resistors low | 6.136 ns | 3.5 to 6.5 |
| pulse_rebound_high_mv | ff_cold_rhigh | 3.76 mV | at most 10 |

At ff_cold_rhigh the main loop kept only 39.5° with the active path on in the high range (pm_on_high_deg, limit 45°) and the active loop 43.3° (signoff sim of loop at ff_cold_rhigh), and at ss_cold_rlow the low range's output rebounded by 11.8 mV after the 1.5 mA pulse (limit 5 mV), with 0.81 dB of peaking in its transimpedance. The runs were those of attempt 3 plus the loop bench at ff_cold_rhigh, from a copy of commit 5f8bb4b with the one change.

The transimpedance still misses by 0.36 dB, and the loop gain that RF3 adds at 85 °C costs the phase margin at ff_cold_rhigh, where the loop gain is highest. RF3 alone cannot close the crossing.
