Design review
=============

The plan was reviewed before any design work by readers who had only the
specification and the plan. Each finding below is a failing case that was
worked on paper, with its severity, the fix taken into the design, and the
bench or run that shows it closed or still open. A second reading of the plan
(S1 to S3) came later and was checked against the first-cut circuit.

"Covered by" names the bench of ``signoff/tia.toml`` and its printed figure.
Figures in R01 to R22 and S1 to S3 are from the first cut on the schematic
with estimated wire loads. Later figures are on the extracted core where they
say so. The status of every row at every corner is in the signoff report, and
rows still open are listed in ``signoff/pending``.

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
     - smoke (``smoke_failures``), cases with en falling during a search;
       logic (``logic_failures``), 12 en drops in Icarus and Verilator
   * - R11
     - minor
     - cal_req while en is low resets the code and the request is lost.
     - Request latched, search starts 16 cycles after en rises.
     - smoke (``smoke_failures``), a request while disabled; logic
       (``logic_failures``), requests while disabled and during a search
   * - R12
     - minor
     - There is no power-up reset, and a synchronised cal_req needs the clock.
     - cal_req is an asynchronous reset with synchronous release.
     - smoke (``smoke_failures``), reset with the clock stopped; logic
       (``reset_unknown``), the clock stopped low and high from power-up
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
       toggles; flow (``logic_leakage_ua``)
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

Review of the first cut
-----------------------

