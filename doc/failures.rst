Design failures
===============

Each entry is a failure met during design, with its cause and the fix that
was taken. Within a section, a later entry supersedes an earlier one on the
same part.

Bias reference and trim DAC
---------------------------

Width-binned DAC units
   DAC units widened by their weight gave up to 20% less current per unit,
   because wider devices fall into other model bins of the kit. Every unit is
   now a repeated device of one size, and the bias diodes use fingers of that
   width.

Start-up device that never released
   With a weak sense device against a resistive pull-up, the start-up device
   kept conducting and the unit current came out 60% high. The startup bench
   caught it through the printed start-up current. The start-up now senses
   the core current and injects through a pfet that turns fully off.

Start-up disabled at enable
   Coupling from vddr lifted the start-up node as the header turned on, so the
   core began to start and then decayed towards zero current. The node now has
   a capacitor to vss and is reset from en_b.

Charge kick at the end of the start window
   Fast diodes switched at their sources dumped charge into the bias lines as
   the start window closed (-100 mV on vbp). They were replaced by a bypass
   switch across the vbp filter resistor.

vbn bypass that never conducts at ss
   A pfet bypass on vbn stays off at ss_cold, because its threshold is about
   the line voltage (1 V). The vbn filter was made fast (pole near 12 MHz)
   instead of bypassed.

Start window closed during a slow ramp
   The window ended before the core ran on a slow supply ramp. It is now held
   until the start-up device releases.

Reference filter loading the core
   A 1 MHz filter on the core node of the reference added 1.6 pF and stretched
   start-up to 327 ns at ss_cold. It was removed.

Ringing of an ideal bench source
   Trapezoidal ringing on the current of an ideal source made a DAC current
   look wrong for 700 ns. The DAC bench now feeds its sources through 200 Ω.

Source units short at ss with resistors low
   At ss, 1.62 V and -40 °C the regular pfet source diode sat 1.31 V below
   vddr, which left 0.31 V across xsource_copy and pushed it into triode. The
   source units came out 11% below the sink units (1.67 against 1.87 µA in a
   signoff sim run of startup at ss_cold_rlow), and the span above mid-code
   was 43.5 mV. The source diode and the source units are now pfet_01v8_lvt
   of the same size, which holds vbp 0.7 V above vss there and matches the
   two halves within 2% at the five corners.

Trim span at ss_cold_rlow
   Even with matched halves the span above mid-code was 49.6 mV at
   ss_cold_rlow in a scratch run of the dac deck, where the amplifier's loop
   gain is lowest (8.8 dB). R_B was shortened from 37 to 33 µm, which raises
   every unit by 13%. The span is now 56.2 mV there (signoff sim run of dac at
   all five corners).

nfet bypass off at the wake-up level of vbp
   With lvt source devices, vbp settles 0.7 to 0.9 V below vddr, so the nfet
   bypass stayed off while vbp fell from vddr, and vbp slewed through the
   filter resistor. The step start-up at ss_cold_rlow grew from 124 to 142 ns
   in a scratch run of the startup deck. A pfet was added to make a
   transmission gate. With a regular pfet the gate still had a dead band near
   0.9 V at ss, 1.62 V and -40 °C, and a scratch enable run at ss_cold and
   code 31 settled in 162 ns. The pfet is lvt, and the same run settles in
   134 ns.

vbp behind a slow supply ramp
   On the 2 µs supply ramp of the startup bench the start window closed 150 to
   500 ns before the ramp ended. While the supply rises the reference runs
   about 2% high from displacement currents, and vbp trailed the source diode
   by 4 to 8 mV through its 0.6 MHz filter, so the source units sat 10% high
   and settled 272.5 ns after the ramp at ff_cold_rhigh (341 to 512 ns at ss
   and ff with 85 °C in scratch runs). The vbp filter resistor was shortened
   from 400 to 120 µm, a pole near 2 MHz. In scratch noise runs that raised
   the noise at code 31 from 69.3 to 72.2 nA at ff_hot, while code 0 sets the
   worst figure. The ramp figure is now at most 67.5 ns at the five corners
   and 36.5 ns at the crossings.

