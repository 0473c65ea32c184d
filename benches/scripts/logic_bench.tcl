source [file join [file dirname [info script]] deck.tcl]

set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic_bench]
}
file mkdir $folder
set cases [file join $root tests cases]
set target 135

# amplitude at which logic_amplitude.params first passes at code k, the pass
# boundary half a code below k
set first_pass_amplitude {0.2817 0.2592 0.2400 0.2234 0.2090 0.1964 0.1851 0.1751
                          0.1662 0.1580 0.1507 0.1440 0.1379 0.1322 0.1271 0.1223}

# name, parameter set, amplitude, target, other plusargs, then the answer:
# code, fail, reference cycles from reset release to done
set table {}
for {set k 0} {$k < 16} {incr k} {
    if {$k < 15} {
        set answer [list [expr {$k + 1}] 0 [expr {71 + 35 * $k}]]
    } else {
        set answer {15 1 564}
    }
    lappend table [list first_pass_$k logic_amplitude.params [lindex $first_pass_amplitude $k] $target {} {*}$answer]
}
lappend table \
    [list no_input_counts_high logic_amplitude.params 0 $target {} 15 1 564] \
    [list no_input_counts_low logic_slow_failing.params 0 $target {} 15 1 564] \
    [list first_pass_9_slow_failing logic_slow_failing.params 0.2 $target {} 10 0 386] \
    [list pass_then_fail_4 logic_amplitude.params [lindex $first_pass_amplitude 4] $target \
        [list +drop_code=4 +drop_amplitude=[lindex $first_pass_amplitude 5]] 6 0 278] \
    [list pass_then_fail_14 logic_amplitude.params [lindex $first_pass_amplitude 14] $target \
        [list +drop_code=14 +drop_amplitude=[lindex $first_pass_amplitude 15]] 15 1 596] \
    [list count_one_above logic_amplitude.params [lindex $first_pass_amplitude 3] 134 {} 4 0 176] \
    [list count_one_below logic_amplitude.params [lindex $first_pass_amplitude 3] 136 {} 4 0 176] \
    [list count_two_above logic_amplitude.params [lindex $first_pass_amplitude 3] 133 {} 15 1 564] \
    [list count_two_below logic_amplitude.params [lindex $first_pass_amplitude 3] 137 {} 15 1 564] \
    [list reset_mid_search logic_amplitude.params [lindex $first_pass_amplitude 9] $target {+reset_code=5} 10 0 386] \
    [list stopped_low_codes logic_stopped.params [lindex $first_pass_amplitude 6] $target {+still_codes=3} 7 0 281]

if {[catch {
    set program [file join $folder logic_bench.vvp]
    exec iverilog -g2012 -o $program [file join $root rtl calibration.sv] [file join $root model terdiv_model.sv] \
        [file join $root benches logic_bench.sv] 2>@1

    set failures 0
    set failed {}
    foreach row $table {
        lassign $row name parameters amplitude case_target extra code fail cycles
        set report [exec vvp -n $program +case=$name +model_params=[file join $cases $parameters] \
            +amplitude=$amplitude +target=$case_target {*}$extra +code=$code +fail=$fail +cycles=$cycles 2>@1]
        if {[catch {deck::single $report case_failures} count]} {
            error "case $name: $count:\n$report"
        }
        incr failures $count
        foreach line [split $report \n] {
            if {[string match "FAIL *" $line]} {
                lappend failed $line
            } elseif {[string match "$name: *" $line]} {
                puts $line
            }
        }
    }
} message]} {
    puts stderr "logic_bench: $message"
    exit 1
}

foreach line $failed {
    puts $line
}
puts "cases = [llength $table]"
puts "failures = $failures"