The first cut was run from a clean clone and again at points outside its
three corners. Each finding below (R23 to R31) is a failing case seen in a
simulation. A reading of the plan for the next two parts followed (R32 to
R40).

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R23
     - serious
     - At ss, 1.62 V, -40 °C with resistors low, startup_ns was 247.5 ns and
       dac_span_up_mv 43.5 mV, and zt_dbohm and pulse_width_ns held by 0.3 dB
       and 24 ps. At ff, 1.98 V, -40 °C with resistors high, the main-loop
       margins were 35.3° and the active loop's 43.8°.
     - Both crossings are corners of the lock (ss_cold_rlow, ff_cold_rhigh).
       The inverters moved to low-threshold devices (R24), the DAC's source
       units to a low-threshold pfet, and the vbp line's filter got faster.
     - every row of ``signoff run`` at the five corners, on the extracted
       core
   * - R24
     - serious
     - The main loop gain at 1 MHz spread from 8.8 to 29.0 dB and its
       crossover from 166 MHz to 6.0 GHz, so no CF or RF3 served both ends.
     - Every inverter of the core and the buffer uses nfet_01v8_lvt and
       pfet_01v8_lvt. A standard unit's gm spreads about 11 times from
       ss_cold to ff_cold_rhigh, a low-threshold one 2.2 times, and its
       intrinsic gain is highest where gm is lowest. The loop gain at 1 MHz
       now spans 19.4 to 25.3 dB and the crossover 731 to 1698 MHz on the
       schematic. CF is 34 fF and RF1 2.93 kΩ.
     - loop (``gain_off_1mhz_db``, ``crossover_off_mhz`` and the margins),
       ac
   * - R25
     - serious
     - The 1.5 mA pulse was 6.476 ns wide at ss_cold_rlow because the input
       node rose to 1.3 to 1.7 V before the clamp held it.
     - The active inverter is a unity-gain inverter (gain -1.12 to -1.19 at
       rest) with a driver and diode-connected load of one size: lvt nfets at
       l=0.25 and hvt pfets, so va rests 0.30 to 0.52 V below vin and the
       clamp (nfet_01v8, w=320) takes over early. A driver five times its load
       also met the width but departed from the specification's unity-gain
       inverter. On the extracted core the width is 6.15 ns at ss_cold_rlow.
     - pulse at the five corners on the extracted core, pulse_train
   * - R26
     - minor
     - After the 1.5 mA pulse vout fell 117 to 159 mV below its base at ff
       with resistors high.
     - The faster active path ends the pulse without the long tail. The
       undershoot and the time back within 10 mV are recorded by the
       pulse-train bench (``make pulses``).
     - pulse_train (``undershoot_mv``, ``recovery_ns``)
   * - R27
     - minor
     - The buffer gained +0.67 to +3.3 dB instead of 0 dB, because its
       resistor ratio of 1.83 made up for a weak inverter at the slow
       corners.
     - The buffer's inverter is low-threshold as well, so a ratio of 1.32
       (1.08 kΩ and 1.43 kΩ) gives -0.1 to +0.36 dB.
     - ac (``buffer_gain_db``)
   * - R28
     - minor
     - ``tools/setup.sh`` failed where python3 is the system's, because pip
       refuses to install into it.
     - The script makes a virtual environment (.venv) for pytest, numpy,
       gdstk and matplotlib, and every Python tool runs from it.
     - .ci/run on a clone with only the system's python3 on PATH
   * - R29
     - minor
     - The logic gates its clocks with a latch and an AND gate in RTL, which
       the flow would time as data.
     - Both gates are the kit's sky130_fd_sc_hd__dlclkp_1 in the netlist
       (a latch and an AND gate in simulation), and the constraints name
       sar_clk and cmp_clk as generated clocks.
     - flow (``violations``, ``setup_slack_ns``, ``hold_slack_ns``), logic
   * - R30
     - serious
     - The calibration rows drew their mismatch at three corners only.
     - The lock's calibration rows name all five corners. ``make mismatch``
       runs 100 fixed seeds at ss_cold_rlow and ff_hot and writes the
       offsets and the span left into ``doc/mismatch.md``.
     - calibrate at the five corners, ``make mismatch``
   * - R31
     - minor
     - The untrimmed offset is mostly systematic (-18.1 to -6.1 mV over 100
       seeds at ff_hot in the first cut).
     - Explained by the offset bench. Almost all of vo - vrep is the input
       node's shift from the replica level, because the second stage's
       pfet is four times its nfet (against two in the first stage), so it
       needs v1 40 to 110 mV above the trip point, and the first stage's gain
       (8.6 at ff_hot to 17.5 at ss_cold) divides that onto x. The drop across
       RF1 is 0.3 to 0.4 mV, from the 136 to 159 nA that the clamp conducts at
       rest below the unity-gain active inverter. The calibration trims it with
       span to spare (97 mV left below at ff_hot over 100 seeds).
     - offset (``input_shift_mv``, ``v1_shift_mv``), ``make mismatch``
   * - R32
     - serious
     - Once the core is drawn, a fault that patches the schematic alone
       reaches no simulation.
     - The clamp fault patches layout/tia_core.py and spice/tia_core.spice
       together, and its ``build`` redraws the GDS.
     - the faults check of ``signoff run signoff/tia.toml``
   * - R33
     - serious
     - ``make check`` ran signoff on tia.toml only, so DRC or LVS errors of
       the core would land.
     - ``make check`` runs every configuration in signoff/ and fails if any
       fails.
     - .ci/run
   * - R34
     - serious
     - The mismatch draw never reached the two weakest corners.
     - As R30.
     - calibrate at the five corners
   * - R35
     - serious
     - The crossings left out ff at 1.62 V and 85 °C with resistors low.
     - ``make crossings`` runs both resistor corners at ff, 1.62 V, 85 °C,
       both at ss, 1.62 V, 85 °C, and tt at -40 and 85 °C.
     - ``make crossings`` (``doc/crossings.md``)
   * - R36
     - serious
     - The power-down figure cannot take the logic's leakage from the flow.
     - The flow script prints ``logic_leakage_ua`` with the ff, 100 °C,
       1.95 V library loaded. The datasheet adds it to pd_current_ua as an
       estimate.
     - flow (``logic_leakage_ua``)
   * - R37
     - minor
     - A row on the model's own transimpedance can fail where the
       transistors' margin is smaller than the model's error.
     - Kept at the specification's 64 dBΩ (row ``model_zt_dbohm``). The model's
       error at 1 MHz is 0.03 dB or less at every corner, below the
       transistors' smallest margin (2.7 dB at ss_cold_rlow), so no miss arose.
     - model (``zt_error_db``, ``model_zt_dbohm``)
   * - R38
     - minor
     - The layout fault needs its GDS redrawn, and the core must be drawn
       before signoff runs.
     - ``build = "make layout"`` on both layout faults, and ``make`` draws
       the core.
     - faults check, .ci/run
   * - R39
     - minor
     - gdstk comes from the Python registry only.
     - As R28.
     - .ci/run
   * - R40
     - minor
     - The reset test's figure is logic.reset_unknown.
     - The logic bench prints ``reset_unknown`` from its Icarus reset test.
     - logic (``reset_unknown``)