Amplifier core and buffer
-------------------------

Inverters starved at ss_cold
   At ss, 1.62 V and -40 °C the inverters carry 1/16 to 1/27 of their
   typical current, and a pfet at a gate drive of 0.81 V is below threshold.
   The pfets are now drawn as 1 µm fingers, which carry about three times the
   current of wide fingers there, and every stage is sized at ss_cold.

Main loop turned positive at ss_cold
   With RF3 at 160 Ω the third stage's gm fell below 1/RF3 at ss_cold, so the
   stage passed v2 straight through RF3 to vo and the loop sign flipped. RF3
   is now 620 Ω with a 2 mA third stage.

Phase margin of 19 to 49° at tt
   The loop gain scales with gm2 RF3 and spreads by 15 dB between tt and
   ss_cold, so enough gain at ss_cold left tt unstable. A 53 fF MIM capacitor
   across RF1 adds a zero near 1.2 GHz.

Margin with the clamp starting to conduct at ss
   With a DC input of 100 to 200 µA, RF3 carries about four times the input
   current and biases inv2 and inv3 away from their trip points, and the
   margin fell to 41 to 44°. RF3 of 620 Ω, RF1 of 2.58 kΩ and the capacitor
   across RF1 restored it.

Active inverter with an RC load
   A 10 kΩ and 450 fF pole in the active inverter let va rise with the clamp
   current, so x reached 2.1 V and the 1.5 mA pulse came out 7.0 to 7.8 ns
   wide. The active inverter is now a driver with a diode-connected load of
   the same size and a faster input pole.

Balanced active inverter with no loop gain
   With a balanced active inverter, inv1 saturates once the clamp conducts
   and the pulse at ss_cold was 6.6 to 6.8 ns wide. A pfet-to-nfet ratio of
   1.125 makes va rest 30 to 110 mV below vin, so the clamp takes over sooner.

Buffer gain low at ss_cold
   With a resistor ratio of 1.15 the buffer lost 3 dB at ss_cold, where its
   inverter gain is lowest. The ratio is now 1.83 with 2 mA, so the buffer
   gains -1.4 at tt.

Margins at the fast crossings
   With a 130 MHz pole in the active path, the main and active loops had 42
   to 45° at ff with -40 °C and at ff with res high. A 170 fF capacitor moves
   the pole to 110 MHz.

Loop gain spread over five corners
   With standard devices the main loop gain at 1 MHz ran from 8.8 dB at
   ss_cold_rlow to 29.0 dB at ff_cold_rhigh, because the inverters carry 1/27
   of their typical current at ss, 1.62 V and -40 °C. No capacitor across RF1
   served both ends, and the margin was 35.3° at ff_cold_rhigh. Every
   inverter of the core and the buffer now uses nfet_01v8_lvt and
   pfet_01v8_lvt (pfet at l=0.35). A unit's gm spreads by 2.2 in place of 11,
   and its intrinsic gain is highest where gm is lowest, so the loop gain runs
   from 19.4 to 25.3 dB.

Capacitor across RF1 after the move to low-threshold devices
   With 53 fF the loop gain at ff_cold_rhigh stayed above unity up to
   4.3 GHz and the margin was 48°. At 34 fF it crosses at 1.7 GHz with 100°,
   and with the active path off the lowest margin of the five corners is 72°
   (ss_cold_rlow).

Unity-gain active inverter with low-threshold devices
   At ss_cold v2 rises only 0.15 V once vo saturates, because inv2 drives it
   against RF3. A -1 active inverter then let va rise under the clamp
   current, x reached 1.5 to 1.8 V, and the 1.5 mA pulse came out 6.7 to
   7.3 ns wide at ss_cold_rlow. A driver five times the load (gain -2.7 to
   -4.1 at rest) and a clamp of twice the width hold x near 1.2 V there, and
   the pulse is 6.0 ns wide. A -1 inverter of standard pfets, which rests
   lower at ss, still gave 7.0 ns.

