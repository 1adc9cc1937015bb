nought-echo loop stability of the amplifier, the active path and the buffer
.include ../spice/tia_analog.spice

.param gain=0

* supply and enable
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
venable enable_source 0 {vdd}
renable enable_source en 50

* range select, low unless a row sets gain
vgain gain_source 0 {vdd*gain}
rgain gain_source high 50

* code 16, comparator clock low
vlow low 0 0
rpos3 low pos3 50
rpos2 low pos2 50
rpos1 low pos1 50
rpos0 low pos0 50
rneg3 low neg3 50
rneg2 low neg2 50
rneg1 low neg1 50
rneg0 low neg0 50
rnegfix low negfix 50
rclock low cmp_clk 50

* photodiode and load
iapd 0 x dc 0
capd x 0 470f
cload vout 0 200f

* loop probes
* each probe is a zero-volt source with a current injector on its positive node, for Tian's method
* the input and clamp probes both start at x, so one current injection there serves both
vloop_input x vin dc 0 ac 0
vloop_clamp x clamp dc 0 ac 0
iloop_x 0 x dc 0 ac 0
vloop_buffer vf vg dc 0 ac 0
iloop_f 0 vf dc 0 ac 0

xanalog x vin clamp vg vf vout vo vrep pos3 pos2 pos1 pos0 neg3 neg2 neg1 neg0 negfix high
+ cmp_clk cmp en vdd 0 tia_analog

.save v(x) v(vf) i(vloop_input) i(vloop_clamp) i(vloop_buffer)

.control
* dc inputs from 0 to 1.5 mA on a grid of 3.125 uA, indexed 0 to 480. Every 16th point (50 uA)
* is solved first, then the points halfway to the nearest solved neighbours of each loop's
* worst point, until they are one grid step apart
* every point is solved on its own: at ff_cold_rhigh even a dc sweep's points, which start
* from the last solution, fall back to gmin stepping
setplot new
set book_plot = $curplot
let fine_ua = 3.125
let points = 481
let coarse = 16
let solved = vector(points) * 0
let pending = vector(points) * 0
let margin_on = vector(points) * 0 + 1000
let margin_active = vector(points) * 0 + 1000
let margin_buffer = vector(points) * 0 + 1000
let peak_active = vector(points) * 0 - 1000
let crossed_on_at = vector(points) * 0
let crossed_active_at = vector(points) * 0
let crossed_buffer_at = vector(points) * 0
let counted_at = vector(points) * 0
let gain_on_at = vector(points) * 0
let cross_on_at = vector(points) * 0
let cross_active_at = vector(points) * 0
let cross_buffer_at = vector(points) * 0
let index = 0
while index < points
  let pending[index] = 1
  let index = index + coarse
end

set pm_off = -1000
set gain_off = -1000
set cross_off = 0
let solved_count = 0
let rounds = 0

