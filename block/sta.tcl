proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc stop {message} {
    puts "error: $message"
    exit 1
}

proc driver_cell {pin} {
    set drivers [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
    if {[llength $drivers] == 0} {
        return ""
    }
    return [get_property [get_cells -of_objects [lindex $drivers 0]] ref_name]
}

proc race {name check args} {
    puts "section $name $check"
    report_checks -path_delay [expr {$check eq "setup" ? "max" : "min"}] {*}$args \
        -format full_clock_expanded -fields {slew cap} -digits 4
}

# design
set liberty [setting LIBERTY ""]
if {[llength $liberty] == 0} {
    stop "no Liberty given in LIBERTY"
}
foreach path $liberty {
    read_liberty $path
}
read_verilog [setting NETLIST build/block/keyed_match.v]
link_design [setting TOP keyed_match]
set spef [setting SPEF ""]
if {$spef ne ""} {
    read_spef $spef
}
read_sdc [setting SDC block/block.sdc]

# domino gates and the latches on either side
set domino [get_cells -quiet -filter "ref_name =~ pavise_camo_*"]
set domino_inputs [get_pins -quiet -of_objects $domino -filter "direction == input && name != CLK"]
set input_latches {}
set output_latches {}
foreach latch [get_cells -quiet -filter "ref_name =~ pavise_latch_*"] {
    set data [get_pins [get_full_name $latch]/D]
    if {[string match pavise_camo_* [driver_cell $data]]} {
        lappend output_latches $latch
    } else {
        lappend input_latches $latch
    }
}
if {[llength $domino_inputs] == 0 || [llength $input_latches] == 0 || [llength $output_latches] == 0} {
    stop "the netlist has no domino gate, input latch or output latch to time"
}
set input_latch_outputs [get_pins -of_objects $input_latches -filter "direction == output"]
set output_latch_inputs [get_pins -of_objects $output_latches -filter "name == D"]

# latest data at the input latches
# Each data port arrives half a period after the clock edge that closes its latch. STA clips an arrival
# past the close to the latch's max time borrow, so the latch passes it on at its close less its setup,
# which is the latest data the latch admits.
set period [get_property [get_clocks clk] period]
set data_ports {}
foreach latch $input_latches {
    set ports [get_ports -quiet -of_objects [get_nets -of_objects [get_pins [get_full_name $latch]/D]]]
    if {[llength $ports] == 0} {
        stop "[get_full_name $latch]/D is not driven from a port, so its close cannot be timed this way"
    }
    lappend data_ports {*}$ports
}
set_input_delay -max [expr {1.5 * $period}] -clock clk $data_ports

# races
race input setup -through $input_latch_outputs -fall_to $domino_inputs
race input hold -through $input_latch_outputs -fall_to $domino_inputs
race output hold -fall_to $output_latch_inputs
if {$spef ne ""} {
    puts "section parasitics"
    report_parasitic_annotation
}
puts "section end"
