# usage: tclsh layout/merge_fingers.tcl EXTRACTED MERGED
#
# Magic lists every finger of a multi-finger transistor as a device of its own,
# 719 in terdiv_core, and ngspice spends its time on them. Fingers in parallel
# (same model, length, gate, bulk and source-drain pair) become one device with
# nf fingers, the summed width and the summed junction areas, as the schematic
# writes it. Capacitors, resistors and node names pass through unchanged.

namespace eval merge {}

proc merge::number {text} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower $text]
    foreach {suffix scale} $scales {
        if {[string match *$suffix $lower]} {
            set mantissa [string range $lower 0 end-[string length $suffix]]
            if {[string is double -strict $mantissa]} {
                return [expr {$mantissa * $scale}]
            }
        }
    }
    if {![string is double -strict $lower]} {
        error "unreadable number '$text'"
    }
    return $lower
}

proc merge::parameters {words} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> name value]} {
            error "unreadable parameter '$word'"
        }
        dict set values [string tolower $name] [merge::number $value]
    }
    return $values
}

proc merge::netlist {text} {
    set head {}
    set tail {}
    set groups [dict create]
    set order {}
    set seen_ends 0
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            error "continuation lines are not expected"
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[regexp -nocase {^x} [lindex $words 0]] && [regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
            if {$seen_ends} {
                error "a device after .ends"
            }
            lassign [lrange $words 1 5] drain gate source bulk model
            set values [merge::parameters [lrange $words 6 end]]
            foreach name {w l ad as pd ps} {
                if {![dict exists $values $name]} {
                    error "[lindex $words 0] has no $name"
                }
            }
            if {[dict exists $values nf] || [dict exists $values m]} {
                error "[lindex $words 0] is already merged"
            }

            # the pair is unordered, so a finger drawn the other way round
            # brings its drain area to the source side
            if {[string compare $drain $source] > 0} {
                lassign [list $source $drain] drain source
                foreach {a b} {ad as pd ps} {
                    set swap [dict get $values $a]
                    dict set values $a [dict get $values $b]
                    dict set values $b $swap
                }
            }
            set key [list $model [dict get $values l] $gate $bulk $drain $source]
            if {![dict exists $groups $key]} {
                lappend order $key
                dict set groups $key [dict create nf 0 w 0 ad 0 as 0 pd 0 ps 0]
            }
            dict with groups $key {
                incr nf
                set w [expr {$w + [dict get $values w]}]
                set ad [expr {$ad + [dict get $values ad]}]
                set as [expr {$as + [dict get $values as]}]
                set pd [expr {$pd + [dict get $values pd]}]
                set ps [expr {$ps + [dict get $values ps]}]
            }
        } elseif {[regexp -nocase {^\.ends} [lindex $words 0]]} {
            set seen_ends 1
            lappend tail $line
        } elseif {$seen_ends} {
            lappend tail $line
        } else {
            lappend head $line
        }
    }
    if {!$seen_ends || [llength $order] == 0} {
        error "no subcircuit with transistors was read"
    }

    set devices {}
    set index 0
    foreach key $order {
        lassign $key model length gate bulk drain source
        set group [dict get $groups $key]
        lappend devices [format "XM%d %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            $index $drain $gate $source $bulk $model [dict get $group w] $length [dict get $group nf] \
            [dict get $group ad] [dict get $group as] [dict get $group pd] [dict get $group ps]]
        incr index
    }
    return [join [concat $head $devices $tail] \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/merge_fingers.tcl EXTRACTED MERGED"
        exit 2
    }
    lassign $argv from to
    if {[catch {
        set channel [open $from r]
        set text [read $channel]
        close $channel
        set merged [merge::netlist $text]
        set channel [open $to w]
        puts -nonewline $channel $merged
        close $channel
    } message]} {
        puts stderr "merge_fingers: $from: $message"
        exit 1
    }
}
