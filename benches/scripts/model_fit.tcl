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

# knee of the highest frequency: 1 - (floor/units)^power above the floor, 0 at or below it
set knee_power 20
proc knee {floor units} {
    global knee_power
    if {$units <= $floor} {
        return 0.0
    }
    return [expr {1 - pow(double($floor)/$units, $knee_power)}]
}

# the smooth law at 200 mV, without the knee
proc smooth_hz {alpha gamma code_mid mid_hz units} {
    global base_units
    set x [expr {log(double($units)/($base_units + $code_mid))}]
    return [expr {$mid_hz*exp($alpha*$x + $gamma*$x*$x)}]
}

# smooth law and derate at a given floor: the derated point at code_high is divided by the knee at
# its units, and with released 1 the released points too, since a low fit code can sit near the floor
proc fit_at_floor {released floor code_low code_mid code_high low_hz mid_hz high_hz amp_freq_hz amp_v derated_hz knee_code} {
    global base_units
    set points {}
    foreach code [list $code_low $code_mid $code_high] hz [list $low_hz $mid_hz $high_hz] {
        lappend points [expr {$released ? $hz/[knee $floor [expr {$base_units + $code}]] : $hz}]
    }
    lassign $points low_smooth mid_smooth high_smooth
    set solved [fit_solve $code_low $code_mid $code_high $low_smooth $mid_smooth $high_smooth \
        [expr {$amp_freq_hz*$mid_smooth/$mid_hz}] $amp_v]
    dict with solved {}
    set derate [fit_derate $alpha $gamma $code_mid $mid_smooth $code_high $derated_hz]
    for {set round 0} {$round < 20} {incr round} {
        set units_high [expr {($base_units + $code_high)*(1 - $derate)}]
        if {$units_high <= $floor} {
            error [format "the floor at %.3f units lies at or above the derated fit point at %.3f units" $floor $units_high]
        }
        set derate [fit_derate $alpha $gamma $code_mid $mid_smooth $code_high [expr {$derated_hz/[knee $floor $units_high]}]]
    }
    if {$derate < 0 || $derate >= 1} {
        error "a derate of $derate from $derated_hz Hz held and derated at code $code_high is out of range"
    }
    set knee_units [expr {($base_units + $knee_code)*(1 - $derate)}]
    return [dict create alpha $alpha gamma $gamma beta $beta mid_smooth $mid_smooth derate $derate \
        floor $floor knee_units $knee_units code_mid $code_mid]
}

# floor of the knee: the least floor at which the fit, with the knee, gives the frequency measured
# held and derated at knee_code, searched below the lowest released fit point; where no floor does,
# as where the knee is too slight to tell from the searches' brackets, the floor from the knee point
# alone on the smooth law through the released points as measured, and an error where that floor
# lies at or above the lowest released fit point
proc fit_through {code_low code_mid code_high low_hz mid_hz high_hz amp_freq_hz amp_v derated_hz knee_code knee_hz} {
    global base_units knee_power
    set arguments [list $code_low $code_mid $code_high $low_hz $mid_hz $high_hz $amp_freq_hz $amp_v $derated_hz $knee_code]
    set top [expr {$base_units + min($code_low, $code_mid, $code_high)}]
    set fit [fit_at_floor 1 0.0 {*}$arguments]
    set start [expr {[model_hz $fit [dict get $fit knee_units]] - $knee_hz}]
    if {abs($start) <= 1e-9*$knee_hz} {
        return $fit
    }

    # first change of sign on a grid of 2000 steps, then bisection
    set low 0.0
    set high -1
    for {set step 1} {$step < 2000} {incr step} {
        set floor [expr {$top*$step/2000.0}]
        if {[catch {fit_at_floor 1 $floor {*}$arguments} fit]} {
            break
        }
        set difference [expr {[model_hz $fit [dict get $fit knee_units]] - $knee_hz}]
        if {($difference > 0) != ($start > 0)} {
            set high $floor
            break
        }
        set low $floor
    }
    if {$high >= 0} {
        for {set round 0} {$round < 60} {incr round} {
            set floor [expr {($low + $high)/2}]
            set fit [fit_at_floor 1 $floor {*}$arguments]
            set difference [expr {[model_hz $fit [dict get $fit knee_units]] - $knee_hz}]
            if {($difference > 0) == ($start > 0)} {
                set low $floor
            } else {
                set high $floor
            }
        }
        return [fit_at_floor 1 $low {*}$arguments]
    }

    set floor 0.0
    for {set round 0} {$round < 50} {incr round} {
        set fit [fit_at_floor 0 $floor {*}$arguments]
        set knee_units [dict get $fit knee_units]
        set smooth [model_hz [dict replace $fit floor 0.0] $knee_units]
        if {$knee_hz >= $smooth} {
            return [fit_at_floor 0 0.0 {*}$arguments]
        }
        set floor [expr {$knee_units*pow(1 - double($knee_hz)/$smooth, 1.0/$knee_power)}]
        if {$floor >= $top} {
            error [format "the held, derated point at code %d needs a floor at or above the fit point at %.3f units" $knee_code $top]
        }
    }
    return [fit_at_floor 0 $floor {*}$arguments]
}