Review of the model, the logic and its flow
-------------------------------------------

These findings (R41 to R49) came up while the Verilog-A model, the logic
bench and the flow were built and run. Each failing case was seen in a run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R41
     - serious
     - The first model bench took the amplifier's gain as -vo/x and RF1 as
       (vo - x)/iin from the closed-loop run that it then compared with the
       model, so the agreement at 1 MHz was an identity (3e-5 dB).
     - The gain and poles come from an open-loop run broken at the
       first-stage gate, and RF1 from its extracted device simulated alone.
       A model fed with RF1 10% low now reads -0.92 dB against the loop.
     - model (``zt_error_db``), tests/test_model_bench.py
   * - R42
     - minor
     - At rest the clamp conducts 0.14 to 0.16 µA (ss_cold_rlow, ff_hot) below
       the unity-gain active inverter, a 3 to 34 µS shunt at x over the five
       corners that a model without it misses by up to 0.05 dB.
     - The model carries the shunt as ``gin``, fitted from the open-loop run.
       Its offset share (0.3 to 0.4 mV across RF1) is trimmed.
     - model, offset (``rf1_drop_mv``, ``clamp_na``)
   * - R43
     - minor
     - RF1 drawn at half its length put its via stacks on the vin track, so
       extraction saw vin, fb and vss shorted and the fault could not run.
     - The fault's patch also moves RF1 under the routing channel in the
       layout script.
     - faults check (``rf1_half``)
   * - R44
     - minor
     - RF1 at half length lowers the transimpedance by 5.2 dB, so the fault
       fails the model's row by only 0.2 dB at tt.
     - None needed. The row fails at tt and by 2.4 dB at ss_cold_rlow, and a
       fault needs one corner.
     - faults check (``rf1_half``)
   * - R45
     - minor
     - The kit's gating cell has no reset. With the clock stopped high from
       power-up its output stays unknown, so cmp_clk would be unknown after
       cal_req.
     - cmp_clk passes a hold gate from a flop that reset sets and a falling
       clock edge releases, while the gated clock is low.
     - logic (``reset_unknown``)
   * - R46
     - minor
     - A cal_req that arrives while the comparator evaluates cuts its clock
       pulse to 3 to 7 ns.
     - None. The request restarts the search, so the cut decision is never
       used.
     - logic (cut pulses allowed only under a request)
   * - R47
     - minor
     - Clock tree synthesis does not balance the registers on sar_clk against
       those on clk, since sar_clk is a generated clock.
     - The flow's hold repair adds four delay cells. The worst hold slack is
       0.146 ns at the fast corner with the 5% derate.
     - flow (``hold_slack_ns``)
   * - R48
     - minor
     - Both timing corners read the flow's one extraction at nominal RC.
     - None. The setup slack is 5.7 ns, and the routes are tens of µm long.
     - flow
   * - R49
     - minor
     - The crossings table cut every two-sided row's limit at its first
       " at ", so pulse_width_ns lost its upper limit in doc/crossings.md.
     - The row pattern anchors on the last " at " before the corner, with a
       test on a two-sided row.
     - tests/test_crossings.py

