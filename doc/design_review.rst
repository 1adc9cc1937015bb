Design review
=============

The plan was reviewed before any design work by readers who had only the
specification and the plan. Each finding below is a failing case that was
worked on paper, with its severity, the fix taken into the design, and the
bench or run that shows it closed or still open. A second reading of the plan
(S1 to S3) came later and was checked against the first-cut circuit.

"Covered by" names the bench of ``signoff/tia.toml`` and its printed figure.
Figures are from the schematic with estimated wire loads. The status of every
row at every corner is in the signoff report, and rows still open are listed
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R01
     - serious
     - With equal buffer resistors the buffer gains -A/(A+2), 1.1 dB low, and
       RF1 is lowest at res low and -40 °C, so the transimpedance falls to
       62.9 to 63.8 dBΩ.
     - Buffer feedback resistor 1.83 times its input resistor, because at
       ss_cold the buffer's inverter gain is far below the plan's, and 1.15
       lost 3 dB there. RF1 of 2.58 kΩ.
     - ac (``zt_dbohm``, ``buffer_gain_db``) at every corner. A scratch run at
       ss, res low and -40 °C gave 64.3 dBΩ; the crossing is not yet a kept
       run
   * - R02
     - serious
     - A main loop gain near 28 puts the crossover near 3 GHz, among the
       inverter poles, for 0 to 30° of margin.
     - Simulation overrode the plan. The loop gain scales with gm2 RF3 and
       spreads by 15 dB over the corners (27.5 dB at tt, 12.6 dB at ss_cold),
       so a gain near 10 everywhere is not possible with inverters. A 53 fF
       capacitor across RF1 adds a zero near 1.2 GHz instead.
     - loop (``pm_off_deg``, ``pm_on_deg``)
   * - R03
     - serious
     - The active loop has a gain of A1 A2, not 1, and the clamp moves the
       input pole into the GHz range. A probe at fb alone hides poles inside
       the active loop.
     - The active inverter carries its own dominant pole. Margin measured at
       the first-stage gate over a fine DC sweep, and at the clamp.
     - loop (``pm_on_deg``, ``pm_active_deg``), pulse at every corner. At
       ss_cold the active loop stays below unity gain wherever the clamp
       conducts (largest gain -18.7 dB), so it has no crossover. The loop
       bench then prints 180° with ``active_gain_max_db`` beside it
   * - R04
     - serious
     - A 4.0 mV step spans only 42 mV at -40 °C.
     - Step of 5.0 mV at 27 °C rather than 4.4 mV, because the amplifier's
       gain also falls at ss_cold. Repeated unit devices, drains held near one
       voltage whichever way a unit is steered.
     - dac (``span_up_mv``, ``span_down_mv``) at ss_cold
   * - R05
     - serious
     - The reference noise adds coherently over every DAC unit, 90 to 130 nA
       at code 0 or 31, while a noise run at code 16 sees none of it.
     - Bias lines filtered at the DAC. Noise run at codes 0, 16 and 31.
     - noise (``in_rms_na``, worst of the three codes)
   * - R06
     - serious
     - Buffer resistors of 5 kΩ alone give 121 nA at ff_hot.
     - Buffer resistors near 1.2 kΩ, buffer current 1.5 mA.
     - noise, output taken at vout
   * - R07
     - serious
     - The buffer loop closes inside its cell, so its margin cannot be
       measured.
     - Summing node brought out as vg and vf and joined in the level above.
     - loop (``pm_buffer_deg``)
   * - R08
     - serious
     - A plain offset-binary split moves 31 units between codes 15 and 16.
     - Sign-magnitude decode, one unit per step, vbp mirrored from the vbn
       branch.
     - dac (steps 15 to 16 and 16 to 17), calibrate
   * - R09
     - serious
     - A pulse with pw = 5 ns is 6 ns at half height, so limiting widens the
       output past 6.5 ns by construction.
     - Input 5 ns at half height (4 ns flat, 1 ns edges), width taken at half
       the limited swing.
     - pulse (``width_ns``)
   * - R10
     - serious
     - The headers follow en at once while the logic sees it 20 to 40 ns later,
       so bits can be decided on a dying or restarting amplifier.
     - Search-valid flag cleared asynchronously by en low, released
       synchronously, gating samples and done. An aborted search stays
       pending.
     - smoke (``smoke_failures``), cases with en falling during a search
   * - R11
     - minor
     - cal_req while en is low resets the code and the request is lost.
     - Request latched, search starts 16 cycles after en rises.
     - smoke (``smoke_failures``), a request while disabled
   * - R12
     - minor
     - There is no power-up reset, and a synchronised cal_req needs the clock.
     - cal_req is an asynchronous reset with synchronous release.
     - smoke (``smoke_failures``), reset with the clock stopped
   * - R13
     - minor
     - cmp decays to mid-rail into always-on logic while the comparator is off.
     - Pull-down on cmp from en_b in the always-on domain.
     - enable (``pd_current_ua``)
   * - R14
     - minor
     - A start-up device that never releases still passes the start-up time.
     - The startup bench prints the settled current and the start-up device's
       current.
     - startup
   * - R15
     - minor
     - d_cosim draws no supply current, and a running clock costs about 14 µA
       in power-down.
     - SAR registers clocked only while a request is pending or a search runs.
     - smoke (``smoke_failures``), code held with no register clock while en
       toggles. The logic's leakage estimate waits for the flow
   * - R16
     - minor
     - Bandwidth is lowest at ss, 85 °C and res high, not at ss_cold.
     - Bandwidth budget carried at that crossing.
     - crossing run of ac, still open
   * - R17
     - minor
     - The buffer's pull-down has no gate drive while its supply is off.
     - en_b comes from tia_power in the always-on domain.
     - enable
   * - R18
     - minor
     - m= shares one mismatch draw and overstates the raw offset.
     - Repeated instances or single wide devices, no m= anywhere.
     - calibrate; netlists read for m= by the before-stop check
   * - R19
     - minor
     - A start-up time on a slow ramp has no time reference.
     - Counted from the end of the ramp.
     - startup
   * - R20
     - minor
     - The CI time sums were wrong and left out the logic flow.
     - Corrected.
     - wall time of the CI run, recorded in the README
   * - R21
     - minor
     - A PTAT step cannot be about 3 mV at every temperature.
     - None in the first cut, because the ±45 mV span binds. The step is
       printed at every corner.
     - dac (``step_mv``)
   * - R22
     - minor
     - v2 cannot swing to the rail in limiting, because RF3 ties it to vo.
     - The active path is driven by what inv2 sources into RF3.
     - pulse
   * - S1
     - serious
     - After a long power-down the filtered DAC bias lines start fully
       discharged, and at code 0 and ss_cold they need about 145 ns on top of
       80 ns for headers and start-up, past the 200 ns enable limit. A short
       power-down in the bench hides it.
     - Both filter lines are discharged while en_b is high, and vddr is
       discharged too, so every enable starts from one state. The vbp filter
       is bypassed during a start window timed from the reference current.
       The vbn filter is made fast (pole near 12 MHz), because no switch
       conducts near 1 V at ss and 1.62 V.
     - startup (from the discharged state), enable (``settle_ns``, and the rows
       of the project's own ``enable_start_vbn_mv`` and ``enable_start_vbp_mv``,
       which hold the lines at each enable to their state after a long
       power-down)
   * - S2
     - serious
     - A 10 ns drop of en between two clock edges aborts a search, but the
       synchroniser never samples the low, so the restarted search skips the
       320 ns settling wait.
     - en synchroniser and wait counter cleared asynchronously by en low.
     - smoke (``smoke_failures``, a row of the project's own), 10 ns drops
       of en between two edges
   * - S3
     - serious
     - en falling at the edge that ends a search can leave done low with no
       request pending.
     - Last bit captured one cycle before done, the valid flag gates only done
       at completion, pending derived from done, other search state cleared at
       each start.
     - smoke (``smoke_failures``), en falling before the edge that ends the
       last decision and before the finish cycle

Departures from the plan
------------------------

Simulation of the first cut overrode the plan in the places below. Each was
found in ``signoff sim`` runs of the benches named, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Plan
     - Simulated design and reason
     - Bench
   * - Main loop gain near 10 at every corner
     - 27.5 dB at tt and 12.6 dB at ss_cold. The inverters starve at ss,
       1.62 V and -40 °C, so every stage is sized there, and a 53 fF capacitor
       across RF1 holds the margin at tt and ff_hot.
     - loop, ac
   * - Buffer resistor ratio near 1.15
     - 1.83, with a buffer gain of -1.4 at tt, so the transimpedance holds at
       ss_cold.
     - ac (``buffer_gain_db``)
   * - DAC step of 4.4 mV at 27 °C
     - 5.0 mV, so the span holds 45 mV at ss_cold, where the loop gain is
       lowest.
     - dac
   * - Bias 20 µA, DAC up to 35 µA
     - Bias 87 µA and DAC 63 µA at tt, both steady, because off units are
       steered to a dump node and each bias line carries 33 µA.
     - enable (``power_mw``)
   * - Comparator 50 µA during a search
     - 30 µA at tt, of which 22 µA is the steady preamplifier added against
       kickback.
     - calibrate
   * - Core 5.6 mA
     - 4.9 mA at tt and 13.8 mA at ff_hot. Active power is 11.9 mW at tt
       against the 20 mW limit, which holds at tt alone.
     - enable
