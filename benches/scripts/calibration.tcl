# calibration bench: the logic in Icarus on the model fitted at this corner, then the core at
# the code that the logic chose, and that code against the bisection of the bench rule
source [file join [file dirname [info script]] deck.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "calibration: $name is not set"
        exit 2
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)
set target 135
source [file join $root benches scripts model_fit.tcl]

if {[catch {
    set parameters [file join $folder terdiv_model.params]
    set fit [fit_model $parameters]
    set bisection [dict get $fit code]

    # the logic on the model, 2.7 GHz at 200 mV
    set program [file join $folder harness.vvp]
    exec iverilog -g2012 -o $program [file join $root rtl calibration.sv] [file join $root model terdiv_model.sv] \
        [file join $root benches calibration_harness.sv]
    set report [exec vvp -n $program +model_params=$parameters +target=$target +amplitude=0.2 +frequency=2.7e9]
    set chosen [deck::single $report code]
    set failed [deck::single $report fail]
    set cycles [deck::single $report search_cycles]

    # the transistors at the chosen code
    set log [simulate check "calibration check at code $chosen" \
        [list "set check_code = $chosen" {*}[deck::expand [file join $root benches lib check_code.ctl]]]]
    set by4 [deck::single $log check_by4]
    set by5 [deck::single $log check_by5]
} message]} {
    # a core that divides at no code is a result, and the logic on it could only fail
    if {[lrange $::errorCode 0 1] eq {TERDIV NO_PASSING_CODE}} {
        puts "calibration: $message"
        puts "divides = 0"
        exit 0
    }
    puts stderr "calibration: $message"
    exit 1
}

# the failing state on the transistors; the highest failing code must stay clear of the window
foreach fail_code [dict get $fit fail_codes] rate [dict get $fit table] {
    puts [format "failing rate at code %d: %.4g Hz, %.2f counts" $fail_code $rate [window_count $rate]]
}
set passing [dict get $fit passing]
set top_rate [lindex [dict get $fit table] end]
puts "fail_high_code = [expr {$passing - 1}]"
puts "fail_high_hz = $top_rate"
puts [format "fail_high_count = %.2f" [window_count $top_rate]]
puts "derated_code = [dict get $fit code_high]"
puts "derated_hz = [dict get $fit derated_hz]"
puts [format "derate = %.4f" [dict get $fit derate]]
puts "knee_code = [dict get $fit knee_code]"
puts "knee_hz = [dict get $fit knee_hz]"
puts [format "knee_floor_units = %.3f" [dict get $fit floor]]
puts [format "decision_units = %.3f" [dict get $fit decision]]
puts [format "failing_margin = %.2f" [expr {abs([window_count $top_rate] - $target) - 1}]]

# the model's held, derated margin to 2.7 GHz at the lowest passing code and the one below it
foreach {name margin_code} [list passing $passing below [expr {$passing - 1}]] {
    set units [expr {($base_units + $margin_code)*(1 - [dict get $fit derate])}]
    puts [format "model_margin_${name}_pct = %.2f" [expr {100.0*([model_hz $fit $units]/2.7e9 - 1)}]]
}
puts "bisection_code = $bisection"
puts "code = $chosen"
puts "codes_agree = [expr {$chosen == $bisection ? 1 : 0}]"
puts "logic_fail = $failed"
puts "search_cycles = $cycles"
puts "divides = [expr {$failed == 0 && $by4 == 1 && $by5 == 1 ? 1 : 0}]"
puts "run time (s): [join [lmap {part time} $seconds {format "%s %.1f" $part $time}] {, }]"