Review of the drawn core, the model and the documents
-----------------------------------------------------

A review of the landed design (every locked row met at the five corners on
the extracted core) read the drawn core with each device's operating-point
current at ff_hot, probed the model bench and the logic bench with
mutations in a copy, and held the documents against the run. Its findings
(R50 to R59) were mended in the core redrawn for the second gain range,
except R59, which belongs to the next part. Figures below are from
``signoff sim`` runs of the final core at the five corners unless they say
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R50
     - serious
     - At ff_hot xn3 carried 4.1 mA through one via2 a terminal, the active
       driver 2.1 mA a via2, the va and vo tracks 3.1 to 3.7 mA on 0.4 µm of
       met2, and each first-stage nfet 0.76 mA through one via1. DRC, LVS and
       extraction see none of it.
     - Contacts, via stacks, spines, straps, tracks and rails are sized from
       each device's operating-point current at ff_hot in both ranges
       (``make currents`` writes layout/tia_core_currents.csv), and the
       drawing script stops when any of them carries more than the kit's
       average-current limit. Worst after the redraw: mcon 0.091 mA (limit
       0.36), via1 0.274 mA (0.29), via2 0.470 mA (0.48), met1 2.49 mA/µm
       (2.8), met2 2.235 mA/µm (2.8), met3 6.791 mA/µm (6.8).
     - ``make layout`` in CI; tests/test_layout_currents.py (xn3 at twice
       its current must stop the script)
   * - R51
     - minor
     - The spacing legaliser shifted the first-stage nfets (pitches 3.48 to
       4.33 µm), the replica's nfet sat 0.41 µm off the first stage's
       centroid, and each nfet sat 10 to 38 µm beside its pfet.
     - The first-stage row (A A R A A with dummies) is placed at one pitch,
       each nfet under its pfet, and the script fails unless the pitches are
       equal and the replica's centroid is the first stage's, for both
       polarities.
     - ``make layout`` (the script's assertion)
   * - R52
     - minor
     - The first stage and replica shared their rings with the third stage,
       the active inverter and the clamp, RF1 lay outside any ring, and CF's
       bottom plate was on fb.
     - Own tap ring for the first-stage row and the replica, both segments
       of RF1 inside a ring, and CF's bottom plate off the summing node. CF
       now spans RF1a alone (R61), so its bottom plate is on the midpoint,
       which the closed switch ties to vo in the low range.
     - layout picture, DRC and LVS in signoff/core.toml
   * - R53
     - minor
     - Clamp-to-va was the largest parasitic on the summing node (71.6 fF),
       costing about 9% of bandwidth.
     - The clamp's source metal covers only the foot of each strip and its
       drain metal only the head, with 0.3 µm straps: 70.7 to 33.6 fF at
       320 µm, and the low range's bandwidth at tt from 612 to 653 MHz (ac
       bench). The clamp is 480 µm wide since R61, and the coupling scales
       with it to 50.8 fF (``signoff extract`` of the final core).
     - ac and core_ac on the extracted core; doc/failures.rst
   * - R54
     - serious
     - The layout picture in the README and datasheet showed an older core,
       and no make target drew it.
     - ``make plots`` draws doc/tia_core_layout.png from the built GDS
       (layout/tia_core_png.py).
     - make plots
   * - R55
     - minor
     - Antenna and density rules are outside signoff's DRC decks, and
       capacitance-only extraction hides the resistance of the straps.
     - ``make layout`` runs Magic's antenna check, which reports no
       violation on the core. Magic also reports none for a planted 40,000
       µm² met2 plate on the range input's gates, so the clean result is no
       proof: tests/test_antenna.py keeps that case as a strict expected
       failure, a listed miss. ``make rc`` runs the ac and offset benches at
       tt in both ranges with resistance extracted; its figures are in the
       datasheet's layout section.
     - make layout; make rc; tests/test_antenna.py
   * - R56
     - serious
     - The model's one judged figure was at 1 MHz, where a model with half
       the bandwidth still passed; the second and third poles coincided to
       seven digits; a card could leave out a parameter.
     - Rows model_bw_error_pct and model_bw_error_high_pct judge the
       model's -3 dB frequency against the transistors' in each range. The
       upper poles are one second-order section; a card without a parameter
       of the module fails; the buffer's gain and poles come from the
       open-loop run; swing and step are labelled as fitted.
     - model bench; tests/test_model_bench.py
   * - R57
     - minor
     - An inverted LSB failed only 7 of 87 logic cases; the reset test
       looked at five moments; flow/figures.py took an infinite slack, and
       cmp_clk was unconstrained.
     - The ideal code folds in the drawn comparator offset, so an inverted
       LSB fails 101 of 103 cases; the reset test watches the outputs
       continuously after the first request; the flow's figures refuse a
       non-finite slack and any unconstrained endpoint, and cmp_clk is timed.
     - logic bench, reset test, tests/test_flow_figures.py
   * - R58
     - minor
     - Two fault patches applied with an offset, and the plan and the
       configuration named different rows for sar_wrong_polarity.
     - Every patch is regenerated against the final sources, and a test
       fails any patch that applies only with an offset or fuzz.
       sar_wrong_polarity fails smoke_failures and, as a second entry,
       logic_failures, as the plan says.
     - faults check; tests/test_fault_patches.py
   * - R59
     - minor
     - The documents did not match the run in places (the crossings claim,
       the reason for the lowest transimpedance, figures from four commits,
       the DAC step's departure, make whole's raw line).
     - Open, for the next part. The README's and datasheet's tables of this
       part come from one CI run, named there.
     - signoff/pending (documents)

