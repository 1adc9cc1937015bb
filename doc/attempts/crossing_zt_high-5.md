# crossing_zt_high, attempt 5: RF3 and RF1b together

The core of attempt 1 with RF3 at l=2.2 (as in attempt 3) and RF1b at l=15.5 instead of l=12 (3.85 instead of 3.05 kΩ). The higher loop gain from RF3 raises the high range's bandwidth at ff_hot, and the longer RF1b spends that bandwidth on transimpedance. This is the core of commit 4908c3c and later, redrawn and extracted.

| Figure | Point | Value | Limit |
|---|---|---|---|
| zt_high_dbohm | ff, 1.62 V, 85 °C, resistors low | 72.22 dBΩ | at least 72 |
| bw_high_mhz | ff, 1.62 V, 85 °C, resistors low | 275.4 MHz | at least 200 |
| pulse_width_high_ns | ss, 1.62 V, 85 °C, resistors low | 6.336 ns | 3.5 to 6.5 |
| pulse_rebound_high_mv | ff_cold_rhigh | 2.03 mV | at most 10 |

At the lock's corners the high range read 74.59 dBΩ and 227.2 MHz at ff_hot and 73.91 dBΩ and 314.1 MHz at ss_cold_rlow, and at ff_cold_rhigh the main loop kept 50.8° with the active path on and the active loop 54.5° (pm_on_high_deg and pm_active_high_deg, limit 45°). A variant with RF3 at l=2 and RF1b at l=16 gave 72.23 dBΩ, 55.2° and 59.1° but only 208.1 MHz at ff_hot, so the bandwidth's margin was kept in place of the phase margin's. The runs were those of attempt 3 plus the loop bench at ff_cold_rhigh, and the rebound is from `signoff sim signoff/tia.toml pulse` at the five corners at commit 4908c3c.

The row is met, by 0.22 dB. The phase margin at ff_cold_rhigh in the high range falls from 71.6° to 50.8° for it.
