source [file join [file dirname [info script]] .. .. .. views pins.tcl]
set stream [open $::env(LEF_IN) r]
set body [read $stream]
close $stream
if {[catch {obstruct_signal_metal $body} result]} {
    puts stderr $result
    exit 1
}
set stream [open $::env(LEF_OUT) w]
puts -nonewline $stream $result
close $stream
exit 0
