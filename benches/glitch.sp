clock gate: departure of GCLK from its latched level while GATE moves in the high phase of CLK

.param fast_slew_ns=0.1 slow_slew_ns=1.5 gate_slew_ns=0.1 load_ff=2
.csparam supply={vdd}
.csparam fast_slew={fast_slew_ns*1e-9}
.csparam slow_slew={slow_slew_ns*1e-9}
.csparam gate_slew={gate_slew_ns*1e-9}

vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vclk CLK 0 pulse(0 {vdd} 1n 100p 100p 1 2)
vgate GATE 0 pulse(0 0 1n 100p 100p 1 2)
xdut CLK GATE VGND VGND VPWR VPWR GCLK pavise_clock_gate_4
cload GCLK 0 {load_ff*1e-15}

.control
set num_threads=1

* timing
let rise = 3e-9
let high = 4e-9
let fall = rise + high
let lead = 2.5e-9
let low_end = fall + 2e-9
let stop = low_end + 0.1e-9
let past_hold = 20e-12
let before_fall = 0.2e-9
let steps = 13
let spread = (vector(6)/5)^2

* levels
let tenth = supply/10
let half = supply/2
let ninetieth = supply*0.9

* values kept across runs live in the const plot, so every update names it
let slew = 0
let clock_ramp = 0
let gate_ramp = 0
let clock_start = 0
let judge = 0
let judge_stop = 0
let search_high = 0
let lower = 0
let upper = 0
let step = 0
let first = 0
let last = 0
let run = 0
let reached = 0
let failed = 0
let worst = -1
let worst_level = 0
let worst_edge = 0
let worst_move = 0
let worst_slew = 0
set problem = none
set hold_name = none

* the kit's slews run from 20% to 80% of the supply, so a linear edge takes slew/0.6 from rail to rail
let const.gate_ramp = gate_slew/0.6