# highest frequency of the fitted model at 200 mV
proc model_hz {fit units} {
    dict with fit {}
    return [expr {[smooth_hz $alpha $gamma $code_mid $mid_smooth $units]*[knee $floor $units]}]
}

# lowest units at which the fitted model's highest frequency reaches frequency, in steps of a
# thousandth of a unit from the floor; -1 where it never does within code 15 released
proc decision_units {fit frequency} {
    global base_units
    set top [expr {$base_units + 15}]
    for {set units [expr {max([dict get $fit floor], 1.0)}]} {$units <= $top} {set units [expr {$units + 0.001}]} {
        if {[model_hz $fit $units] >= $frequency} {
            return $units
        }
    }
    return -1
}

# the decision at 2.7 GHz, held and derated, must lie inside the fit's points
proc check_decision {fit fit_units} {
    set lowest [tcl::mathfunc::min {*}$fit_units]
    set decision [decision_units $fit 2.7e9]
    if {$decision >= 0 && $decision < $lowest} {
        error [format "the decision at %.3f units lies below the lowest fit point at %.3f units" $decision $lowest]
    }
    return $decision
}

# lowest frequency as a power of the units through two points, fmin = fmin_a x (units_a/units)^power
proc fit_low_edge {units_a fmin_a units_b fmin_b} {
    if {$units_a == $units_b || $fmin_a <= 0 || $fmin_b <= 0} {
        error "the lowest frequencies $fmin_a Hz at $units_a units and $fmin_b Hz at $units_b units give no law"
    }
    return [expr {log(double($fmin_a)/$fmin_b)/log(double($units_b)/$units_a)}]
}