Active inverter with a weak load
   A driver six times the load with both pfets low-threshold gave 5.97 ns at
   ss_cold_rlow, but va rested 0.39 to 0.45 V below x at ff, the clamp
   conducted at rest at ff_hot, and vout fell 324 mV below its base after the
   pulse at ff_cold_rhigh. Both pfets of the active inverter are now
   standard devices, which are weakest at ss and -40 °C, so va rests 0.40 V
   below x at ss_cold and 0.09 V below it at ff_hot.

Slow pole in the active path
   With 170 fF on the driver gate the clamp went on sinking for about 2 ns
   after the pulse, and vout fell 466 mV below its base at ff_cold_rhigh. At
   20 fF and 3.45 kΩ (a pole near 220 MHz with the driver gate) the fall is
   61 mV there and 76 mV at tt, and the active loop keeps 60° or more. At
   2.95 kΩ the fall was 20 mV, but the active loop kept only 56° at
   ff_cold_rhigh and 52° at ff, 85 °C with res high.

Buffer resistor ratio
   The ratio of 1.83 made up for a weak standard inverter at ss_cold and
   gave +0.67 to +3.3 dB. With low-threshold devices the ratio is 1.32 and
   the buffer gains -0.1 to +0.4 dB at every corner.

Unity-gain active inverter of the earlier flavours
   A driver and a diode-connected load of one size, with lvt nfets and
   standard pfets at l=0.15, rested va only 0.27 V below vin at ss_cold, and
   the load pfet's current grew as va fell under the clamp current. In
   scratch runs of the pulse stimulus on the schematic core, the 1.5 mA pulse
   was 6.6 to 7.3 ns wide at ss_cold_rlow for devices of 8 to 48 µm.

Rest level set by the pfet-to-nfet ratio
   Halving the pfets of both halves lowered va to 0.40 V below vin at
   ss_cold and gave 6.2 ns there in a scratch run, but the gain at rest rose
   to -2.0 to -2.4. At ss, 1.62 V and -40 °C only one device of each half
   conducts well, so ga and va, which sit on either side of the trip point,
   see unequal transconductances.

Long-channel active inverter
   hvt pfets with lvt nfets at l=0.5 held the gain within -0.83 to -0.94
   and va about 0.5 V below vin at ss_cold. The driver nfet, in triode once va
   is low, could not sink the clamp current against the load pfet, and the
   pulse was 6.4 to 6.5 ns wide at ss_cold_rlow and at tt in scratch runs.
   The driver and the load now use lvt nfets at l=0.25 and hvt pfets at
   l=0.35 with 4 µm fingers, for a gain of -1.12 to -1.19 at rest, and the
   clamp is 320 µm wide. The pulse is 6.15 ns wide at ss_cold_rlow on the
   extracted core (signoff sim of pulse), and vout falls 32 mV below its base
   after the pulse at ff_cold_rhigh (signoff sim of pulse_train).

Calibration logic, power switches and top level
-----------------------------------------------

Floating vddr after a short power-down
   After 0.5 to 1 µs of power-down, vddr floated at 0.45 to 0.75 V and left
   vbp up to 0.55 V away from its state after a long power-down, so the
   enable bench read 94 ns where a long power-down gives 127 ns. An nfet now
   discharges vddr from en_b, so every enable starts from the same state.

Comparator kickback onto unequal impedances
   The StrongARM input pair sat directly on vo and on vrep, and the replica's
   diode-connected output is several times softer than vo. At the rising
   cmp_clk edge vrep dipped by about 41 mV and vo by about 15 mV, so the
   comparator tripped at vo - vrep of -16.6 mV in place, while standalone with
   stiff inputs it trips within ±3 mV. The calibrated offset reached 18.3 mV
   at ff_hot. A resistor-loaded preamplifier with a steady current now sits
   ahead of the latch, and its gates take no switched charge.

