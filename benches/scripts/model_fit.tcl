# the model's parameters at the present corner from block runs of the core, shared by the
# model_fmax and calibration benches; the caller sets root and folder and sources deck.tcl

set base_units 12
set seconds [dict create]

proc core_deck {title control} {
    global env root
    set lines [list "* $title" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    lappend lines {*}[deck::expand [file join $root benches lib core_bench.inc]]
    lappend lines .control {*}[deck::expand [file join $root benches lib core_control.ctl]]
    lappend lines {*}$control
    lappend lines .endc .end
    return $lines
}

# one deck, its log and its run time
proc simulate {name title control} {
    global folder seconds
    set start [clock milliseconds]
    set path [file join $folder $name.sp]
    deck::write $path [core_deck $title $control]
    set log [deck::run $path [file join $folder $name.log]]
    dict set seconds $name [expr {([clock milliseconds] - $start)/1000.0}]
    return $log
}

# codes at least two from the calibrated one: five and two below it, where the search decides
# at the derated current, and three above it; where the range ends, the nearest free codes
proc fit_codes {code} {
    set chosen {}
    foreach wanted [list [expr {$code - 5}] [expr {$code - 2}] [expr {$code + 3}]] {
        set best -1
        for {set candidate 0} {$candidate <= 15} {incr candidate} {
            if {abs($candidate - $code) < 2 || $candidate in $chosen} {
                continue
            }
            if {$best < 0 || abs($candidate - $wanted) < abs($best - $wanted)} {
                set best $candidate
            }
        }
        lappend chosen $best
    }
    return [lsort -integer $chosen]
}

# codes tried in turn for the low fit point: from the wanted low code up to below the middle one,
# then those above the high one, for the case where no tail below the middle divides 1.5 GHz
proc fit_low_codes {code_low code_mid code_high} {
    set codes {}
    for {set candidate $code_low} {$candidate < $code_mid} {incr candidate} {
        lappend codes $candidate
    }
    for {set candidate [expr {$code_high + 1}]} {$candidate <= 15} {incr candidate} {
        lappend codes $candidate
    }
    return $codes
}

# ln(fmax/fmax_fit) = alpha x + gamma x^2 with x = ln(units/units_fit) through the three codes,
# because the highest frequency bends over as the tail current rises; beta from the least amplitude
proc fit_solve {code_low code_mid code_high low_hz mid_hz high_hz amp_freq_hz amp_v} {
    global base_units
    set x_low [expr {log(double($base_units + $code_low)/($base_units + $code_mid))}]
    set x_high [expr {log(double($base_units + $code_high)/($base_units + $code_mid))}]
    set y_low [expr {log($low_hz/$mid_hz)}]
    set y_high [expr {log($high_hz/$mid_hz)}]
    set determinant [expr {$x_low*$x_high*($x_high - $x_low)}]
    set alpha [expr {($y_low*$x_high*$x_high - $y_high*$x_low*$x_low)/$determinant}]
    set gamma [expr {($x_low*$y_high - $x_high*$y_low)/$determinant}]
    set beta [expr {log($amp_freq_hz/$mid_hz)/log($amp_v/0.2)}]
    return [dict create alpha $alpha gamma $gamma beta $beta]
}

# effective derate of the tail: the units at which the fitted curve gives the held, derated highest
# frequency measured at code_high, as a fraction taken off that code's units; the root on the
# rising side of the curve, and an error where the curve never reaches that frequency
proc fit_derate {alpha gamma code_mid mid_hz code_high derated_hz} {
    global base_units
    set y [expr {log(double($derated_hz)/$mid_hz)}]
    if {$gamma == 0} {
        set x [expr {$y/$alpha}]
    } else {
        set discriminant [expr {$alpha*$alpha + 4*$gamma*$y}]
        if {$discriminant < 0} {
            error "the fitted curve never reaches the derated $derated_hz Hz at code $code_high"
        }
        set x [expr {(-$alpha + sqrt($discriminant))/(2*$gamma)}]
    }
    set units [expr {($base_units + $code_mid)*exp($x)}]
    return [expr {1 - $units/($base_units + $code_high)}]
}

# window count of a pclk rate: div32 periods in 32 reference cycles of 20 MHz
proc window_count {rate_hz} {
    return [expr {$rate_hz*32/20e6/8}]
}

# lowest code that divides in the bench rule's bisection, -1 where none does
proc lowest_passing {log} {
    set lowest -1
    foreach {line code} [regexp -all -line -inline {^calibration code (\d+) divides 1\s*$} $log] {
        if {$lowest < 0 || $code < $lowest} {
            set lowest $code
        }
    }
    return $lowest
}

# calibrated code by the bench rule, the fit runs and the parameter file; returns a dict; with
# derated 1 the tail's derate is fitted too, which the calibration logic runs on
proc fit_model {parameters {derated 0}} {
    global env root base_units

    set log [simulate calibration "calibration by the bench rule" [deck::expand [file join $root benches lib calibrate.ctl]]]
    set code [deck::single $log calibrated_code]
    set passing [lowest_passing $log]
    if {$passing < 0} {
        return -code error -errorcode {TERDIV NO_PASSING_CODE} \
            "no code that the bisection tried divides 2.7 GHz by the bench rule, so the model cannot be fitted"
    }
    if {$code != min($passing + 1, 15)} {
        error "calibrated code $code does not follow the lowest passing code $passing"
    }
    if {$passing == 0} {
        error "code 0 divides 2.7 GHz by the bench rule, so no failing code is left to fit the failing state"
    }
    lassign [fit_codes $code] code_low code_mid code_high
    set fail_code_high [expr {$passing - 1}]
    set fail_code_low [expr {max($passing - 2, 0)}]

    set low_codes [fit_low_codes $code_low $code_mid $code_high]
    set log [simulate fit "model fit at codes $code_low, $code_mid and $code_high, failing at $fail_code_low and $fail_code_high" \
        [list "set low_codes = ( $low_codes )" "set code_mid = $code_mid" "set code_high = $code_high" \
            "set fail_code_low = $fail_code_low" "set fail_code_high = $fail_code_high" "set fit_derated = $derated" \
            {*}[deck::expand [file join $root benches lib model_fit.ctl]]]]
    set code_low [deck::single $log fit_low_code]
    if {$code_low < 0} {
        error "no code of $low_codes divides 1.5 GHz, so the model cannot be fitted"
    }
    set low_hz [deck::single $log fit_low_hz]
    set mid_hz [deck::single $log fit_mid_hz]
    set high_hz [deck::single $log fit_high_hz]
    set high_fail_hz [deck::single $log fit_high_fail_hz]
    set amp_freq_hz [deck::single $log least_amp_freq_hz]
    set amp_v [deck::single $log least_amp_v]
    foreach side {low high} {
        set edges [deck::single $log fail_${side}_edges]
        set rates [deck::values $log fail_${side}_hz]
        if {[llength $rates] != 1} {
            error "no failing rate at code [set fail_code_$side] ($edges edges, neither a steady rate nor standing still)"
        }
        set fail_${side}_hz [lindex $rates 0]
    }
    set solved [fit_solve $code_low $code_mid $code_high $low_hz $mid_hz $high_hz $amp_freq_hz $amp_v]
    dict with solved {}
    if {$derated} {
        set derated_hz [deck::single $log fit_derated_hz]
        set derate [fit_derate $alpha $gamma $code_mid $mid_hz $code_high $derated_hz]
        if {$derate < 0 || $derate >= 1} {
            error "a derate of $derate from $derated_hz Hz held and derated at code $code_high is out of range"
        }
        set derate_line [format "derate = %.6g" $derate]
        set derate_note "# held and derated at code $code_high: $derated_hz Hz"
    } else {
        set derated_hz ""
        set derate ""
        set derate_line "# derate not fitted, since this bench runs the model released"
        set derate_note "# held and derated: not run"
    }

    set channel [open $parameters w]
    puts $channel "# $env(SIGNOFF_CORNER), calibrated code $code, fit codes $code_low, $code_mid and $code_high"
    puts $channel "# highest frequency at 200 mV: $low_hz, $mid_hz and $high_hz Hz"
    puts $channel $derate_note
    puts $channel "# least amplitude at $amp_freq_hz Hz, code $code_mid: $amp_v V"
    puts $channel "# failing output held and derated with 2.7 GHz at 200 mV applied: $fail_low_hz Hz at code $fail_code_low, $fail_high_hz Hz at code $fail_code_high"
    puts $channel "fmax_fit_hz = $mid_hz"
    puts $channel "code_fit = $code_mid"
    puts $channel [format "alpha = %.6g" $alpha]
    puts $channel [format "gamma = %.6g" $gamma]
    puts $channel [format "beta = %.6g" $beta]
    puts $channel "amp_floor_v = $amp_v"
    puts $channel "fmin_hz = 0"
    puts $channel "fail_code_low = $fail_code_low"
    puts $channel "fail_low_hz = $fail_low_hz"
    puts $channel "fail_code_high = $fail_code_high"
    puts $channel "fail_high_hz = $fail_high_hz"
    puts $channel "base_units = $base_units"
    puts $channel $derate_line
    close $channel

    return [dict create code $code passing $passing code_low $code_low code_mid $code_mid code_high $code_high \
        low_hz $low_hz mid_hz $mid_hz high_hz $high_hz high_fail_hz $high_fail_hz amp_v $amp_v \
        alpha $alpha gamma $gamma beta $beta fail_code_low $fail_code_low fail_low_hz $fail_low_hz \
        fail_code_high $fail_code_high fail_high_hz $fail_high_hz derated_hz $derated_hz derate $derate]
}
