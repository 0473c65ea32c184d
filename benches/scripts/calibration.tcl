# calibration bench: the logic in Icarus on the per-code pass or fail of the
# core at this corner, then the core at the code that the logic chose
source [file join [file dirname [info script]] deck.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "calibration: $name is not set"
        exit 2
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)
set target 135

proc core_deck {title control} {
    global env root
    set lines [list "* $title" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    lappend lines {*}[deck::expand [file join $root benches lib core_bench.inc]]
    lappend lines .control {*}[deck::expand [file join $root benches lib core_control.ctl]]
    lappend lines {*}$control
    lappend lines .endc .end
    return $lines
}

if {[catch {
    # pass or fail of each code up to the first that passes; the logic stops
    # after two windows at that code, so it never reads the codes above it,
    # which the table marks as passing
    set sweep [file join $folder sweep.sp]
    deck::write $sweep [core_deck "calibration code sweep" [deck::expand [file join $root benches lib code_sweep.ctl]]]
    set passes [deck::values [deck::run $sweep [file join $folder sweep.log]] code_passes]
    set first [lsearch -exact $passes 1]
    if {$first < 0 ? [llength $passes] != 16 : $first != [llength $passes] - 1} {
        error "the sweep gave [llength $passes] codes and no single first pass"
    }
    set mask 0
    for {set code 0} {$code < 16} {incr code} {
        if {$first >= 0 && $code >= $first} {
            set mask [expr {$mask | (1 << $code)}]
        }
    }

    # the logic on that table
    set program [file join $folder harness.vvp]
    exec iverilog -g2012 -o $program [file join $root rtl calibration.sv] [file join $root benches calibration_harness.sv]
    set report [exec vvp -n $program [format "+pass=%04X" $mask] +target=$target]
    set chosen [deck::values $report code]
    set failed [deck::values $report fail]
    set cycles [deck::values $report search_cycles]
    if {[llength $chosen] != 1 || [llength $failed] != 1 || [llength $cycles] != 1} {
        error "the harness printed no single code, fail and search_cycles:\n$report"
    }

    # the transistors at the chosen code
    set check [file join $folder check.sp]
    deck::write $check [core_deck "calibration check at code $chosen" \
        [list "set check_code = $chosen" {*}[deck::expand [file join $root benches lib check_code.ctl]]]]
    set log [deck::run $check [file join $folder check.log]]
    set by4 [deck::values $log check_by4]
    set by5 [deck::values $log check_by5]
    if {[llength $by4] != 1 || [llength $by5] != 1} {
        error "the check at code $chosen gave no verdict"
    }
} message]} {
    puts stderr "calibration: $message"
    exit 1
}

puts [format "pass_mask = %d" $mask]
puts "code = $chosen"
puts "logic_fail = $failed"
puts "search_cycles = $cycles"
puts "divides = [expr {$failed == 0 && $by4 == 1 && $by5 == 1 ? 1 : 0}]"