Review of the plan for the second gain range
--------------------------------------------

The plan's section on the second gain range was reviewed before it was
built (R60 to R64), and fixed in the plan. R62 concerns the drawn top and
belongs to the next part.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R60
     - serious
     - Doubling RF1 doubles the DAC's step at vo to 14.9 mV at ff_hot, and a
       search ends up to a full step above vrep, so the high range's
       residual breaks 15 mV.
     - Every DAC unit, bit 0 and the fixed sink unit included, is two
       halves, and one half of each steers to the dump in the high range.
       The halves doubled the bias lines' gate load, so each line now
       carries 74 µA (see the start-up row below).
     - cal_offset_high_mv at five corners (10 seeds); make mismatch in both
       ranges
   * - R61
     - serious
     - With the clamp and active path of the low range, the 1.5 mA pulse is
       6.51 to 6.66 ns wide in the high range at ss (limit 6.5 ns).
     - Tried and recorded in the design failure notes: an always-on va pull-down
       (clamp conducting at rest), a limiting detector driving it (17° of
       margin), a wider active inverter, a larger active-path capacitor,
       diodes across RF1b, and clamps of 480 and 640 µm. Taken: a 480 µm
       clamp and CF across RF1a alone, 6.436 ns at ss_cold_rlow on the
       extracted core.
     - pulse_width_high_ns at five corners; make crossings in both ranges
   * - R62
     - serious
     - Wire loads committed into the top's netlist would put ideal
       capacitors into its LVS reference and go stale.
     - Open, for the next part (the drawn top). No inter-block loads are
       committed in this part.
     - signoff/pending (drawn_top)
   * - R63
     - minor
     - The open switch's midpoint capacitance sets the high range's
       bandwidth and was left to chance.
     - The switch is sized for its on-resistance (nfet 110 µm, pfet 220 µm,
       68.5 Ω at ss_cold_rlow, printed by the model bench as switch_on_ohm), and the
       high range's bandwidth is judged only on the extracted core, whose
       wiring puts 91.4 fF on the midpoint besides the switch's junctions.
     - bw_high_mhz on the extracted core; model bench (switch_on_ohm,
       switch_share_pct)
   * - R64
     - minor
     - The current-density rule left out mcon.
     - mcon is among the asserted limits (worst 0.091 mA a contact).
     - make layout

