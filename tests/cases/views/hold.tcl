# holds CELL's .mag open, as a parallel view job does, until RELEASE exists
locking enable
load [file join $env(MAG_DIR) $env(CELL).mag]
set stream [open $env(HELD) w]
close $stream
for {set count 0} {$count < 1200 && ![file exists $env(RELEASE)]} {incr count} {
    after 50
}
exit 0
