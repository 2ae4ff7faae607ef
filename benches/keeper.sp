camouflaged pair: level of each dynamic node and Y through the longest evaluate, with a noise pulse on every low input
* vectors 0 to 2 are AB 00, 10, 01; cell 0 is the AND cell, judged at all three, and cell 1 the OR cell,
* judged at vector 0 only, since it reads 1 at the others.

.param evaluate_ns=500 noise_pct=20
.csparam supply={vdd}
.csparam evaluate={evaluate_ns*1e-9}
.csparam noise={noise_pct/100*vdd}

vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vclk CLK 0 pulse(0 {vdd} 10n 100p 100p 1 2)
va A 0 pwl(0 0 1n 0 2n 0 3n 0)
vb B 0 pwl(0 0 1n 0 2n 0 3n 0)

xand A B CLK VGND VGND VPWR VPWR yand pavise_camo_and2_1
xor A B CLK VGND VGND VPWR VPWR yor pavise_camo_or2_1
cand yand 0 5f
cor yor 0 5f

.control
set num_threads=1

* dynamic nodes of the drawn circuit
set dynamic_nodes = ( d )

* timing
let clock = 10e-9
let tend = clock + evaluate
let input_rise = 2e-9
let input_top = input_rise + 100e-12
let noise_peak = clock + evaluate/2
let noise_start = noise_peak - 0.5e-9
let noise_end = noise_peak + 0.5e-9

* levels
let precharged_level = supply*0.9

* values kept across runs live in the const plot, so every update names it
let reached = 0
let failed = 0
let found = 0
let dynamic_min = 1e3
let dynamic_cell = -1
let dynamic_vector = -1
let dynamic_node = -1
let output_max = -1e3
let output_cell = -1
let output_vector = -1
set problem = none

foreach vector 0 1 2
  * inputs: a high one rises before CLK, a low one carries the pulse
  if $vector eq 1
    alter @va[pwl] = [ 0 0 $&input_rise 0 $&input_top $&supply $&tend $&supply ]
  else
    alter @va[pwl] = [ 0 0 $&noise_start 0 $&noise_peak $&noise $&noise_end 0 ]
  end
  if $vector eq 2
    alter @vb[pwl] = [ 0 0 $&input_rise 0 $&input_top $&supply $&tend $&supply ]
  else
    alter @vb[pwl] = [ 0 0 $&noise_start 0 $&noise_peak $&noise $&noise_end 0 ]
  end

  let const.reached = 0
  tran 0.1n $&tend 0 1n
  let const.reached = vecmax(time)
  if reached lt tend*0.999
    let const.failed = 1
    set problem = "the run of vector $vector stopped early"
  else
    foreach cell 0 1
      set name = and
      if $cell eq 1
        set name = or
      end
      let judged = 1
      if $cell eq 1
        if $vector gt 0
          let judged = 0
        end
      end
      if judged eq 1
        let node_index = 0
        foreach node $dynamic_nodes
          * a cell without the net fails this let and leaves found at 0
          let const.found = 0
          let const.found = length(v(x{$name}.{$node}))
          if found eq 0
            let const.failed = 1
            set problem = "the $name cell has no net $node"
          else
            meas tran precharged find v(x{$name}.{$node}) at=$&clock
            meas tran dynamic_low min v(x{$name}.{$node}) from=$&clock to=$&tend
            if precharged lt precharged_level
              let const.failed = 1
              set problem = "$node of the $name cell is not precharged before CLK rises at vector $vector"
            end
            let dynamic_pct = dynamic_low/supply*100
            if dynamic_pct lt dynamic_min
              let const.dynamic_min = dynamic_pct
              let const.dynamic_cell = $cell
              let const.dynamic_vector = $vector
              let const.dynamic_node = node_index
            end
          end
          let node_index = node_index + 1
        end

        meas tran output_high max v(y{$name}) from=$&clock to=$&tend
        let output_pct = output_high/supply*100
        if output_pct gt output_max
          let const.output_max = output_pct
          let const.output_cell = $cell
          let const.output_vector = $vector
        end
      end
    end
  end
  destroy all
end

* figures
if failed eq 1
  echo "Error: $problem"
else
  echo "dynamic_worst_cell = $&dynamic_cell"
  echo "dynamic_worst_vector = $&dynamic_vector"
  echo "dynamic_worst_node = $&dynamic_node"
  echo "output_worst_cell = $&output_cell"
  echo "output_worst_vector = $&output_vector"
  echo "dynamic_min_pct = $&dynamic_min"
  echo "output_max_pct = $&output_max"
end
.endc
.end