Found while building the second range
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - serious
     - The startup bench instantiated the DAC without its new range input and
       stopped with a netlist error, which hid a start of 254 to 318 ns
       (limit 200) behind the DAC's halved units.
     - The bench drives the range input low. The bias lines carry twice the
       current and their filters are shorter: 112 to 178 ns.
     - startup (``startup_ns``) at five corners
   * - T2
     - serious
     - The enable bench's second power-down began at 3540 ns, inside the two
       searches of its second request, so the high range's search was
       aborted and the code check stopped the bench.
     - The second power-down starts at 3800 ns and the second enable at
       4800 ns, after the searches end near 3670 ns.
     - enable (``settle_ns``) at five corners; tests/test_enable_bench.py
   * - T3
     - minor
     - The idle current of the active inverter (2.35 mA at tt) keeps the
       supply near 16 mW, above the 10 mW goal.
     - None taken. At half width the high range's 1.5 mA pulse grows to
       6.48 ns on the schematic at ss_cold_rlow, the row with the least
       margin. power_goal_mw stays open.
     - enable (``power_goal_mw``, stretch); signoff/pending
   * - T4
     - minor
     - ``make mismatch`` stopped after its 200 runs at commit fb7dea1: the
       calibrate deck prints trim and trim_high twice (its measurement and
       the echo that signoff reads), and tools/mismatch.py took any second
       copy for a garbled log.
     - The tool reads every copy and stops only when copies disagree; the
       table was written from the same runs with ``--reuse``.
     - tests/test_mismatch.py (echoed and disagreeing copies); doc/mismatch.md
   * - T5
     - minor
     - A whole CI run takes 51 min 24 s on 8 cores at commit c21bf34, against
       10 min 37 s before the high range. The rows' runs take 17,682 s of
       CPU time; the loop bench at ff_cold_rhigh alone takes 839 s (low) and
       812 s (high) and ends the row stage.
     - None taken then; R66 and R78 later brought the CPU time down.
     - .ci/run at commit c21bf34 (README, Use)

Review of the second range's landing and of the plan for settling the core
----------------------------------------------------------------------------

