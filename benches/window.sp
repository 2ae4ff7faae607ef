camouflaged pair: switching window margins, offset and stage delay
* X of each cell is forced to the recording of its own unforced run plus a shift, through
* a resistor that is 1e15 ohm while X runs free; both shifts are bisected in the same runs.
* vectors 0 to 3 are AB 00, 10, 01, 11; timing 0 has the inputs high before CLK rises,
* timing 1 the last input 36 ns after it.

.csparam supply={vdd}
.csparam evaluate={evaluate_ns*1e-9}
.csparam sense={sense_ns*1e-9}

vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vclk CLK 0 pulse(0 {vdd} 10n 100p 100p 1 2)
va A 0 pulse(0 0 2n 100p 100p 1 2)
vb B 0 pulse(0 0 2n 100p 100p 1 2)

xand A B CLK VGND VGND VPWR VPWR yand pavise_camo_and2_1
xor A B CLK VGND VGND VPWR VPWR yor pavise_camo_or2_1
cand yand 0 5f
cor yor 0 5f

* forcing of X
rforce_and xand.x force_and 1e15
vshift_and force_and recorded_and dc 0
arecord_and %vd([recorded_and 0]) record_and
.model record_and filesource (file="x_and.txt" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
rforce_or xor.x force_or 1e15
vshift_or force_or recorded_or dc 0
arecord_or %vd([recorded_or 0]) record_or
.model record_or filesource (file="x_or.txt" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)

.control
set num_threads=1
let clock = 10e-9
let late = clock + 36e-9
let tend = clock + evaluate
let half = supply/2
let tenth = supply/10
let search_low = -0.3
let search_high = 0.7
let near = 15e-3
let and_worst = 1e3
let or_worst = 1e3
let delay_worst = 0
let and_offset = 0
let or_offset = 0
let and_low = 0
let and_high = 0
let or_low = 0
let or_high = 0
let and_at = 0
let or_at = 0
let and_done = 0
let or_done = 0
let or_active = 0
let and_probe = 0
let or_probe = 0
let step = 0
let run_end = 0
let last = 0
let missing = 0
let sense_end = 0
set and_where = none
set or_where = none
set delay_where = none
wrdata x_and.txt 0
wrdata x_or.txt 0

* values kept across runs live in the const plot, so every update names it
* vector 2 leads, as it most often gives the least AND margin; timing 1 has no vector 0,
* which would repeat timing 0
foreach timing 0 1
  foreach vector 2 1 0 3
    let run_vector = 1
    if $timing eq 1
      if $vector eq 0
        let run_vector = 0
      end
    end
    if run_vector eq 1
      let a_high = 0
      let b_high = 0
      if $vector eq 1
        let a_high = 1
      end
      if $vector eq 2
        let b_high = 1
      end
      if $vector eq 3
        let a_high = 1
        let b_high = 1
      end
      let a_time = 2e-9
      let b_time = 2e-9
      let const.last = clock
      if $timing eq 1
        if $vector eq 2
          let b_time = late
        else
          let a_time = late
        end
        if $vector eq 3
          let a_time = 2e-9
          let b_time = late
        end
        if $vector gt 0
          let const.last = late
        end
      end
      let a_level = a_high*supply
      let b_level = b_high*supply
      alter @va[pulse] = [ 0 $&a_level $&a_time 100p 100p 1 2 ]
      alter @vb[pulse] = [ 0 $&b_level $&b_time 100p 100p 1 2 ]
      let const.sense_end = last + sense

      * unforced run: X recordings and stage delay
      alter rforce_and 1e15
      alter rforce_or 1e15
      tran 0.1n $&tend 0 5n
      wrdata x_and.txt v(xand.x)
      wrdata x_or.txt v(xor.x)
      * a cell without a net X leaves xand.x a free node at 0 V
      if $vector gt 0
        meas tran and_x_end find v(xand.x) at=$&tend
        meas tran or_x_end find v(xor.x) at=$&tend
        if and_x_end lt 0.05
          let const.missing = 1
        end
        if or_x_end lt 0.05
          let const.missing = 1
        end
        meas tran or_peak max v(yor) from=$&last to=$&tend
        let delay = evaluate
        if or_peak gt half
          meas tran or_rise when v(yor)=$&half rise=1
          let delay = or_rise - last
        end
        if delay gt delay_worst
          let const.delay_worst = delay
          set delay_where = "or vector $vector timing $timing"
        end
      end
      if $vector eq 3
        meas tran and_peak max v(yand) from=$&last to=$&tend
        let delay = evaluate
        if and_peak gt half
          meas tran and_rise when v(yand)=$&half rise=1
          let delay = and_rise - last
        end
        if delay gt delay_worst
          let const.delay_worst = delay
          set delay_where = "and vector $vector timing $timing"
        end
      end
      destroy all

      * margins: both searches in the same forced runs. After the first search, a search starts at
      * the least margin so far and stops if it passes there, since it cannot lower the figure; if
      * it fails, its next run is 15 mV lower, where most such margins lie
      if $vector lt 3
        alter rforce_and 1
        let const.and_low = search_low
        let const.and_high = search_high
        let const.and_probe = 0
        if and_worst lt search_high
          let const.and_high = and_worst
          let const.and_probe = 1
        end
        let const.and_at = 0
        let const.or_low = search_low
        let const.or_high = search_high
        let const.or_probe = 0
        if or_worst lt search_high
          let const.or_high = or_worst
          let const.or_probe = 1
        end
        let const.or_at = 0
        let const.or_active = 0
        if $vector gt 0
          alter rforce_or 1
          let const.or_active = 1
        end
        let const.step = 0
        let const.and_done = 0
        let const.or_done = 1 - or_active
        while step lt 16
          let and_shift = (and_low + and_high)/2
          let or_shift = (or_low + or_high)/2
          if and_probe eq 1
            if step eq 0
              let and_shift = and_high
            end
            if step eq 1
              let and_shift = and_high - near
            end
          end
          if or_probe eq 1
            if step eq 0
              let or_shift = or_high
            end
            if step eq 1
              let or_shift = or_high - near
            end
          end
          let or_level = -or_shift
          alter vshift_and dc = $&and_shift
          alter vshift_or dc = $&or_level
          * the OR is judged within the sense time, so a run for it alone ends there
          let const.run_end = tend
          if and_done eq 1
            let const.run_end = sense_end
          end
          tran 0.1n $&run_end 0 5n
          if and_done eq 0
            meas tran and_peak max v(yand) from=0 to=$&tend
            let and_pass = 0
            if and_peak lt tenth
              let and_pass = 1
            else
              meas tran and_trip when v(yand)=$&tenth rise=1
              meas tran trip_x find v(xand.x) at=$&and_trip
              meas tran trip_and find v(xand.r_and) at=$&and_trip
              meas tran trip_or find v(xand.r_or) at=$&and_trip
              let const.and_at = trip_x - (trip_and + trip_or)/2
            end
            if and_pass eq 1
              let const.and_low = and_shift
            else
              let const.and_high = and_shift
            end
            if and_high - and_low lt 1e-3
              let const.and_done = 1
            end
          end
          if or_done eq 0
            meas tran or_peak max v(yor) from=$&last to=$&sense_end
            let or_pass = 0
            if or_peak gt half
              let or_pass = 1
              meas tran or_trip when v(yor)=$&half rise=1
              meas tran trip_x find v(xor.x) at=$&or_trip
              meas tran trip_and find v(xor.r_and) at=$&or_trip
              meas tran trip_or find v(xor.r_or) at=$&or_trip
              let const.or_at = trip_x - (trip_and + trip_or)/2
            end
            if or_pass eq 1
              let const.or_low = or_shift
            else
              let const.or_high = or_shift
            end
            if or_high - or_low lt 1e-3
              let const.or_done = 1
            end
          end
          let const.step = step + 1
          if and_done + or_done eq 2
            let const.step = 16
          end
          destroy all
        end
        if and_low lt and_worst
          let const.and_worst = and_low
          let const.and_offset = and_at
          set and_where = "vector $vector timing $timing"
        end
        if or_active eq 1
          if or_low lt or_worst
            let const.or_worst = or_low
            let const.or_offset = or_at
            set or_where = "vector $vector timing $timing"
          end
        end
        alter vshift_and dc = 0
        alter vshift_or dc = 0
        alter rforce_and 1e15
        alter rforce_or 1e15
      end
    end
  end
end
let and_mv = and_worst*1e3
let or_mv = or_worst*1e3
let and_offset_mv = and_offset*1e3
let or_offset_mv = or_offset*1e3
let delay_ns = delay_worst*1e9
if missing eq 1
  echo "Error: X of a cell stays at 0 V with an input high, so the bench forces no net of the cell"
else
  echo "and2_margin_mv = $&and_mv"
  echo "or2_margin_mv = $&or_mv"
  echo "camo2_delay_ns = $&delay_ns"
  echo "and2_offset_mv = $&and_offset_mv"
  echo "or2_offset_mv = $&or_offset_mv"
  echo "worst: and $and_where, or $or_where, delay $delay_where"
end
.endc
.end