Comparator hysteresis behind the preamplifier
   With the preamplifier and a strong tail switch, the StrongARM pair entered
   triode within 150 ps at the preamplifier's 1.6 V output level, so the
   decision fell to the latch, whose load depends on the previous state of
   the set-reset latch. That gave about ±1.5 mV of hysteresis. A weak tail
   (2/0.5) removed it. Rising and falling ramps now agree within 1 mV.

pfet diode loads in the preamplifier
   pfet diode loads gave a preamplifier gain of only 1.5, and the output level
   fell to 0.43 V at ss_cold. Resistor loads replaced them.

One analysis a deck with d_cosim
   A second analysis in one ngspice session leaves d_cosim with no ports
   ("mismatched XSPICE/co-simulator input counts: 4/0"). Decks with the logic
   run one transient only, never alterparam or reset.

Unknown checks in the Icarus smoke bench
   In Icarus 13, ``$isunknown`` on a concatenation inside automatic tasks gave
   inconsistent results. The smoke bench checks unknown bits with a reduction
   XOR compared with ``1'bx``.

Range unknown with the clock stopped since power-up
   The reset test first looked for unknown outputs at five moments. Once it
   watched every change after the first request, with gain moving, it found
   high unknown while en had been low and the clock stopped since power-up.
   The flags that en low clears had never seen an edge on their clear, so
   they stayed unknown in simulation, and the range select read them. en
   itself is now part of the term that hands the range to the search.

en to the outputs with no budget
   With en in the range select, the flow reported -2.20 ns of setup slack at
   the slow corner: en's bound of 10 ns was spent by the outputs' 10 ns
   external delay. en now shares the range select's 15 ns bound with gain.

Comparator clock left untimed
   cmp_clk was declared a generated clock at its own port, so OpenSTA
   treated the port as clock network, listed it as an unconstrained endpoint
   and timed nothing into it. The generated clock now sits at the gating
   cell's output, the port is timed as data against both edges of clk, and
   the flow's figures are refused while check_setup reports any untimed part.

Integration
-----------

DAC span at ss_cold after the core was resized
   The core's final RF1 (2.58 kΩ) and its lower loop gain at ss_cold brought
   the step at vo at ss_cold down to 2.9 mV, and the span above mid-code to
   43.4 mV, under the 45 mV limit. R_B of the reference was shortened from 42
   to 37 squares, which raises every unit by 13%. The span above mid-code is
   now 48.7 mV at ss_cold.

Offset limits that looked like a wrong unit
   The bias lines start within microvolts of their state after a long
   power-down, and signoff took such small figures in mV for a missing unit
   prefix. The enable bench lists them in as_printed.

Benches
-------

Active loop counted at every DC point
   In the loop bench, ``let counted = $clamp_now > 1u`` redirected the
   output to a file named 1u instead of comparing, so the active loop's
   margin and largest gain were taken over every DC point and not only where
   the clamp conducts. The comparison is now ``gt``, and a stand-in network
   with a known count of conducting points tests it.

Positive loop passed by the phase rule
   The loop bench brought the phase at 1 MHz into -180 to 180°, so a loop
   that is positive at 1 MHz passed with a margin near 217° whenever cph
   started just below 180°. The phase at 1 MHz is now brought into -270 to
   90°, and a stand-in loop with positive feedback must fail.

Pulse bench with long steps before the pulse
   With a largest step of 0.5 ns the pulse bench read 7.5 mV of rebound at
   ss_cold_rlow in the low range, where a 20 ps step read 2.0 mV. A grid of
   breakpoints that held the steps short only after 316 ns gave the
   converged figures, but its four runs took 17.8 min of CPU time against
   14.2 min with a 20 ps step throughout, so the steps before the pulse
   were not where the time went. The bench keeps its 50 ps step, which
   reads 2.4 mV there (signoff sim of pulse at ss_cold_rlow and
   ff_cold_rhigh in both ranges on the design of commit 17c005e, each
   variant in turn).