# codes that the fit does not use, for the agreement of the held, derated highest frequency: the
# lowest passing code, the calibrated code and the highest code that is no fit code
proc agreement_codes {passing code fit_codes} {
    set chosen {}
    foreach candidate [list $passing $code] {
        if {$candidate ni $fit_codes && $candidate ni $chosen} {
            lappend chosen $candidate
        }
    }
    for {set candidate 15} {$candidate >= 0} {incr candidate -1} {
        if {$candidate ni $fit_codes} {
            if {$candidate ni $chosen} {
                lappend chosen $candidate
            }
            break
        }
    }
    return [lsort -integer $chosen]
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
# failing 1 the failing rate of every code below the lowest passing one is measured too, which the
# calibration logic meets, and otherwise the file has no failing table and is read +dividing_only
# with released_only 1, a held, derated part of the fit that cannot be solved (a DAC that is no longer
# monotonic in code, for one) leaves the released law alone in the file, with no knee and the tail
# mirror's own derate of one unit in six, and its reason under held_error; a bench that compares only
# released figures then still has them, and every held figure must stay unmeasured
proc fit_model {parameters {failing 1} {released_only 0}} {
    global env root base_units knee_power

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
    set knee_code [expr {$passing - 1}]
    set fail_codes {}
    for {set fail_code 0} {$fail_code < $passing} {incr fail_code} {
        lappend fail_codes $fail_code
    }

    set low_codes [fit_low_codes $code_low $code_mid $code_high]
    set log [simulate fit "model fit at codes $code_low, $code_mid and $code_high, knee at $knee_code" \
        [list "set low_codes = ( $low_codes )" "set code_mid = $code_mid" "set code_high = $code_high" \
            "set knee_code = $knee_code" "set fit_failing = $failing" "set fail_codes = ( $fail_codes )" \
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
    set derated_hz [deck::single $log fit_derated_hz]
    set mid_low_hz [deck::single $log fit_mid_low_hz]

    # knee code: a band under 2.7 GHz, or nothing from the last scan point up
    if {[llength [deck::values $log knee_none_from_hz]]} {
        set knee_hz [deck::single $log knee_none_from_hz]
        set knee_low_hz ""
        set knee_note "# held and derated at code $knee_code: divides nothing from $knee_hz Hz to 2.7 GHz, taken as its highest frequency"
    } else {
        set knee_hz [deck::single $log fit_knee_hz]
        set knee_low_hz [deck::single $log fit_knee_low_hz]
        set knee_note "# held and derated at code $knee_code: $knee_low_hz to $knee_hz Hz"
    }

    # failing table
    set table {}
    if {$failing} {
        foreach fail_code $fail_codes {
            set edges [deck::single $log fail_edges_$fail_code]
            set rates [deck::values $log fail_hz_$fail_code]
            if {[llength $rates] != 1} {
                error "no failing rate at code $fail_code ($edges edges, neither a steady rate nor standing still)"
            }
            lappend table [lindex $rates 0]
        }
    }

    set mid_units [expr {$base_units + $code_mid}]
    set held_error ""
    if {[catch {
        set fit [fit_through $code_low $code_mid $code_high $low_hz $mid_hz $high_hz $amp_freq_hz $amp_v \
            $derated_hz $knee_code $knee_hz]
        dict set fit code_mid $code_mid
        dict with fit {}

        # the decision must lie inside the fit
        set fit_units [list [expr {$base_units + $code_low}] [expr {$base_units + $code_mid}] \
            [expr {$base_units + $code_high}] [expr {($base_units + $code_high)*(1 - $derate)}] $knee_units]
        set lowest_units [tcl::mathfunc::min {*}$fit_units]
        set decision [check_decision $fit $fit_units]

        # lowest frequency through the knee code and code_mid, or flat at code_mid's where the knee code
        # divides nothing near 2.7 GHz
        if {$knee_low_hz ne ""} {
            set fmin_power [fit_low_edge $knee_units $knee_low_hz $mid_units $mid_low_hz]
        } else {
            set fmin_power 0
        }
    } message options]} {
        if {!$released_only} {
            return -options $options $message
        }
        set held_error $message
        set fit [fit_solve $code_low $code_mid $code_high $low_hz $mid_hz $high_hz $amp_freq_hz $amp_v]
        dict with fit {}
        set mid_smooth $mid_hz
        set floor 0.0
        set derate [expr {1.0/6}]
        set knee_units [expr {($base_units + $knee_code)*(1 - $derate)}]
        set lowest_units [expr {$base_units + min($code_low, $code_mid, $code_high)}]
        set decision -1
        set fmin_power 0
        set knee_note "$knee_note\n# held fit not solved, so no knee and the mirror's derate: $message"
    }

    set channel [open $parameters w]
    puts $channel "# $env(SIGNOFF_CORNER), calibrated code $code, lowest passing code $passing, fit codes $code_low, $code_mid and $code_high"
    puts $channel "# highest frequency at 200 mV: $low_hz, $mid_hz and $high_hz Hz"
    puts $channel "# held and derated at code $code_high: $derated_hz Hz"
    puts $channel $knee_note
    puts $channel "# lowest frequency at code $code_mid: $mid_low_hz Hz"
    puts $channel "# least amplitude at $amp_freq_hz Hz, code $code_mid: $amp_v V"
    puts $channel [format "# decision at %.4g units, lowest fit point at %.4g units" $decision $lowest_units]
    puts $channel [format "fmax_fit_hz = %.6g" $mid_smooth]
    puts $channel "code_fit = $code_mid"
    puts $channel [format "alpha = %.6g" $alpha]
    puts $channel [format "gamma = %.6g" $gamma]
    puts $channel [format "beta = %.6g" $beta]
    puts $channel "amp_floor_v = $amp_v"
    puts $channel [format "knee_floor_units = %.6g" $floor]
    puts $channel "knee_power = $knee_power"
    puts $channel "fmin_fit_hz = $mid_low_hz"
    puts $channel "fmin_units = $mid_units"
    puts $channel [format "fmin_power = %.6g" $fmin_power]
    puts $channel "lowest_passing_code = $passing"
    if {$failing} {
        puts $channel "# failing output held and derated with 2.7 GHz at 200 mV applied"
        foreach fail_code $fail_codes rate $table {
            puts $channel "fail_hz_$fail_code = $rate"
        }
    } else {
        puts $channel "# failing state not measured, so the file is read +dividing_only"
    }
    puts $channel "base_units = $base_units"
    puts $channel [format "derate = %.6g" $derate]
    close $channel

    return [dict create code $code passing $passing code_low $code_low code_mid $code_mid code_high $code_high \
        knee_code $knee_code low_hz $low_hz mid_hz $mid_hz high_hz $high_hz high_fail_hz $high_fail_hz amp_v $amp_v \
        alpha $alpha gamma $gamma beta $beta mid_smooth $mid_smooth derated_hz $derated_hz derate $derate \
        knee_hz $knee_hz knee_low_hz $knee_low_hz floor $floor knee_units $knee_units mid_low_hz $mid_low_hz \
        fmin_power $fmin_power decision $decision lowest_units $lowest_units fail_codes $fail_codes table $table \
        held_error $held_error]
}