let waiting = 1
while waiting > 0
  let index = 0
  while index < points
    if pending[index] > 0
      let ua = index * fine_ua
      let idc = ua * 1u
      alter iapd dc = $&idc
      op
      let clamp_now = i(vloop_clamp)
      set plot_op = $curplot

      * voltage injection at each probe, then current injection at x and at vf
      alter vloop_input acmag=1
      ac dec 20 1meg 20g
      alter vloop_input acmag=0
      let vx = v(x)
      let ix = i(vloop_input)
      set plot_input = $curplot
      alter vloop_clamp acmag=1
      ac dec 20 1meg 20g
      alter vloop_clamp acmag=0
      let vx = v(x)
      let ix = i(vloop_clamp)
      set plot_clamp = $curplot
      alter iloop_x acmag=1
      ac dec 20 1meg 20g
      alter iloop_x acmag=0
      let vx = v(x)
      let ix_input = i(vloop_input)
      let ix_clamp = i(vloop_clamp)
      set plot_x = $curplot
      alter vloop_buffer acmag=1
      ac dec 20 1meg 20g
      alter vloop_buffer acmag=0
      let vx = v(vf)
      let ix = i(vloop_buffer)
      set plot_buffer = $curplot
      alter iloop_f acmag=1
      ac dec 20 1meg 20g
      alter iloop_f acmag=0
      let vx = v(vf)
      let ix = i(vloop_buffer)
      set plot_f = $curplot
      setplot $book_plot
      let counted_here = {$plot_op}.clamp_now gt 1u
      let frequency_here = {$plot_x}.frequency

      foreach probe 1 2 3
        if $probe = 1
          let d = {$plot_input}.ix*{$plot_x}.vx - {$plot_input}.vx*{$plot_x}.ix_input
          let t = -1/(1 - 1/(2*d + {$plot_input}.vx + {$plot_x}.ix_input))
        end
        if $probe = 2
          let d = {$plot_clamp}.ix*{$plot_x}.vx - {$plot_clamp}.vx*{$plot_x}.ix_clamp
          let t = -1/(1 - 1/(2*d + {$plot_clamp}.vx + {$plot_x}.ix_clamp))
        end
        if $probe = 3
          let d = {$plot_buffer}.ix*{$plot_f}.vx - {$plot_buffer}.vx*{$plot_f}.ix
          let t = -1/(1 - 1/(2*d + {$plot_buffer}.vx + {$plot_f}.ix))
        end

        * unity crossings, with the phase taken from the sign of the loop gain at 1 MHz
        * the phase at 1 MHz is brought into -270 to 90 deg, so a loop that is positive
        * there sits near -180 deg and fails, on whichever side of 180 deg cph starts
        let tdb = db(t)
        let phase = 180/pi*cph(t)
        let offset = 360*floor((phase[0] + 270)/360)
        let n = length(t)
        let margin = 1000
        let crossing = 0
        let count = 0
        let j = 1
        while j < n
          let k = j - 1
          if tdb[k]*tdb[j] <= 0
            if tdb[k] <> tdb[j]
              let share = tdb[k]/(tdb[k] - tdb[j])
              let here = 180 + phase[k] + share*(phase[j] - phase[k]) - offset
              let count = count + 1
              if here < margin
                let margin = here
                let crossing = real(frequency_here[k])*(real(frequency_here[j])/real(frequency_here[k]))^share
              end
            end
          end
          let j = j + 1
        end

        * a loop still above unity at 20 GHz is taken as unstable
        let last = n - 1
        if tdb[last] > 0
          let margin = -1000
          let crossing = real(frequency_here[last])
          let count = count + 1
        end
        let crossing_mhz = crossing/1e6

        if $probe = 1
          let gain_on_at[index] = tdb[0]
          let cross_on_at[index] = crossing_mhz
          let crossed_on_at[index] = count gt 0
          if count > 0
            let margin_on[index] = margin
          end
          if index = 0
            if count > 0
              set pm_off = $&margin
            end
            let gain_here = tdb[0]
            set gain_off = $&gain_here
            set cross_off = $&crossing_mhz
          end
        end
        if $probe = 2
          let counted_at[index] = counted_here
          let peak_active[index] = vecmax(tdb)
          let cross_active_at[index] = crossing_mhz
          let crossed_active_at[index] = count gt 0
          if count > 0
            let margin_active[index] = margin
          end
        end
        if $probe = 3
          let cross_buffer_at[index] = crossing_mhz
          let crossed_buffer_at[index] = count gt 0
          if count > 0
            let margin_buffer[index] = margin
          end
        end
      end

      destroy $plot_op $plot_input $plot_clamp $plot_x $plot_buffer $plot_f
      let solved[index] = 1
      let pending[index] = 0
      let solved_count = solved_count + 1
    end
    let index = index + 1
  end

  * worst point of each loop so far: the least margin among points with a crossing, and for the
  * active loop, among conducting points, or its largest gain where none crosses
  let worst_on_index = -1
  let worst_active_index = -1
  let peak_active_index = -1
  let worst_buffer_index = -1
  let index = 0
  while index < points
    if solved[index] > 0
      if crossed_on_at[index] > 0
        if worst_on_index < 0
          let worst_on_index = index
        else
          if margin_on[index] < margin_on[worst_on_index]
            let worst_on_index = index
          end
        end
      end
      if crossed_buffer_at[index] > 0
        if worst_buffer_index < 0
          let worst_buffer_index = index
        else
          if margin_buffer[index] < margin_buffer[worst_buffer_index]
            let worst_buffer_index = index
          end
        end
      end
      if counted_at[index] > 0
        if crossed_active_at[index] > 0
          if worst_active_index < 0
            let worst_active_index = index
          else
            if margin_active[index] < margin_active[worst_active_index]
              let worst_active_index = index
            end
          end
        end
        if peak_active_index < 0
          let peak_active_index = index
        else
          if peak_active[index] > peak_active[peak_active_index]
            let peak_active_index = index
          end
        end
      end
    end
    let index = index + 1
  end
  if worst_active_index < 0
    let worst_active_index = peak_active_index
  end

  * halfway to the nearest solved neighbour on either side of each worst point
  let waiting = 0
  foreach target 1 2 3
    if $target = 1
      let centre = worst_on_index
    end
    if $target = 2
      let centre = worst_active_index
    end
    if $target = 3
      let centre = worst_buffer_index
    end
    if centre >= 0
      let below = centre - 1
      let found = 0
      while below >= 0
        if solved[below] > 0
          let found = 1
          break
        end
        let below = below - 1
      end
      if found > 0
        if centre - below > 1
          let middle = below + floor((centre - below)/2)
          let pending[middle] = 1
          let waiting = waiting + 1
        end
      end
      let above = centre + 1
      let found = 0
      while above < points
        if solved[above] > 0
          let found = 1
          break
        end
        let above = above + 1
      end
      if found > 0
        if above - centre > 1
          let middle = centre + floor((above - centre)/2)
          let pending[middle] = 1
          let waiting = waiting + 1
        end
      end
    end
  end
  let rounds = rounds + 1
