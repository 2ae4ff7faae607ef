pavise camouflaged domino gate, logic and X levels at one corner
* corner.spice in the working folder holds the .lib line, the options, .temp and .param vdd, and
* netlist.spice the two cells, schematic or extracted (sizing.py writes both)

.include corner.spice
.include netlist.spice

.param load=5f
.option seed=1

* supplies, one branch per cell
Vsupply vdd 0 {vdd}
Vand_supply vdd and_vpwr 0
Vor_supply vdd or_vpwr 0

* nine vectors of 6 ns precharge and 6 ns evaluate, AB = 00 10 01 11 10 00 11 01 00
Vclk clk 0 pulse(0 {vdd} 6n 80p 80p 5.92n 12n 9)
Va a 0 pwl(0 0 12.5n 0 12.58n {vdd} 24.5n {vdd} 24.58n 0 36.5n 0 36.58n {vdd}
+ 60.5n {vdd} 60.58n 0 72.5n 0 72.58n {vdd} 84.5n {vdd} 84.58n 0)
Vb b 0 pwl(0 0 24.5n 0 24.58n {vdd} 48.5n {vdd} 48.58n 0 72.5n 0 72.58n {vdd}
+ 96.5n {vdd} 96.58n 0)

Xand a b clk 0 0 and_vpwr and_vpwr y_and pavise_camo_and2_1
Xor a b clk 0 0 or_vpwr or_vpwr y_or pavise_camo_or2_1
Cand y_and 0 {load}
Cor y_or 0 {load}

* one input high through a 500 ns evaluate
Vlong_clk long_clk 0 pwl(0 0 6n 0 6.08n {vdd})
Vlong_a long_a 0 pwl(0 0 0.5n 0 0.58n {vdd})
Xlong long_a 0 long_clk 0 0 vdd vdd y_long pavise_camo_and2_1
Xlong_or long_a 0 long_clk 0 0 vdd vdd y_long_or pavise_camo_or2_1
Clong y_long 0 {load}
Clong_or y_long_or 0 {load}

.control
set num_threads=1
tran 5p 507n

let supply = v(vdd)[0]
let half = supply/2
let k = 0
while k < 9
  let precharge_end = (12*k + 6)*1e-9 - 10e-12
  let evaluate_end = (12*k + 12)*1e-9 - 10e-12
  let window = 1e-9
  let current_start = precharge_end - window
  let evaluate_start = evaluate_end - window
  meas tran in_a find v(a) at=$&evaluate_end
  meas tran in_b find v(b) at=$&evaluate_end
  meas tran and_precharge find v(y_and) at=$&precharge_end
  meas tran and_evaluate find v(y_and) at=$&evaluate_end
  meas tran and_x find v(xand.x) at=$&evaluate_end
  meas tran and_i_precharge avg i(Vand_supply) from=$&current_start to=$&precharge_end
  meas tran and_i_evaluate avg i(Vand_supply) from=$&evaluate_start to=$&evaluate_end
  meas tran or_precharge find v(y_or) at=$&precharge_end
  meas tran or_evaluate find v(y_or) at=$&evaluate_end
  meas tran or_x find v(xor.x) at=$&evaluate_end
  meas tran or_i_precharge avg i(Vor_supply) from=$&current_start to=$&precharge_end
  meas tran or_i_evaluate avg i(Vor_supply) from=$&evaluate_start to=$&evaluate_end
  echo "vector $&k $&in_a $&in_b and $&and_precharge $&and_evaluate $&and_x $&and_i_precharge $&and_i_evaluate or $&or_precharge $&or_evaluate $&or_x $&or_i_precharge $&or_i_evaluate"
  let k = k + 1
end

meas tran long_y_max max v(y_long) from=6n to=506n
meas tran long_x_end find v(xlong.x) at=506n
echo "long $&supply $&long_y_max $&long_x_end"
meas tran long_flip trig v(long_clk) val=$&half rise=1 targ v(y_long) val=$&half rise=1
meas tran long_or_delay trig v(long_clk) val=$&half rise=1 targ v(y_long_or) val=$&half rise=1
.endc

.end
