# model_fmax bench: the model's parameters from block runs of the core around the calibrated code,
# then its highest divide frequency at the calibrated code against the transistors, its held,
# derated highest frequency at codes that the fit did not use, and the frequency window at the
# calibrated code
source [file join [file dirname [info script]] deck.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "model_fmax: $name is not set"
        exit 2
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)
source [file join $root benches scripts model_fit.tcl]

# one edge search of the core at code, 200 mV, echoed under prefix
proc edge_control {prefix code derated both pass_end fail_end pass_move fail_move resolution run_limit} {
    global root
    set lines [list "alterparam derated = $derated" "alterparam amp = 0.2" "alterparam code = $code" "set knob = freq" \
        "set pass_end = $pass_end" "set fail_end = $fail_end" "set pass_move = $pass_move" "set fail_move = $fail_move" \
        "set resolution = $resolution" "set both = $both" "set run_limit = $run_limit"]
    lappend lines {*}[deck::expand [file join $root benches lib edge_search.ctl]]
    lappend lines "if \$found" "  echo \"${prefix}_hz = \$boundary\"" "  echo \"${prefix}_fail_hz = \$fail_at\"" "else" \
        "  echo \"no closed bracket for $prefix\"" "end"
    return $lines
}

# the model's edges at one code, released or held and derated
proc model_edges {program parameters code held} {
    set arguments [list +model_params=$parameters +dividing_only +code=$code]
    if {$held} {
        lappend arguments +held
    }
    set report [exec vvp -n $program {*}$arguments]
    return [list [deck::single $report fmax_model_hz] [deck::single $report fmin_model_hz]]
}

set bench_start [clock milliseconds]
if {[catch {
    set parameters [file join $folder terdiv_model.params]
    set fit [fit_model $parameters 0 1]
    dict with fit {}

    # the model at the calibrated code, released, and at the agreement codes, held and derated
    set start [clock milliseconds]
    set program [file join $folder model_fmax.vvp]
    exec iverilog -g2012 -o $program [file join $root model terdiv_model.sv] [file join $root benches model_fmax_harness.sv]
    lassign [model_edges $program $parameters $code 0] model_hz model_low_hz
    set agreement [agreement_codes $passing $code [list $code_low $code_mid $code_high $knee_code]]
    set held_model {}
    foreach agreement_code $agreement {
        lappend held_model [lindex [model_edges $program $parameters $agreement_code 1] 0]
    }
    dict set seconds model [expr {([clock milliseconds] - $start)/1000.0}]

    # the transistors at the calibrated code, between the fit codes' figures
    set log [simulate check "model_fmax transistors at code $code" \
        [list "set check_code = $code" "set pass_end = $mid_hz" "set fail_end = $high_fail_hz" \
            {*}[deck::expand [file join $root benches lib model_check.ctl]]]]
    set check_hz [deck::single $log check_hz]
    set check_fail_hz [deck::single $log check_fail_hz]
} message]} {
    puts stderr "model_fmax: $message"
    exit 1
}

puts "calibrated_code = $code"
puts "fit codes $code_low, $code_mid and $code_high: $low_hz, $mid_hz and $high_hz Hz, alpha [format %.4g $alpha], gamma [format %.4g $gamma], beta [format %.4g $beta]"
puts [format "knee at code %d held and derated: %s Hz at %.3f units, floor %.3f units" $knee_code $knee_hz $knee_units $floor]
puts "transistors at code $code: pass $check_hz Hz, fail $check_fail_hz Hz"
puts [format "fmax_model_ghz = %.4f" [expr {$model_hz/1e9}]]
puts [format "fmax_transistors_ghz = %.4f" [expr {$check_hz/1e9}]]
puts [format "error_pct = %.2f" [expr {100.0*abs($model_hz - $check_hz)/$check_hz}]]

if {$held_error ne ""} {
    puts "agreement codes $agreement: no figure, since the held, derated fit was not solved: $held_error"
    dict set seconds total [expr {([clock milliseconds] - $bench_start)/1000.0}]
    puts "run time (s): [join [lmap {part time} $seconds {format "%s %.1f" $part $time}] {, }]"
    exit 0
}

# the transistors held and derated at the agreement codes, each from ends off the model's figure so
# that no start point is one of the fit's, to a bracket of 0.5 %; and the lowest frequency at the
# calibrated code, released; a search that does not close leaves its row without a figure, and
# the released figures above still stand
if {[catch {
    set control {}
    foreach agreement_code $agreement model_code_hz $held_model {
        if {$model_code_hz > 0} {
            set pass_end [expr {0.97*$model_code_hz}]
            set fail_end [expr {1.02*$model_code_hz}]
        } else {
            set pass_end 2.6e9
            set fail_end 3.0e9
        }
        lappend control {*}[edge_control agreement_$agreement_code $agreement_code 1 0 $pass_end $fail_end 0.85 1.15 1.005 12]
    }
    lappend control {*}[edge_control window_low $code 0 1 [expr {0.6*$check_hz}] [expr {0.05*$check_hz}] 1.2 0.5 1.015 24]
    set log [simulate agreement "model_fmax transistors at codes $agreement held and derated, and the window at code $code" $control]
    set held_transistors {}
    foreach agreement_code $agreement {
        lappend held_transistors [deck::single $log agreement_${agreement_code}_hz]
    }
    set window_low_hz [deck::single $log window_low_hz]
    set window_low_fail_hz [deck::single $log window_low_fail_hz]
} message]} {
    puts stderr "model_fmax: $message"
    puts "agreement codes $agreement: no figure, $message"
    dict set seconds total [expr {([clock milliseconds] - $bench_start)/1000.0}]
    puts "run time (s): [join [lmap {part time} $seconds {format "%s %.1f" $part $time}] {, }]"
    exit 0
}

# agreement of the held, derated highest frequency
set worst 0
foreach agreement_code $agreement model_code_hz $held_model transistors_hz $held_transistors {
    set error [expr {100.0*abs($model_code_hz - $transistors_hz)/$transistors_hz}]
    puts [format "code %d held and derated: model %.4f GHz, transistors %.4f GHz" $agreement_code \
        [expr {$model_code_hz/1e9}] [expr {$transistors_hz/1e9}]]
    puts [format "agreement_code_%d_pct = %.2f" $agreement_code $error]
    set worst [expr {max($worst, $error)}]
}
puts [format "agreement_worst_pct = %.2f" $worst]

# frequency window at the calibrated code, released, 200 mV
puts [format "window_model_low_ghz = %.4f" [expr {$model_low_hz/1e9}]]
puts [format "window_model_high_ghz = %.4f" [expr {$model_hz/1e9}]]
puts [format "window_transistors_low_ghz = %.4f" [expr {$window_low_hz/1e9}]]
puts [format "window_transistors_high_ghz = %.4f" [expr {$check_hz/1e9}]]
puts "transistors' window at code $code: fails at $window_low_fail_hz and $check_fail_hz Hz"
dict set seconds total [expr {([clock milliseconds] - $bench_start)/1000.0}]
puts "run time (s): [join [lmap {part time} $seconds {format "%s %.1f" $part $time}] {, }]"
