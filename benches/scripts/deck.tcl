# deck assembly and ngspice runs for the command benches and the project's tests

namespace eval deck {
    # included files replaced by others, path to path; the tests put stub circuits and rules here
    variable stand_ins {}
}

# .include lines are read in wherever they stand, control blocks too, as the
# sign-off tool does for its decks; the kit's model files are left as they are
proc deck::expand {path} {
    set path [file normalize $path]
    if {[dict exists $deck::stand_ins $path]} {
        set path [dict get $deck::stand_ins $path]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [deck::expand_lines [split $text \n] [file dirname $path] $path]
}

proc deck::expand_lines {lines folder {source "the deck"}} {
    set expanded {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.inc\w*\s+['"]?([^'"\s]+)} $line -> name]} {
            if {[string match */libs.tech/* $name] || [string match {$*} $name]} {
                lappend expanded $line
                continue
            }
            set other [file normalize [file join $folder $name]]
            if {![file exists $other] && ![dict exists $deck::stand_ins $other]} {
                error "$source: included file $name not found"
            }
            lappend expanded {*}[deck::expand $other]
        } else {
            lappend expanded $line
        }
    }
    return $expanded
}

proc deck::write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# runs ngspice in batch mode and returns its log; any error line or a
# non-zero exit is an error, since a partial run has no meaning here, except
# a failed measure of a name in may_fail, which a division check expects
proc deck::run {deck_path log_path {may_fail {t_edge}}} {
    set status [catch {exec ngspice -b $deck_path >& $log_path} message]
    set channel [open $log_path r]
    set log [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $deck_path: $message"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error:\s*measure\s+(\S+)} $line -> name] && $name in $may_fail} {
            continue
        }
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|Timestep too small|simulation\(s\) aborted} $line]} {
            error "ngspice: $line (see $log_path)"
        }
    }
    return $log
}

# the values printed as 'name = number', in order, for one name
proc deck::values {log name} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp "^\\s*${name}\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            if {![string is double -strict $value]} {
                error "$name = $value is not a number"
            }
            lappend found $value
        }
    }
    return $found
}

# the one value of name in a log; none or several is an error
proc deck::single {log name} {
    set found [deck::values $log $name]
    if {[llength $found] != 1} {
        error "expected one value of $name, got [llength $found]"
    }
    return [lindex $found 0]
}
