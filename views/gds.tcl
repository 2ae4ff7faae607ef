set script_name [file tail [info script]]
source [file join [file dirname [info script]] common.tcl]

# magic stamps the library and each structure with the time of writing; pin
# every date to 1970-01-01 so that a rebuilt GDS is identical byte for byte
proc pin_dates {path} {
    set stream [open $path rb]
    set data [read $stream]
    close $stream

    set epoch [binary format S12 {70 1 1 0 0 0 70 1 1 0 0 0}]
    set position 0
    while 1 {
        if {[binary scan $data @${position}SuSu length kind] != 2 || $length < 4} {
            fail "$path: broken record at byte $position"
        }
        if {$kind == 0x0102 || $kind == 0x0502} {
            set data [string replace $data [expr {$position + 4}] [expr {$position + 27}] $epoch]
        }
        if {$kind == 0x0400} {
            break
        }
        incr position $length
    }

    set stream [open $path wb]
    puts -nonewline $stream $data
    close $stream
}

run {
    set cell [load_cell]
    set out [setting OUT]
    set written [file join [scratch_folder $out] $cell.gds]

    gds write $written
    check_errors "writing $written"
    if {![file isfile $written] || [file size $written] == 0} {
        fail "magic wrote no GDS for $cell"
    }

    pin_dates $written
    finish $written $out
}
