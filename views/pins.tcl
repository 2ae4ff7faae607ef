# a signal pin keeps its li1 and the met1 of its net becomes obstruction: the block's router works out
# access to every pin shape, which took minutes for a camouflaged cell with its met1 as pin; the
# generator keeps a met1 landing free over one li1 node of each signal pin
proc obstruct_signal_metal {body} {
    set lines {}
    set moved {}
    set macro ""
    set pin ""
    set obstruction -1
    set end -1
    foreach line [split $body "\n"] {
        if {[regexp {^MACRO (\S+)$} $line -> macro]} {
        } elseif {[regexp {^  PIN (\S+)$} $line -> pin]} {
            set signal 0
            set layer ""
            set li1 0
        } elseif {$pin ne "" && $line eq "  END $pin"} {
            if {$signal && $li1 == 0} {
                error "signal pin $pin has no li1 shape"
            }
            set pin ""
        } elseif {$pin ne "" && [regexp {^    USE (\S+) ;$} $line -> use]} {
            set signal [expr {$use eq "SIGNAL"}]
        } elseif {$pin ne "" && $signal} {
            if {[regexp {^      LAYER (\S+) ;$} $line -> layer]} {
                if {$layer eq "met1"} {
                    continue
                }
            } elseif {[regexp {^        RECT -?[0-9.]+ -?[0-9.]+ -?[0-9.]+ -?[0-9.]+ ;$} $line]} {
                if {$layer eq ""} {
                    error "pin $pin has a shape before its layer"
                } elseif {$layer eq "li1"} {
                    incr li1
                } elseif {$layer eq "met1"} {
                    lappend moved $line
                    continue
                }
            } elseif {$line ni {"" "    PORT" "    END"}
                    && ![regexp {^    (DIRECTION|ANTENNAGATEAREA|ANTENNADIFFAREA) \S+ ;$} $line]} {
                error "unexpected line in pin $pin: [string trim $line]"
            }
        } elseif {$pin eq "" && $line eq "  OBS"} {
            set obstruction [llength $lines]
        } elseif {$macro ne "" && $line eq "END $macro"} {
            set end [llength $lines]
        }
        lappend lines $line
    }
    if {$pin ne ""} {
        error "pin $pin has no end"
    }
    if {$end < 0} {
        error "no end of a macro"
    }
    if {[llength $moved] == 0} {
        return $body
    }
    set metal [linsert $moved 0 "      LAYER met1 ;"]
    if {$obstruction >= 0} {
        set lines [linsert $lines [expr {$obstruction + 1}] {*}$metal]
    } else {
        set lines [linsert $lines $end "  OBS" {*}$metal "  END"]
    }
    return [join $lines "\n"]
}
