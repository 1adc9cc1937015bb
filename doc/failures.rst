Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause
and the fix now in the circuit.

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