Layout
------

Vias 5 nm short
   Via centres taken from the middle of a generated pad fell between grid
   points, so some vias came out 0.145 µm wide (via.1a). Every centre is now
   snapped to the 5 nm grid before the via is sized.

Open at the narrow resistor's head
   The heads of res_high_po_0p35 are 0.25 µm wide, and a via placed beside the
   head's centre did not touch it, which left ga and v2 open in LVS and broke
   m1.2. A met1 bridge now runs from the head's centre to the via.

Resistor head on the vss rail
   RA is taller than the nfets, and its lower head landed on the met3 vss
   rail, so ga shorted to vss. The drawing script's own wire check found it
   before DRC. The nfet band is now sized for the tallest passive as well.

Metal3 near the MIM capacitors
   The top-plate via of CF sat 0.6 µm from the capacitor and the vss rail ran
   1.2 µm below CA, under the 1.34 µm of capm.11. The via now sits 1.6 µm out
   and CA 1.5 µm above the rail. Moving CF up also removed a 0.16 µm² met3
   stub under the 0.24 µm² of m3.6.

Source and drain straps too narrow for via2
   Straps narrowed to 0.26 µm left 0.03 µm of met2 around via2 (via2.4). They
   are at least 0.3 µm wide.

Miller capacitance between vin and v1
   The first cut had 10.2 fF between vin and v1, which the first stage
   multiplies. In its signoff run (commit 28e6d3b) the core's bandwidth at
   ss_cold was 248 MHz, against 325 MHz for the schematic without wire loads.
   About 3 fF came from the gate bars running 0.2 µm from the drain strip
   ends and from the vin and v1 tracks lying 2 µm apart. The bars now stand
   0.5 µm off the gate pads, the straps sit at the middle of the strips, and
   the vin track is at the far edge of the channel. That left 8.1 fF (commit
   aae32ca), most of it in the generated pfets, where each 1 µm finger has its
   own gate contact facing a drain strip.
   Gate contacts on the channel side only (commit 249adc9) brought it to
   5.7 fF, and vin's wiring fell from 40 to 31 fF. With the later stages'
   pfets folded (commit 6955104) it is 5.9 fF.

Spines too close after a resize
   With the netlist's present sizes, the core at commit 6ba9f62 failed DRC
   in three places. The replica strap's via2 landed 0.03 µm from a drain
   spine's via and merged with it (via2.1a_b), and an nfet and a pfet spine
   of the driver and of the third stage met the same track too close
   together (via2.2, m3.2). Spine positions followed from the device widths
   alone, so any resize could bring two of them together. Each device is now drawn at the first
   shift to the right at which its spines keep 0.3 µm of met3 from every
   spine already drawn, and the replica strap sits 0.8 µm right of the
   replica's gate spine.

Cell origins off the grid
   A trial that spread the first-stage nfets at a computed pitch put their
   cell origins between grid points, and KLayout reported off-grid vertices
   on every layer of those cells. Every cell origin is now snapped to the
   5 nm grid.

Wire check tripped at exactly the spacing
   Two spines of RF3 lie exactly 0.3 µm apart, and at a new position their
   edges compared unequal in floating point, so the drawing script reported
   v2 touching vo. Both spacing checks now allow 1 nm.

Clamp-to-va capacitance
   With its generated metal, the clamp's 64 source and drain strips face each
   other over their whole 5 µm, and 1 µm straps crossed every strip of the
   other net. In the core redrawn for the second gain range this gave 70.7 fF
   between clamp and va in the extracted netlist, and 612 MHz of bandwidth in
   the low range at tt (ac bench). The source metal now covers only the foot
   of each strip and the drain metal only its head (20% of the strip each),
   and the straps are 0.3 µm wide. The coupling is 33.6 fF and the bandwidth
   653 MHz. The rest lies in the local interconnect and the contacts, which
   the generator keeps over the whole strip.

