read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef lef/pavise_site.lef
foreach lef [lsort [glob lef/pavise_*.lef]] {
  if {$lef ne "lef/pavise_site.lef"} {
    read_lef $lef
  }
}
read_verilog tests/cases/tracks/rows.v
link_design rows

initialize_floorplan -site pavise_site -die_area $::env(DIE_AREA) -core_area $::env(CORE_AREA)
source $::env(TRACKS)
tapcell -distance $::env(TAP_DISTANCE) -tapcell_master pavise_tap_1

set block [ord::get_db_block]
puts "dbu [$block getDefUnits]"
foreach row [$block getRows] {
  lassign [$row getOrigin] x y
  puts "row [$row getName] $x $y [$row getOrient] [$row getSiteCount] [$row getSpacing]"
}
foreach layer [[ord::get_db_tech] getLayers] {
  if {[$layer getType] ne "ROUTING"} {
    continue
  }
  set grid [$block findTrackGrid $layer]
  if {$grid eq "NULL"} {
    puts "tracks [$layer getName] none"
    continue
  }
  puts "tracks [$layer getName] x [$grid getGridX]"
  puts "tracks [$layer getName] y [$grid getGridY]"
}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getName] eq "pavise_tap_1"} {
    lassign [$inst getLocation] x y
    puts "tap $x $y [$master getWidth]"
  }
}
