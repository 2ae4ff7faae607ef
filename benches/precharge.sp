camouflaged pair: supply current in precharge with every input high
* each personality on its own supply; the worst of the two is the figure

vand_supply VPWR_AND 0 {vdd}
vor_supply VPWR_OR 0 {vdd}
vclk CLK 0 0
va A 0 {vdd}
vb B 0 {vdd}

xand A B CLK 0 0 VPWR_AND VPWR_AND yand pavise_camo_and2_1
xor A B CLK 0 0 VPWR_OR VPWR_OR yor pavise_camo_or2_1

.control
set num_threads=1
op
let and_na = -i(vand_supply)*1e9
let or_na = -i(vor_supply)*1e9
let worst = and_na
if or_na gt and_na
  let worst = or_na
end
echo "camo2_and_na = $&and_na"
echo "camo2_or_na = $&or_na"
echo "camo2_max_na = $&worst"
.endc
.end
