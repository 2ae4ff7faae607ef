# magic reports errors and warnings through puts on stderr, and its commands
# return normally after them; count them here so that a step can be failed.
set ::magic_errors 0
set ::scratch ""
rename ::puts ::magic_puts

proc ::puts {args} {
    set channel stdout
    if {[llength $args] == 3} {
        set channel [lindex $args 1]
    } elseif {[llength $args] == 2 && [lindex $args 0] ne "-nonewline"} {
        set channel [lindex $args 0]
    }

    # magic 8.3.629 prints this for every group of four values that it reads,
    # truncated or not, so it is not counted; load_cell counts them itself.
    set spurious [string match "Mask-hint property number of values is not divisible by four*" \
        [lindex $args end]]
    if {$channel eq "stderr" && !$spurious} {
        incr ::magic_errors
    }
    ::magic_puts {*}$args
}

proc fail {message} {
    ::magic_puts stderr "$::script_name: $message"
    if {$::scratch ne ""} {
        file delete -force $::scratch
    }
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc check_errors {step} {
    if {$::magic_errors > 0} {
        fail "magic reported $::magic_errors error(s) while $step"
    }
}

proc load_cell {} {
    set cell [setting CELL]
    set path [file join [setting MAG_DIR] $cell.mag]
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }

    # mask hints must come in whole rectangles
    set stream [open $path r]
    set lines [split [read $stream] "\n"]
    close $stream
    foreach line $lines {
        if {[regexp {^string (MASKHINTS_\S+)\s+(.*)$} $line -> name values]
                && ([llength $values] == 0 || [llength $values] % 4 != 0)} {
            fail "$path: $name does not hold whole rectangles"
        }
    }

    # the views only read the .mag; under make -j a second magic on a locked
    # file opens it read-only and leaves cellname list self empty
    locking disable
    load $path
    check_errors "reading $path"
    if {[cellname list self] ne $cell} {
        fail "$path did not load as cell $cell"
    }
    return $cell
}

# magic writes into a folder beside the output, which is renamed into place
# only once every step has passed
proc scratch_folder {out} {
    set folder [file dirname $out]
    file mkdir $folder
    set ::scratch [file join $folder ".[file tail $out].[pid]"]
    file delete -force $::scratch
    file mkdir $::scratch
    return $::scratch
}

proc finish {written out} {
    file rename -force $written $out
    file delete -force $::scratch
    set ::scratch ""
}

proc run {body} {
    if {[catch {uplevel #0 $body} message]} {
        fail $message
    }
    exit 0
}