Spine ends reaching into a strap
   A spine that ends on a wide track was extended by half the track's width
   at both ends. On the high-range pull-down, whose straps are on met3, the va
   spine then reached 1.4 µm into the vss strap, and LVS found va shorted to
   vss. Only the end on the track is extended now.

Currents above the kit's limits
   The drawn core put 4.1 mA through one via2 on the third stage and 0.76 mA
   through one via1 on each first-stage nfet at ff_hot. Every strip, strap,
   via stack, spine, track and rail is now sized from the operating point at
   ff_hot in both ranges, and the drawing script stops when any of them
   carries more than the kit's average-current limit. The first drawing
   for the second range also held a high-range pull-down on va that sank
   7.4 mA, 1.9 mA a strip, and its strips had their own met2 bars and met3
   straps. The pull-down was taken out (see "High-range pull-down that
   conducted at rest" under the second gain range).

Second gain range
-----------------

High-range pull-down that conducted at rest
   The first cut of the high range recovered from limiting with a second
   nfet (w = 32 µm) that pulled va down whenever the high range was on, so
   that the clamp would sink the 1.5 mA pulse sooner. In the schematic the
   1.5 mA pulse was 5.71 ns wide at ss_cold_rlow, but va then sat below x at
   rest and the clamp conducted: the high range's output rose 0.2 V, its
   transimpedance fell to 64 dBΩ and the DAC's step became 1.9 mV (signoff
   sim of ac and dac at tt). The pull-down was removed from the circuit and
   the layout.

Limiting detector that closed a second loop
   The pull-down was then switched by an inverter on v1 (lvt nfet of 6 µm,
   pfet of 1 µm supplied from the range drive), so that it turned on only in
   limiting. The pulse was 5.69 ns at ss_cold_rlow on the schematic and the
   rest point was clean, but the detector, pull-down, clamp and first stage
   form a loop of their own: with a gain of 34.8 dB in the active loop at
   ff_cold_rhigh, pm_on_high_deg read 17.3° and pm_active_high_deg 15.2°
   (signoff sim of loop at ff_cold_rhigh). It was dropped.

Recovery of the high range after 1.5 mA
   With the clamp and active path sized for the low range the 1.5 mA pulse
   was 6.547 ns wide in the high range at ss_cold_rlow (limit 6.5 ns), 0.4 ns
   wider than in the low range, because x returns through twice the
   resistance. Scratch runs of the pulse deck at ss_cold_rlow, the first
   three on the schematic: the active inverter 1.5 times as wide gave
   6.29 ns; a larger capacitor on its gate (3 by 5 and 3 by 7 µm) changed
   nothing; anti-parallel diodes across RF1b changed nothing, since RF1b
   sees only about 0.3 V in limiting. On the extracted core: the clamp at
   480 µm gave 6.474 ns, the active inverter 1.5 times as wide 6.497 ns, and
   CF moved across RF1a alone 6.502 ns. Together, the 480 µm clamp and CF
   across RF1a give 6.436 ns at ss_cold_rlow (signoff sim of pulse and ac at
   ss_cold_rlow and ff_hot), with the high range's bandwidth at 224 to
   228 MHz. A 640 µm clamp gives 6.39 to 6.43 ns but loads x so much that the
   high range's bandwidth falls to 136 to 160 MHz at ss_cold_rlow, so it was
   not taken. Outside the five corners the pulse is 6.47 ns at ss, 1.62 V,
   85 °C with resistors high but 6.55 ns with resistors low (make
   crossings), so that crossing stays open.