foreach slew_index 0 1
  let const.slew = fast_slew
  set slew_name = fast
  if $slew_index eq 1
    let const.slew = slow_slew
    set slew_name = slow
  end

  * clock edges of this slew
  let const.clock_ramp = slew/0.6
  let const.clock_start = rise - clock_ramp/2
  let clock_width = high - clock_ramp
  alter @vclk[pulse] = [ 0 $&supply $&clock_start $&clock_ramp $&clock_ramp $&clock_width 1 ]
  * the search ends with a move after GCLK is judged, so that a gate without a latch still has a crossing
  let const.judge = fall - clock_ramp/2
  let const.judge_stop = judge + 50e-12
  let const.search_high = judge - rise + gate_ramp

  foreach level 1 0
    set hold_name = hold_low_{$slew_name}_ps
    if $level eq 1
      set hold_name = hold_high_{$slew_name}_ps
    end
    let away_level = (1 - $level)*supply
    let latched_level = $level*supply

    * hold time after CLK's 50% crossing
    let const.lower = -lead
    let const.upper = search_high
    let const.step = -2
    while step lt steps
      if failed eq 0
        let move = (lower + upper)/2
        if step eq -2
          let move = upper
        end
        if step eq -1
          let move = lower
        end
        let gate_delay = rise + move - gate_ramp/2
        alter @vgate[pulse] = [ $&latched_level $&away_level $&gate_delay $&gate_ramp $&gate_ramp 1 2 ]
        let const.reached = 0
        tran 10p $&judge_stop 0 10p
        let const.reached = vecmax(time)
        if reached lt judge_stop*0.999
          let const.failed = 1
          set problem = "the run for the hold time of latched level $level at the $slew_name slew stopped early"
        else
          meas tran gclk_end find v(gclk) at=$&judge
          let held = 0
          if abs(gclk_end - latched_level) lt half
            let held = 1
          end
          if step eq -2
            if held eq 0
              let const.failed = 1
              set problem = "GCLK is not at latched level $level by the end of the high phase at the $slew_name slew"
            end
          end
          if step eq -1
            if held eq 1
              let const.failed = 1
              set problem = "GATE moved before CLK rises does not reach the latch, latched level $level, $slew_name slew"
            end
          end
          if step ge 0
            if held eq 1
              let const.upper = move
            else
              let const.lower = move
            end
          end
        end
        destroy all
      end
      let const.step = step + 1
    end
    if failed eq 0
      let hold_ps = upper*1e12
      echo "$hold_name = $&hold_ps"
    end

    * moves from just past hold to shortly before CLK falls
    let const.first = upper + past_hold
    let const.last = high - before_fall
    * a hold time later than the last move (a gate without a latch) leaves one move time, just past it
    if last lt first
      let const.last = first
    end
    let const.run = 0
    while run lt 11
      * GATE stays away or comes back
      let index = run
      let edge = 1 - 2*$level
      let width = 1
      if run gt 5
        let index = run - 5
        let edge = -edge
      end
      let move = first + (last - first)*spread[index]
      let gate_delay = rise + move - gate_ramp/2
      let wanted = 1 - failed
      if run gt 5
        let gate_delay = rise + first - gate_ramp/2
        let width = move - first - gate_ramp
        if width lt 0
          let width = 0
        end
        if move lt first + 1e-15
          let wanted = 0
        end
      end
      if wanted eq 1
        alter @vgate[pulse] = [ $&latched_level $&away_level $&gate_delay $&gate_ramp $&gate_ramp $&width 2 ]
        let const.reached = 0
        tran 10p $&stop 0 10p
        let const.reached = vecmax(time)
        let departure = -1
        if reached lt stop*0.999
          let const.failed = 1
          set problem = "a run of latched level $level at the $slew_name slew stopped early"
        else
          if $level eq 1
            * settled GCLK to CLK's fall
            meas tran gclk_start find v(gclk) at=$&clock_start
            meas tran gclk_peak max v(gclk) from=$&clock_start to=$&fall
            if gclk_start gt tenth
              let const.failed = 1
              set problem = "GCLK is not low before CLK rises, latched level 1, $slew_name slew"
            end
            if gclk_peak lt ninetieth
              let const.failed = 1
              set problem = "GCLK never rises to 90% of the supply for latched level 1 at the $slew_name slew"
            end
            if failed eq 0
              meas tran gclk_10 when v(gclk)=$&tenth rise=1 from=$&clock_start
              meas tran gclk_50 when v(gclk)=$&half rise=1 from=$&clock_start
              meas tran gclk_90 when v(gclk)=$&ninetieth rise=1 from=$&clock_start
              let settled = gclk_50 + gclk_90 - gclk_10
              if settled gt fall
                let const.failed = 1
                set problem = "GCLK settles only after CLK falls, latched level 1, $slew_name slew"
              else
                meas tran high_top max v(gclk) from=$&settled to=$&fall
                meas tran high_bottom min v(gclk) from=$&settled to=$&fall
                let departure = supply - high_bottom
                if high_top - supply gt departure
                  let departure = high_top - supply
                end
              end
            end
          else
            * the latched-low window ends a fixed 2 ns after CLK falls, once the reopened latch has settled
            let low_start = rise - lead
            meas tran low_top max v(gclk) from=$&low_start to=$&low_end
            meas tran low_bottom min v(gclk) from=$&low_start to=$&low_end
            let departure = low_top
            if -low_bottom gt departure
              let departure = -low_bottom
            end
          end
        end

        * worst run
        let percent = departure/supply*100
        if percent gt worst
          let const.worst = percent
          let const.worst_level = $level
          let const.worst_edge = edge
          let const.worst_move = move
          let const.worst_slew = slew
        end
        destroy all
      end
      let const.run = run + 1
    end
  end
end

* figure
if failed eq 1
  echo "Error: $problem"
else
  let move_ns = worst_move*1e9
  let slew_ns = worst_slew*1e9
  echo "worst_latched_level = $&worst_level"
  echo "worst_gate_edge = $&worst_edge"
  echo "worst_move_ns = $&move_ns"
  echo "worst_clock_slew_ns = $&slew_ns"
  echo "gclk_deviation_pct = $&worst"
end
.endc
.end
