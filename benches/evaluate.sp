camouflaged pair: mean supply current through the longest evaluate, every input vector
* each personality on its own supply; vectors 0 to 3 are AB 00, 10, 01, 11, cell 0 is the AND
* cell and cell 1 the OR cell

.csparam supply={vdd}
.csparam evaluate={evaluate_ns*1e-9}

vand_supply VPWR_AND 0 {vdd}
vor_supply VPWR_OR 0 {vdd}
* CLK crosses half the supply evaluate_ns apart, and the mean runs between those crossings
vclk CLK 0 pulse(0 {vdd} 10n 100p 100p {evaluate_ns*1e-9 - 100p} 1)
va A 0 pwl(0 0 1n 0 2n 0 3n 0)
vb B 0 pwl(0 0 1n 0 2n 0 3n 0)

xand A B CLK 0 0 VPWR_AND VPWR_AND yand pavise_camo_and2_1
xor A B CLK 0 0 VPWR_OR VPWR_OR yor pavise_camo_or2_1
cand yand 0 5f
cor yor 0 5f

.control
set num_threads=1

* timing
let clock = 10e-9
let edge = 100e-12
let start = clock + edge/2
let stop = start + evaluate
let tend = stop + 10e-9
let input_rise = 2e-9
let input_top = input_rise + edge

* D and the clock inverter of the pair take 15 fC (schematic) to 80 fC (extracted) from the supply in
* each precharge after an evaluate; a supply that feeds no cell carries some fA of well leakage at most
let precharge_floor = 0.1e-15

* values kept across runs live in the const plot, so every update names it
let reached = 0
let failed = 0
let and_worst = -1e3
let or_worst = -1e3
let and_precharge = 0
let or_precharge = 0
let worst = -1e3
let worst_cell = -1
let worst_vector = -1
set problem = none

foreach vector 0 1 2 3
  * inputs: a high one rises before CLK
  let a_level = 0
  let b_level = 0
  if $vector eq 1
    let a_level = supply
  end
  if $vector eq 2
    let b_level = supply
  end
  if $vector eq 3
    let a_level = supply
    let b_level = supply
  end
  alter @va[pwl] = [ 0 0 $&input_rise 0 $&input_top $&a_level $&tend $&a_level ]
  alter @vb[pwl] = [ 0 0 $&input_rise 0 $&input_top $&b_level $&tend $&b_level ]

  let const.reached = 0
  tran 0.1n $&tend 0 1n
  let const.reached = vecmax(time)
  if reached lt tend*0.999
    if failed eq 0
      set problem = "the run of vector $vector stopped early"
    end
    let const.failed = 1
  else
    foreach cell 0 1
      set name = and
      if $cell eq 1
        set name = or
      end
      meas tran evaluate_charge integ i(v{$name}_supply) from=$&start to=$&stop
      meas tran precharge_charge integ i(v{$name}_supply) from=$&stop to=$&tend
      let mean_ua = -evaluate_charge/(stop - start)*1e6
      if $cell eq 0
        let const.and_precharge = and_precharge - precharge_charge
        if mean_ua gt and_worst
          let const.and_worst = mean_ua
        end
      else
        let const.or_precharge = or_precharge - precharge_charge
        if mean_ua gt or_worst
          let const.or_worst = mean_ua
        end
      end
      if mean_ua gt worst
        let const.worst = mean_ua
        let const.worst_cell = $cell
        let const.worst_vector = $vector
      end
    end
  end
  destroy all
end

* a supply that carries no precharge charge feeds no cell
if failed eq 0
  if and_precharge lt precharge_floor
    let const.failed = 1
    set problem = "the supply of the and cell carries no charge in precharge"
  end
  if or_precharge lt precharge_floor
    if failed eq 0
      set problem = "the supply of the or cell carries no charge in precharge"
    end
    let const.failed = 1
  end
end

* figures
if failed eq 1
  echo "Error: $problem"
else
  echo "camo2_worst_cell = $&worst_cell"
  echo "camo2_worst_vector = $&worst_vector"
  echo "camo2_and_ua = $&and_worst"
  echo "camo2_or_ua = $&or_worst"
  echo "camo2_max_ua = $&worst"
end
.endc
.end