Active inverter at half its idle current
   The active inverter idles at about 2.35 mA at tt, a quarter of the
   supply power. At half its width the low range's 1.5 mA pulse stayed at
   6.12 ns, but the high range's grew to 6.48 ns on the schematic at
   ss_cold_rlow, before the extracted core's wiring adds to it. Since the
   high range's pulse is the row with the least margin, the idle current
   was kept and power_goal_mw is not met.

Bias start-up behind the halved DAC units
   Every DAC unit became two halves at twice the length of the bias
   diode's finger, so each half carries half a unit's current. That puts
   four times the gate area on vbn and vbp, and the bias lines slewed it
   with the same 37 µA. The startup bench still instantiated the DAC
   without its range input, so it stopped with a netlist error and the
   slower start went unseen until it was mended. It then read 254 to
   318 ns at the five corners (limit 200 ns; signoff sim of startup). Each
   line now carries 74 µA (eight mirror copies and 32-finger diodes, so the
   unit current stays the same) and the line filters are shorter (vbn 30 to
   8 µm, vbp 120 to 40 µm of res_high_po_0p35). The start is 112 to 178 ns
   (signoff sim of startup at the five corners).

Enable bench's second window inside the searches
   With two searches a request takes about 850 ns, so the searches that
   the enable bench's second request starts at 2815 ns end near 3670 ns.
   en fell at 3540 ns, aborted the high range's search, and the next enable
   ran it again with no input, leaving code 14 where the bench expects 31.
   en now falls at 3800 ns, and the second enable is at 4800 ns.

Crossings outside the five corners
   make crossings on the final core found three of the project's rows
   missed where the lock's corners do not reach. At ff, 1.62 V, 85 °C with
   resistors and capacitors low the high range reads 71.32 dBΩ against
   72 dBΩ: the amplifier's loop gain is least there (the low range, too,
   reads its lowest figure, 65.99 dBΩ), and the five corners' least is
   72.83 dBΩ at ss_cold_rlow. A longer RF1b would buy it back at the cost of
   the high range's bandwidth, 224 MHz at ff_hot, and was not tried. The
   high range's 1.5 mA pulse is 6.55 ns at ss, 1.62 V, 85 °C with resistors
   low (above). vbp starts 15.0 and 11.0 mV from its long power-down state
   at the two 85 °C, 1.62 V points with resistors high, against the
   project's 10 mV (7.4 mV at the first of them before this part's DAC
   halves and bias changes; which change moved it was not traced);
   settle_ns holds there.
   All three stay in signoff/pending.

Recovery from limiting
----------------------

Second pulse after every strong return
   As va climbs back from 110 to 230 mV below its rest after the 1.5 mA
   pulse, the clamp's x-to-va capacitance (about 150 fF, 51 fF of it drawn
   coupling) pushes 14 to 24 fC into x. On the extracted core the output
   came back and rose again by 22.1 mV at tt in the high range and by 27.1
   and 43.7 mV at ff_cold_rhigh (low and high range), against 50 fC for a
   10 µA echo. A 150 fF MIM capacitor from ga, whose swing is opposite to
   va's, now returns that charge: the rebound is 0.05 to 1.5 mV at tt,
   ss_cold_rlow and ff_cold_rhigh in both ranges (signoff sim of pulse at
   commit 7d829d4).

Capacitance on va
   0.5 to 2 pF from va to vss left the rebound at 26 to 27 mV (low range)
   and 44 to 45 mV (high range) at ff_cold_rhigh in scratch runs of the
   pulse deck on the extracted core, because the charge comes from va's own
   return to rest, not from a dip coupled from x.

Neutraliser from v2
   150 fF from v2 gave 30 to 60 mV of rebound in scratch runs, because v2
   swings much further than va in limiting and leads it.