The landed design was run from a clean clone and read against its drawn
core, benches, logic, flow and model, and the extracted core was run at
eleven points of the specification's ranges. The plan for settling the core
was then reviewed against the same runs (R75 to R79). R79 concerns the drawn
top, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R65
     - serious
     - After a 1.5 mA pulse the clamp's x-to-va capacitance (about 150 fF)
       pushes 14 to 24 fC into x as va climbs back, and the output rises
       again by up to 28 mV (low range) and 44 mV (high range) at
       ff_cold_rhigh, a false second echo.
     - A 150 fF MIM capacitor from ga, whose swing is opposite to va's,
       returns the charge. ga is made stiffer (two resistors in parallel
       with 0.72 pF) so that x's fall does not release the clamp early, and
       the active driver is 72 µm. The pulse bench prints the rebound and
       the recovery time.
     - pulse (``pulse_rebound_mv`` at most 5 mV, ``pulse_rebound_high_mv``
       at most 10 mV, ``pulse_recovery_ns`` and ``_high_ns`` reported) at
       five corners; fault ``neutraliser_on_va``; tests/test_pulse_bench.py
   * - R66
     - serious
     - CI took 205 min of CPU, which a two-core machine could not finish
       in CI's 120 minutes.
     - The loop bench solves a coarse grid and refines around each loop's
       worst point, with one current injection for the two probes at x;
       the decks with the logic take a largest step of 5 ns; pd_current_ua
       has its own short bench.
     - time of .ci/run (README, Use): 138 min of CPU at commit 6c92a74, still over the 65 min of R78 (signoff/pending); tests/test_loop_bench.py
   * - R67
     - serious
     - enable_start_vbp_mv took its power-down reference with 80 µA flowing
       into the unpowered input, which lifts vbp to 15 mV at ss, 1.62 V,
       85 °C.
     - The enable bench keeps the input dark until en is high. The
       datasheet gives the power-down state under light.
     - enable (``enable_start_vbp_mv``) at five corners; make crossings
   * - R68
     - serious
     - The layout's current check took the operating point with no input,
       and xn3's met1 strips were measured from the strap's edge.
     - The check takes the worst of both ranges, dark and with the absolute
       maximum average input of 100 µA, at ff_hot. Strips are measured from
       their via1 column, and xn3 has nine fingers. The rails are sized for
       a feed at their middle or at either end.
     - make layout (the script's own check); tests/test_layout_currents.py
   * - R69
     - serious
     - en falling within picoseconds of the edge that sets done could leave
       done high with a code reset to 16.
     - The codes are reset when a search starts, not on the cleared valid
       flag. The flow prints recovery and removal slack and counts them
       into the setup and hold figures.
     - logic bench (en falling before, on and after both edges); flow
   * - R70
     - minor
     - A change of gain with en high put 62 to 126 mV peak to peak on the
       output.
     - The switch's gate drivers run at l=2, which cut the excursion to
       about a third in scratch runs. The range bench prints the excursion,
       and the datasheet says to change gain between shots.
     - range (``range_glitch_mv``, reported) at five corners
   * - R71
     - minor
     - The model's 1.5 mA pulse was 0.25 to 0.66 ns wider than the
       transistors'.
     - The model's amplifier drive saturates, its clamp has a fitted knee,
       and the clamp's drive lags by the active path's fitted time constant.
     - model (``model_pulse_error_ns`` and ``_high_ns`` within 0.3 ns) at
       five corners
   * - R72
     - minor
     - Magic's antenna check found no violation on a planted met2 plate.
     - That plate reaches the gates only through met3, so under the kit's
       partial-ratio rule it is no violation; the case is kept and expects a
       clean result. A met3 comb on the same net is caught.
     - tests/test_antenna.py
   * - R73
     - minor
     - The switch's resistance and the midpoint's capacitance were given as
       70 Ω and 115 fF.
     - The core's comments and the datasheet give the measured figures. The
       coupling across RF1b is the switch's own drain and source metal;
       designed capacitance added across RF1b lowered the high range's
       bandwidth in scratch runs (231 to 212 MHz at ff_hot for 40 fF), so
       none was added, and the high range's bandwidth row on the extracted
       core guards it.
     - ac (``bw_high_mhz``) at five corners; model (``switch_on_ohm``)
   * - R74
     - minor
     - The logic bench passed with the range wait cut to one cycle and the
       settling wait halved; model/README.md described range differences
       the cards do not show; flow/figures.py ignored SDC warnings;
       tia_power.spice left the gate edge out of its perimeters.
     - The logic bench checks every count that the datasheet gives (both
       mutations fail it), model/README.md was rewritten from the cards,
       flow/figures.py fails on any STA warning, and tia_power.spice counts
       the gate edge in as the other blocks do.
     - logic bench; tests/test_flow_figures.py; netlists
   * - R75
     - serious
     - The rebound as first defined read nothing where the output never
       dips, and could be gamed by removing the undershoot.
     - The rebound is the rise above the higher of the base and the lowest
       level so far, from the trailing half-height crossing for 40 ns.
     - tests/test_pulse_bench.py (decay, undershoot, no undershoot)
   * - R76
     - serious
     - The high range's transimpedance at ff, 1.62 V, 85 °C, its pulse at
       ss, 1.62 V, 85 °C and the rebound pull against one another.
     - RF3 at l=2.2 and RF1b at l=15.5, after five recorded attempts with
       their four figures each (doc/attempts).
     - make crossings; doc/attempts
   * - R77
     - serious
     - A steady 100 µA input turns the clamp on and lowers the
       transimpedance below its limits.
     - 100 µA is the absolute maximum average input. The operating maximum
       is 20 µA in the low range and 10 µA in the high range, shown by ac
       rows at that input, and calibration runs with the input below the
       current the datasheet gives.
     - ac (``zt_lit_dbohm``, ``bw_lit_mhz``, ``zt_lit_high_dbohm``,
       ``bw_lit_high_mhz``) at five corners
   * - R78
     - serious
     - Both items of work claimed 100 min of CPU, and one request ending at
       codes 0 and 31 would have moved the enable bench into the high
       range.
     - CI is brought to at most 65 min of CPU; pd_current_ua moves to the
       powerdown bench; the enable bench keeps gain low at codes 0 and 31.
     - time of .ci/run (README, Use); powerdown (``pd_current_ua``)
   * - R79
     - serious
     - Loads of the top included at deck level would count twice where
       tia_analog is drawn.
     - Not built yet: the drawn top is the next part (drawn_top in
       signoff/pending).
     - none yet

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R80
     - serious
     - A code held while the supply or temperature moves exceeds 15 mV, and
       the crossings text claimed every point outside the corners.
     - The README and datasheet ask for a new request after either moves,
       and name the six points run.
     - README (ports, results); datasheet (operating range, performance,
       calibration procedure)

Departures from the plan
------------------------

Simulation overrode the plan in the places below. Each was found in
``signoff sim`` runs of the benches named.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Plan
     - Simulated design and reason
     - Bench
   * - Main loop gain near 10 at every corner
     - 19.4 to 25.3 dB at 1 MHz on the schematic, with low-threshold
       inverters. Standard devices starve at ss, 1.62 V and -40 °C and spread
       the gain by 20 dB. A 34 fF capacitor across RF1 holds the margin.
     - loop, ac
   * - Buffer resistor ratio near 1.15
     - 1.32 with a low-threshold inverter, for a gain of -0.1 to +0.36 dB.
     - ac (``buffer_gain_db``)
   * - DAC step of 4.4 mV at 27 °C
     - 5.5 mV at tt, so the span holds at least 49.5 mV at ss_cold_rlow,
       where the loop gain is lowest.
     - dac
   * - Bias 20 µA, DAC up to 35 µA
     - Bias 68 to 133 µA settled, both bias lines steady, because off units
       are steered to a dump node.
     - startup, enable (``power_mw``)
   * - Comparator 50 µA during a search
     - 30 µA at tt, of which 22 µA is the steady preamplifier added against
       kickback.
     - calibrate
   * - Core 5.6 mA, 13.1 mW in all
     - About 15.9 mW at tt against the 20 mW limit, which holds at tt alone.
       The unity-gain active inverter draws 2.35 mA of it.
     - enable
   * - The range sets the recovery from limiting, so the 1.5 mA pulse holds
       in the high range at ss_cold_rlow and at both ss crossings at 85 °C
     - One 480 µm clamp, CF across RF1a and a 72 µm active driver serve both
       ranges; nothing switches with the range. With the neutraliser in
       place the pulse is 6.23 ns at ss_cold_rlow (CI run of commit
       0b2ef9c) and 6.34 ns at ss, 1.62 V, 85 °C with resistors low (make
       crossings at commit 0b2ef9c).
     - pulse (``pulse_width_high_ns``); make crossings
   * - DAC units in two halves on the same bias lines
     - Each half is the bias diode's finger at twice its length, so the
       lines carry four times the gate area. Each line now carries 74 µA,
       twice the earlier current, so the start at enable holds 200 ns.
     - startup, enable