end

* figures at the worst points
set worst_on = -1000
set gain_on = -1000
set cross_on = 0
set worst_on_ua = -1
if worst_on_index >= 0
  let picked = margin_on[worst_on_index]
  set worst_on = $&picked
  let picked = gain_on_at[worst_on_index]
  set gain_on = $&picked
  let picked = cross_on_at[worst_on_index]
  set cross_on = $&picked
  let ua = worst_on_index * fine_ua
  set worst_on_ua = $&ua
end
set worst_buffer = -1000
set cross_buffer = 0
set worst_buffer_ua = -1
if worst_buffer_index >= 0
  let picked = margin_buffer[worst_buffer_index]
  set worst_buffer = $&picked
  let picked = cross_buffer_at[worst_buffer_index]
  set cross_buffer = $&picked
  let ua = worst_buffer_index * fine_ua
  set worst_buffer_ua = $&ua
end

* with the active loop below unity gain at every conducting point there is no crossing, and
* the margin is unbounded, so 180 deg is printed beside the largest loop gain
set worst_active = -1000
set cross_active = 0
set gain_active = -1000
set worst_active_ua = -1
if peak_active_index >= 0
  let picked = peak_active[peak_active_index]
  set gain_active = $&picked
end
if worst_active_index >= 0
  let ua = worst_active_index * fine_ua
  set worst_active_ua = $&ua
  if crossed_active_at[worst_active_index] > 0
    let picked = margin_active[worst_active_index]
    set worst_active = $&picked
    let picked = cross_active_at[worst_active_index]
    set cross_active = $&picked
  else
    if peak_active[worst_active_index] < 0
      set worst_active = 180
    end
  end
end

* counts and the inputs without a crossing, over the solved points
let crossed_on = 0
let crossed_active = 0
let crossed_buffer = 0
let conducting = 0
set without_on = ""
set solved_inputs = ""
let index = 0
while index < points
  if solved[index] > 0
    let ua = index * fine_ua
    set solved_inputs = "$solved_inputs $&ua"
    let crossed_on = crossed_on + crossed_on_at[index]
    let crossed_buffer = crossed_buffer + crossed_buffer_at[index]
    let conducting = conducting + counted_at[index]
    if counted_at[index] > 0
      let crossed_active = crossed_active + crossed_active_at[index]
    end
    if crossed_on_at[index] = 0
      set without_on = "$without_on $&ua"
    end
  end
  let index = index + 1
end

echo pm_off_deg = $pm_off
echo gain_off_1mhz_db = $gain_off
echo crossover_off_mhz = $cross_off
echo pm_on_deg = $worst_on
echo pm_on_input_ua = $worst_on_ua
echo gain_on_1mhz_db = $gain_on
echo crossover_on_mhz = $cross_on
echo on_points_crossing = $&crossed_on
echo on_inputs_without_crossing_ua: $without_on
echo pm_active_deg = $worst_active
echo pm_active_input_ua = $worst_active_ua
echo active_points_conducting = $&conducting
echo active_points_crossing = $&crossed_active
echo active_gain_max_db = $gain_active
echo crossover_active_mhz = $cross_active
echo pm_buffer_deg = $worst_buffer
echo pm_buffer_input_ua = $worst_buffer_ua
echo crossover_buffer_mhz = $cross_buffer
echo buffer_points_crossing = $&crossed_buffer
echo points_solved = $&solved_count
echo inputs_solved_ua: $solved_inputs
echo refinement_rounds = $&rounds
.endc
.end