Neutraliser that released the clamp early
   With the neutraliser on ga as it was (2.46 kΩ into the driver gates and
   20 fF), x's fall after the pulse coupled into ga, lifted va and let the
   clamp go while x was still high. The high range's pulse grew from 6.43
   to 6.78 ns at ss_cold_rlow in scratch runs. Two resistors in parallel
   with 0.72 pF at ga keep the active path's pole and give 6.64 ns, and
   the active driver at 72 rather than 64 µm, which rests va a little
   lower, gives 6.354 ns on the drawn core (signoff sim of pulse at
   ss_cold_rlow, commit 7d829d4). A driver of 80 or 96 µm gave 6.25 and
   6.07 ns but cost 1.9 and 4.0 dB of the high range's transimpedance at
   ff, 1.62 V, 85 °C with resistors low, because the clamp then conducts
   more at rest and the active loop multiplies its conductance.

Range change glitch
   The range switch's gate drivers at l=0.15 swung its gates in well under
   a nanosecond, and the output moved 98 to 128 mV peak to peak on a range
   change at tt and ff_cold_rhigh in scratch runs. At l=2 the excursion is
   21 to 43 mV there. Longer channels (l=4) gave no further gain.

Third-stage strips at 100 µA in
   With the absolute maximum average input of 100 µA, xn3 carries 4.6 mA at
   ff_hot in the high range, and its seven fingers put 2.98 mA/µm on the
   met1 strips (limit 2.8). Nine fingers of the same width give 2.55 mA/µm.

Contact arrays off the grid
   The guard rings' contact arrays started half a grid step off, so that
   rounding set some contacts 0.355 µm apart (mcon and licon spacing) once
   the rails grew for a feed at either end. The first contact is now placed
   on the grid.

Transimpedance of the high range at ff, 1.62 V, 85 °C
   With resistors low the amplifier's loop gain is least there, and the
   active loop multiplies the clamp's small rest conductance at x. The high
   range read 70.88 dBΩ against the project's 72 dBΩ on the neutralised
   core (71.32 dBΩ before the wider active driver). RF1b 25% longer gave
   71.65 dBΩ but 187.5 MHz at ff_hot. RF3 at l=2.2 gave 71.31 dBΩ with more
   bandwidth everywhere, and RF3 at l=3 71.64 dBΩ, but only 39.5° of phase
   margin at ff_cold_rhigh. RF3 at l=2.2 with RF1b at l=15.5 gives
   72.22 dBΩ, 227 MHz at ff_hot and 50.8° at ff_cold_rhigh. Each attempt
   is recorded with its four figures in doc/attempts.

Model and logic
---------------

Model agreement that could not fail
   The model bench first took the amplifier's gain as -vo/x and RF1 as
   (vo - x) from the closed-loop ac run whose transimpedance it then
   compared with the model's. With those two, the model's gain at 1 MHz
   follows from the figure it is judged on, and the error read 3e-5 dB at
   every corner. The gain and poles now come from an open-loop run broken
   at the first-stage gate, RF1 from its extracted device simulated alone,
   and the error is 0.005 to 0.03 dB.

Clamp conductance left out of the model
   With its parameters from the open-loop run, the model read about 0.05 dB
   high. The clamp conducts 0.14 to 0.16 µA at rest, because the unity-gain
   active inverter holds its source a little below x, and that shunt of up
   to 34 µS at x was missing. The model carries it as gin.

Half-length RF1 shorted in the layout
   Drawn at half its length, RF1 no longer spanned the routing channel, its
   via stacks landed on the vin track, and extraction refused the core with
   vin, fb and vss shorted. The fault's patch then also moved RF1 under the
   channel, so the fault reached the model bench. In the redrawn core the
   script places RF1's segments from their lengths, and the patch changes
   only the lengths (caught in the CI run of commit c21bf34).

Capacitance tests that passed whatever the value
   pytest.approx keeps an absolute tolerance of 1e-12 beside a relative one,
   which is larger than any capacitance in farads, so the first checks of
   the fitted capacitances could not fail. Every relative comparison in the
   model bench's tests now sets abs=0.
