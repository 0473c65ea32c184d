# the project's own tests of its measurement code, logic and harness
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches scripts deck.tcl]
source [file join $root benches scripts measure.tcl]

set work [file join $root build tests]
file delete -force $work
file mkdir $work
set passed 0
set failed 0

proc expect {name condition {detail ""}} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name $detail"
    }
}

# rising edges the given periods apart, in units of t_in, each pulse one t_in wide
proc pulse_train {periods t_in} {
    set points [list 0 0]
    set time [expr {5*$t_in}]
    foreach period $periods {
        lappend points $time 0 [expr {$time + 20e-12}] 1.8 [expr {$time + $t_in}] 1.8 [expr {$time + $t_in + 20e-12}] 0
        set time [expr {$time + $period*$t_in}]
    }
    return $points
}

proc expand_train {train} {
    set periods {}
    foreach {period count} $train {
        lappend periods {*}[lrepeat $count $period]
    }
    return $periods
}

# one control fragment of the benches on a pulse train at the given node
proc run_fragment {name node periods t_in before fragment after} {
    set points [pulse_train $periods $t_in]
    set t_stop [expr {[lindex $points end-1] + 2*$t_in}]
    return [run_points $name $node $points $t_stop $before $fragment $after]
}

proc run_points {name node points t_stop before fragment after} {
    global root work
    set lines [list "* $name" "vdd vdd 0 1.8" "vp $node 0 pwl([join $points { }])" "rp $node 0 1k" .control]
    lappend lines "tran 2p $t_stop 0 2p" {*}$before ".include [file join $root benches lib $fragment]" {*}$after .endc .end
    set deck [file join $work $name.sp]
    deck::write $deck [deck::expand_lines $lines $work]
    return [deck::run $deck [file join $work $name.log]]
}

# division check: exact ratios pass; a wrong, mixed or short train fails
set t_in [expr {1/2.7e9}]
set before [list "set probe = \"v(probe)\"" "set periods = 16" "set t_in = $t_in" "set t_start = [expr {3*$t_in}]"]
foreach {name train ratio expected} {
    by4_as_4 {4 20} 4 1
    by5_as_5 {5 20} 5 1
    by4_as_5 {4 20} 5 0
    by5_as_4 {5 20} 4 0
    by8_as_4 {8 20} 4 0
    by2_as_4 {2 40} 4 0
    one_5_among_4 {4 10 5 1 4 10} 4 0
    one_4_among_5 {5 10 4 1 5 10} 5 0
    too_few_edges {4 6} 4 0
    free_running_2_percent_slow {4.08 20} 4 0
    free_running_2_percent_fast {3.92 20} 4 0
} {
    set log [run_fragment divides_$name probe [expand_train $train] $t_in [list {*}$before "set ratio = $ratio"] \
        divides.ctl [list {echo "test_divides = $divides"}]]
    set got [deck::values $log test_divides]
    expect "divides $name" {$got eq $expected} "(got '$got', expected $expected)"
}

# output periods: the frames after the first edge, less the expected count
set t_in [expr {1/2.45e9}]
proc periods_case {deck label train skip frames less expected} {
    global t_in
    set log [run_fragment $deck fout [expand_train $train] $t_in \
        [list "set t_in = $t_in" "set t_from = 0" "set skip = $skip" "set frames = $frames" "set figure = periods" "set less = $less"] \
        output_periods.ctl {}]
    set got [deck::values $log periods]
    set close [expr {[llength $got] == [llength $expected]}]
    foreach value $got want $expected {
        if {$close && abs($value - $want) > 0.01} {
            set close 0
        }
    }
    expect $label $close "(got '$got', expected $expected)"
}
foreach {name train skip frames less expected} {
    frames_256 {256 4} 1 2 0 {256 256}
    frames_271 {271 4} 1 2 0 {271 271}
    frames_first_skipped {300 1 260 3} 1 2 0 {260 260}
    error_after_change {256 2 257 2} 2 1 257 {0}
    error_shows_sign {256 2 255 2} 2 1 257 {-2}
} {
    periods_case periods_$name "output periods $name" $train $skip $frames $less $expected
}

# a period that the run does not close prints as zero input periods less the expected count, so
# that it fails the divide and channel rows
foreach {name train skip frames less expected} {
    one_of_three_closed {256 3} 1 3 0 {256 0 0}
    none_closed {256 1} 1 2 0 {0 0}
    channel_not_closed {256 1} 0 1 257 {-257}
} {
    periods_case periods_missing_$name "output periods: $name prints a failing figure" $train $skip $frames $less $expected
}

# worse of two least amplitudes, in both orders
foreach {name by4 by5 expected} {by4_worse 0.08 0.05 80 by5_worse 0.05 0.09 90 equal 0.07 0.07 70} {
    set log [run_fragment worst_$name probe {4 2} $t_in [list "set by4 = $by4" "set by5 = $by5"] worst.ctl {}]
    set got [deck::values $log worst_mv]
    expect "worst amplitude $name" {[llength $got] == 1 && abs($got - $expected) < 1e-6} "(got '$got')"
}

# smaller of the two mc margins, in both orders and below zero
foreach {name high low expected} {high_smaller 0.07 0.12 70 low_smaller 0.2 0.065 65 negative -0.01 0.1 -10} {
    set log [run_fragment margin_$name probe {4 2} $t_in [list "set margin_high = $high" "set margin_low = $low"] margin_worst.ctl {}]
    set got [deck::values $log mc_margin_mv]
    expect "mc margin $name" {[llength $got] == 1 && abs($got - $expected) < 1e-6} "(got '$got')"
}

# one mismatch draw across transients: a moved draw is flagged, a fixed one is not
set fragment [file join $root benches lib sample_device.ctl]
foreach {name first second expected} {fixed_draw 0.0123 0.0123 0 moved_draw 0.0123 0.0124 1} {
    set log [run_fragment sample_$name probe {4 2} $t_in \
        [list {set sample_probe = "test_draw"} "set sample_moved = 0" "let test_draw = $first"] sample_device.ctl \
        [list "let test_draw = $second" ".include $fragment" {echo "test_moved = $sample_moved"}]]
    set got [deck::values $log test_moved]
    expect "mismatch draw $name" {$got eq $expected} "(got '$got')"
}

# input load: a known parallel RC behind 100 ohm, then swapped, garbled and missing inputs
proc load_file {path resistance capacitance {swap 0}} {
    set freq 2.45e9
    set pi [expr {acos(-1)}]
    set omega [expr {2*$pi*$freq}]
    set denominator [expr {1 + pow($omega*$resistance*$capacitance, 2)}]
    set z_real [expr {$resistance/$denominator}]
    set z_imaginary [expr {-$omega*$resistance*$resistance*$capacitance/$denominator}]
    set d_real [expr {$z_real + 100}]
    set magnitude [expr {$d_real*$d_real + $z_imaginary*$z_imaginary}]
    set h_real [expr {($z_real*$d_real + $z_imaginary*$z_imaginary)/$magnitude}]
    set h_imaginary [expr {($z_imaginary*$d_real - $z_real*$z_imaginary)/$magnitude}]
    set step [expr {1/$freq/50}]
    set channel [open $path w]
    for {set k 0} {$k < 2000} {incr k} {
        set time [expr {$k*$step}]
        set source [expr {0.2*sin($omega*$time)}]
        set pin [expr {0.2*($h_real*sin($omega*$time) + $h_imaginary*cos($omega*$time))}]
        if {$swap} {
            lassign [list $pin $source] source pin
        }
        puts $channel [format "%.12e %.12e %.12e %.12e" $time $source $time $pin]
    }
    close $channel
}

proc input_load {path} {
    global root
    set status [catch {exec tclsh [file join $root benches scripts input_load.tcl] $path 2.45e9 100 12} output]
    return [list $status $output]
}

foreach {name resistance capacitance} {typical 5000 45e-15 limit 2000 60e-15 light 20000 10e-15} {
    set path [file join $work load_$name.dat]
    load_file $path $resistance $capacitance
    lassign [input_load $path] status output
    set cin [deck::values $output cin_ff]
    set rin [deck::values $output rin_ohm]
    expect "input load $name" {$status == 0 && abs($cin - $capacitance*1e15) < 0.01*$capacitance*1e15 && abs($rin - $resistance) < 0.01*$resistance} \
        "(got C '$cin' fF, R '$rin' ohm)"
}
set path [file join $work load_swapped.dat]
load_file $path 5000 45e-15 1
expect "input load: swapped vectors fail" {[lindex [input_load $path] 0] != 0}
expect "input load: garbled file fails" {[lindex [input_load [file join $root tests cases garbled_load.dat]] 0] != 0}
expect "input load: missing file fails" {[lindex [input_load [file join $work none.dat]] 0] != 0}

# calibration harness: the logic on the model, the code after the first passing one, fail where none passes
set program [file join $work harness.vvp]
exec iverilog -g2012 -o $program [file join $root rtl calibration.sv] [file join $root model terdiv_model.sv] [file join $root benches calibration_harness.sv]
set amplitude_set [file join $root tests cases logic_amplitude.params]
foreach {name amplitude code fail} {first_pass_5 0.2 6 0 first_pass_0 0.3 1 0 first_pass_12 0.1379 13 0 only_15 0.12 15 1 no_input 0.02 15 1} {
    set status [catch {exec vvp -n $program +model_params=$amplitude_set +target=135 +amplitude=$amplitude} report]
    set got [list [deck::values $report code] [deck::values $report fail]]
    expect "harness $name" {$status == 0 && $got eq [list $code $fail]} "(got '$got')"
}
expect "harness: a missing target fails" {[catch {exec vvp -n $program +model_params=$amplitude_set}]}

# an ngspice error is an error of the run
set deck [file join $work broken.sp]
deck::write $deck [list "* broken" "r1 a 0 1k" "v1 a 0 1" ".control" "tran 1p 1n" "meas tran x find v(nowhere) at=0.5n" "let y = x + " ".endc" ".end"]
expect "ngspice run: an error line fails" {[catch {deck::run $deck [file join $work broken.log]}]}

# log values: a garbled number is an error, not a value
expect "log values: a number is read" {[deck::values "  code = 7" code] == 7}
expect "log values: garbled number fails" {[catch {deck::values "code = 7x" code}]}

# finger merge of the extracted core: parallel fingers, one drawn the other way round
source [file join $root layout merge_fingers.tcl]
set fingers [join {
    ".subckt pair a b t vss"
    "X0 a g t vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2 as=0.5 ps=4 w=2 l=0.15"
    "X1 t g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=6 as=0.1 ps=1 w=2 l=0.15"
    "X2 b g t vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2 as=0.5 ps=4 w=2 l=0.15"
    "X3 a g t vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2 as=0.5 ps=4 w=2 l=0.3"
    "X4 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5"
    "C0 a b 1.5f"
    ".ends pair"
} \n]
set merged [merge::netlist $fingers]
set lines [split [string trim $merged] \n]
expect "finger merge: parallel fingers become one" {[lsearch -all -inline -regexp $lines {^XM}] eq [list \
    "XM0 a g t vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.4 as=1.2 pd=3 ps=10" \
    "XM1 b g t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.3 as=0.5 pd=2 ps=4" \
    "XM2 a g t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.3 as=0.5 pd=2 ps=4"]} "(got '$merged')"
expect "finger merge: other elements kept" {"X4 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in $lines && "C0 a b 1.5f" in $lines}
expect "finger merge: suffixed numbers read" {[merge::number 2.1779k] == 2177.9 && [merge::number 0.5u] == 0.5e-6}
expect "finger merge: garbled number fails" {[catch {merge::netlist [string map {w=2 w=2x} $fingers]}]}
expect "finger merge: missing width fails" {[catch {merge::netlist [string map {" w=2 l=0.3" " l=0.3"} $fingers]}]}
expect "finger merge: no transistor fails" {[catch {merge::netlist ".subckt empty a\nC0 a 0 1f\n.ends empty"}]}

# model: known answers of its equations, and parameter files that must be refused
set model [file join $root model terdiv_model.sv]
set known [file join $root tests cases model_known.params]
set program [file join $work model_fmax.vvp]
exec iverilog -g2012 -o $program $model [file join $root benches model_fmax_harness.sv]
proc model_edges {parameters arguments} {
    global program
    set status [catch {exec vvp -n $program +model_params=$parameters +dividing_only {*}$arguments} report]
    return [list $status [deck::values $report fmax_model_hz] [deck::values $report fmin_model_hz]]
}
proc close_to {got expected tolerance} {
    if {[llength $got] != 1} {
        return 0
    }
    if {$expected == 0} {
        return [expr {$got == 0}]
    }
    return [expr {abs($got/$expected - 1) < $tolerance}]
}
foreach {name code amplitude expected} {code_6 6 0.2 3.286335e9 code_0_at_100_mv 0 0.1 2.256362e9} {
    lassign [model_edges $known [list +code=$code +amplitude=$amplitude]] status got
    expect "model fmax $name" {$status == 0 && [close_to $got $expected 1e-5]} "(got '$got', expected $expected)"
}
set curved [file join $root tests cases model_curved.params]
foreach {name code amplitude expected} {curved_code_12 12 0.2 3.623272e9 curved_code_1_at_100_mv 1 0.1 2.046252e9} {
    lassign [model_edges $curved [list +code=$code +amplitude=$amplitude]] status got
    expect "model fmax $name" {$status == 0 && [close_to $got $expected 1e-5]} "(got '$got', expected $expected)"
}

# knee and lowest frequency: a band held and derated, an empty band, a code under the floor, and
# the band released
set knee_set [file join $root tests cases model_knee.params]
foreach {name arguments high low} {
    held_code_6 {+code=6 +held} 2.965412e9 1.0e9
    held_code_4 {+code=4 +held} 2.484556e9 1.423828e9
    held_code_3_empty_band {+code=3 +held} 0 0
    held_code_2_under_floor {+code=2 +held} 0 0
    released_code_6 {+code=6} 3.285347e9 0.578704e9
} {
    lassign [model_edges $knee_set $arguments] status got_high got_low
    expect "model band $name" {$status == 0 && [close_to $got_high $high 1e-5] && [close_to $got_low $low 1e-5]} \
        "(got '$got_high' and '$got_low', expected $high and $low)"
}

set check [file join $work model_check.vvp]
exec iverilog -g2012 -o $check $model [file join $root tests model_check.sv]
set status [catch {exec vvp -n $check +model_params=$known} report]
foreach {name expected} {
    released_sel0 256 released_sel15 271 released_above_div32_hz 75e6 held_below_ratio 32
    held_above_div32_hz 75e6 floor_div32_hz 75e6 floor_ratio 32 fmin_div32_hz 75e6
    fail_code_0_div32_hz 0 fail_code_1_div32_hz 50e6 fail_code_2_div32_hz 75e6 fail_code_3_div32_hz 75e6
} {
    set got [deck::values $report $name]
    expect "model $name" {$status == 0 && [close_to $got $expected 1e-4]} "(got '$got')"
}
set status [catch {exec vvp -n $check +model_params=$curved +still} report]
set got [deck::values $report still_div32_edges]
expect "model: a failing rate of 0 stands still" {$status == 0 && $got eq "0"} "(got '$got')"
foreach {name file} {
    garbled model_garbled.params missing_table_entry model_missing.params unknown model_unknown.params
    no_gamma model_no_gamma.params no_knee model_no_knee.params no_lowest_passing_code model_no_lowest.params
    table_entry_at_the_passing_code model_table_above.params garbled_table_name model_table_name.params
    negative_rate model_table_negative.params
} {
    expect "model: refuses the $name parameter file" \
        {[catch {exec vvp -n $check +model_params=[file join $root tests cases $file]}]}
}
expect "model: reads a file without its failing table +dividing_only" \
    {[lindex [model_edges [file join $root tests cases model_missing.params] {+code=6}] 0] == 0}

# fit codes: five and two below the calibrated code and three above, at least two from it,
# the nearest free codes where the range ends
source [file join $root benches scripts model_fit.tcl]
foreach {code expected} {0 {2 3 4} 1 {3 4 5} 2 {0 4 5} 6 {1 4 9} 13 {8 11 15} 14 {9 11 12} 15 {10 12 13}} {
    set got [fit_codes $code]
    expect "fit codes at calibrated code $code" {$got eq $expected} "(got '$got', expected $expected)"
}

# low fit codes: from the wanted one up to below the middle, then above the high one
foreach {codes expected} {{1 4 9} {1 2 3 10 11 12 13 14 15} {0 3 8} {0 1 2 9 10 11 12 13 14 15} {10 12 13} {10 11 14 15} {9 11 15} {9 10}} {
    set got [fit_low_codes {*}$codes]
    expect "low fit codes at fit codes $codes" {$got eq $expected} "(got '$got', expected $expected)"
}

# fit solve on points of known alpha, gamma and beta
proc synthetic_fmax {alpha gamma beta code_mid mid_hz code amplitude} {
    set x [expr {log((12.0 + $code)/(12 + $code_mid))}]
    return [expr {$mid_hz*exp($alpha*$x + $gamma*$x*$x)*pow($amplitude/0.2, $beta)}]
}
foreach {name alpha gamma beta codes} {
    bending 1.06454 -1.10045 0.14298 {1 4 9}
    rising 0.8 0.35 0.25 {0 4 5}
    top_of_range 1.3 -0.6 0.1 {10 12 13}
    low_code_above_the_high 1.06454 -1.10045 0.14298 {12 4 9}
} {
    lassign $codes code_low code_mid code_high
    set mid_hz 3.2e9
    set low_hz [synthetic_fmax $alpha $gamma $beta $code_mid $mid_hz $code_low 0.2]
    set high_hz [synthetic_fmax $alpha $gamma $beta $code_mid $mid_hz $code_high 0.2]
    set amp_v 0.031
    set amp_freq_hz [synthetic_fmax $alpha $gamma $beta $code_mid $mid_hz $code_mid $amp_v]
    set got [fit_solve $code_low $code_mid $code_high $low_hz $mid_hz $high_hz $amp_freq_hz $amp_v]
    set close 1
    foreach key {alpha gamma beta} {
        if {abs([dict get $got $key] - [set $key]) > 1e-9} {
            set close 0
        }
    }
    expect "fit solve $name" $close "(got '$got', expected alpha $alpha gamma $gamma beta $beta)"
}

# derate from a held, derated highest frequency on a curve of known alpha and gamma: the units
# at code_high less the derate give that frequency; a frequency over the curve's top fails
foreach {name alpha gamma derate} {bending 1.06454 -1.10045 0.2 rising 0.8 0.35 0.1 straight 0.9 0 0.25} {
    set units [expr {(12 + 9)*(1 - $derate)}]
    set derated_hz [synthetic_fmax $alpha $gamma 0 4 3.2e9 [expr {$units - 12}] 0.2]
    set got [fit_derate $alpha $gamma 4 3.2e9 9 $derated_hz]
    expect "fit derate $name" {abs($got - $derate) < 1e-9} "(got '$got', expected $derate)"
}
expect "fit derate: a frequency over the top of the curve fails" {[catch {fit_derate 1.06454 -1.10045 4 3.2e9 9 5e9}]}

# knee on synthetic points: a smooth law of known alpha and gamma times a knee of known floor, with a
# known derate; the released and derated points give back the floor, the derate and the law
proc synthetic_knee_hz {alpha gamma floor units {reference 16.0}} {
    set x [expr {log($units/$reference)}]
    return [expr {3.2e9*exp($alpha*$x + $gamma*$x*$x)*[knee $floor $units]}]
}
foreach {name alpha gamma derate floor codes knee_code} {
    ff_cold_like 1.2 -1.1 0.1636 12.1 {3 4 9} 4
    low_code_under_the_knee_code 1.0 -1.0 0.1667 11.5 {1 4 9} 4
    high_codes 1.0 -0.8 0.16 15.0 {7 10 15} 10
    no_knee 1.1 -1.0 0.165 0 {1 4 9} 4
} {
    lassign $codes code_low code_mid code_high
    set points {}
    set reference [expr {12.0 + $code_mid}]
    foreach code $codes {
        lappend points [synthetic_knee_hz $alpha $gamma $floor [expr {12.0 + $code}] $reference]
    }
    set amp_v 0.04
    set amp_freq_hz [expr {[lindex $points 1]*pow($amp_v/0.2, 0.2)}]
    set derated_hz [synthetic_knee_hz $alpha $gamma $floor [expr {(12.0 + $code_high)*(1 - $derate)}] $reference]
    set knee_hz [synthetic_knee_hz $alpha $gamma $floor [expr {(12.0 + $knee_code)*(1 - $derate)}] $reference]
    set status [catch {fit_through $code_low $code_mid $code_high {*}$points $amp_freq_hz $amp_v $derated_hz $knee_code $knee_hz} got]
    expect "knee fit $name" {$status == 0 && abs([dict get $got floor] - $floor) < 1e-6 && abs([dict get $got derate] - $derate) < 1e-6 \
        && abs([dict get $got alpha] - $alpha) < 1e-6 && abs([dict get $got gamma] - $gamma) < 1e-6 && abs([dict get $got beta] - 0.2) < 1e-6} \
        "(got '$got', expected floor $floor, derate $derate)"
}

# a knee point far under the smooth law needs a floor above the lowest released fit point and fails
set points [lmap code {1 4 9} {synthetic_knee_hz 1.2 -1.1 11.5 [expr {12.0 + $code}]}]
set derated_hz [synthetic_knee_hz 1.2 -1.1 11.5 [expr {21*(1 - 0.1636)}]]
set status [catch {fit_through 1 4 9 {*}$points [lindex $points 1] 0.04 $derated_hz 4 1e8} got]
expect "knee fit: a floor above the lowest fit point fails" {$status != 0 && [string match "*needs a floor at or above*" $got]} "(got '$got')"

# the decision: the lowest units at which the fitted model reaches 2.7 GHz, inside the fit or an error
set fit [dict create alpha 1.0 gamma 0 code_mid 4 mid_smooth 3.2e9 floor 0]
set want [expr {16*2.7/3.2}]
expect "decision units on a straight law" {abs([decision_units $fit 2.7e9] - $want) < 0.002} "(got '[decision_units $fit 2.7e9]', expected $want)"
expect "decision inside the fit passes" {![catch {check_decision $fit {13.4 16 21}}]}
expect "decision below the lowest fit point fails" {[catch {check_decision $fit {13.6 16 21}}]}
expect "decision units where the model never reaches 2.7 GHz" {[decision_units [dict replace $fit mid_smooth 1e9] 2.7e9] == -1}

# lowest frequency as a power of the units, from two points in either order
foreach {name power} {cube 3 square 2 flat 0} {
    set got [fit_low_edge 13.4 [expr {1.0e9*pow(18/13.4, $power)}] 18 1.0e9]
    set other [fit_low_edge 18 1.0e9 13.4 [expr {1.0e9*pow(18/13.4, $power)}]]
    expect "low edge law $name" {abs($got - $power) < 1e-9 && abs($other - $power) < 1e-9} "(got '$got' and '$other')"
}
expect "low edge law: equal units fail" {[catch {fit_low_edge 16 1e9 16 2e9}]}
expect "low edge law: a missing edge fails" {[catch {fit_low_edge 13.4 0 18 1e9}]}

# agreement codes: the lowest passing code, the calibrated code and the highest code off the fit
foreach {passing code fit_codes expected} {
    5 6 {1 4 9 4} {5 6 15}
    12 13 {8 11 15 11} {12 13 14}
    11 12 {7 10 15 10} {11 12 14}
    13 14 {9 11 12 12} {13 14 15}
    14 15 {10 12 13 13} {14 15}
    15 15 {10 12 13 14} {15}
    7 8 {3 6 11 6} {7 8 15}
} {
    set got [agreement_codes $passing $code $fit_codes]
    expect "agreement codes at lowest passing $passing, calibrated $code" {$got eq $expected} "(got '$got', expected '$expected')"
}

# window count: div32 periods in 32 reference cycles; fin/4 at 2.7 GHz gives the target
expect "window count of fin/4 at 2.7 GHz" {abs([window_count 675e6] - 135) < 1e-9} "(got '[window_count 675e6]')"
expect "window count of fin/5 at 2.7 GHz" {abs([window_count 540e6] - 108) < 1e-9} "(got '[window_count 540e6]')"

# failing rate over a window of 200 input periods: a steady train gives its rate, a train that
# starts, stops or has under two edges gives no figure, and a probe at one rail stands still
set t_in [expr {1/2.7e9}]
set t_from [expr {10*$t_in}]
set t_to [expr {210*$t_in}]
set before [list {set probe = "v(probe)"} "set t_from = $t_from" "set t_to = $t_to"]
set after [list {echo "test_found = $rate_found"} {echo "test_hz = $rate_hz"} {echo "test_edges = $rate_edges"}]
foreach {name train found rate tolerance} [list \
    by4 {4 80} 1 675e6 1e-3 \
    by5 {5 60} 1 540e6 1e-3 \
    mixed_4_and_5 [lrepeat 30 4 1 5 1] 1 600e6 5e-3 \
    by8 {8 40} 1 337.5e6 1e-3 \
    stops_inside {4 25} 0 0 0 \
    starts_inside {100 1 4 40} 0 0 0 \
    one_edge {100 2} 0 0 0] {
    set periods [expand_train $train]
    set log [run_fragment rate_$name probe $periods $t_in $before window_rate.ctl $after]
    set got [list [deck::values $log test_found] [deck::values $log test_hz]]
    if {$found} {
        expect "failing rate $name" {[lindex $got 0] eq "1" && abs([lindex $got 1]/$rate - 1) < $tolerance} "(got '$got', expected $rate)"
    } else {
        expect "failing rate $name gives no figure" {[lindex $got 0] eq "0"} "(got '$got')"
    }
}
set t_stop [expr {220*$t_in}]
foreach {name level found} {still_low 0 1 still_high 1.8 1 mid_level 0.9 0 near_threshold 0.5 0} {
    set log [run_points rate_$name probe [list 0 $level $t_stop $level] $t_stop $before window_rate.ctl $after]
    set got [list [deck::values $log test_found] [deck::values $log test_hz]]
    if {$found} {
        expect "failing rate $name stands still" {$got eq {1 0}} "(got '$got')"
    } else {
        expect "failing rate $name gives no figure" {[lindex $got 0] eq "0"} "(got '$got')"
    }
}
expect "failing rate: a missing window end fails" \
    {[catch {run_fragment rate_missing probe [expand_train {4 80}] $t_in [lrange $before 0 1] window_rate.ctl $after}]}

# pclk duty and delay behind a differential drive of period 4 t_in at 2.7 GHz: pclk rises delay
# after each falling crossing of the drive and stays high for high; skip drops one pclk pulse and
# drive_stop ends the drive's edges after that many periods
proc duty_case {name delay high {skip -1} {drive_stop 1000} {extra -1} {drive_node q_p}} {
    global root work
    set period [expr {4/2.7e9}]
    set edge 20e-12
    set drive [list 0 1.7]
    set clock [list 0 0]
    for {set cycle 1} {$cycle <= 24} {incr cycle} {
        set t_fall [expr {$cycle*$period}]
        if {$cycle <= $drive_stop} {
            lappend drive $t_fall 1.7 [expr {$t_fall + $edge}] 1.3 [expr {$t_fall + $period/2}] 1.3 [expr {$t_fall + $period/2 + $edge}] 1.7
        }
        if {$cycle != $skip} {
            set t_rise [expr {$t_fall + $delay}]
            lappend clock $t_rise 0 [expr {$t_rise + $edge}] 1.8 [expr {$t_rise + $high}] 1.8 [expr {$t_rise + $high + $edge}] 0
        }
        if {$cycle == $extra} {
            set t_glitch [expr {$t_fall + $delay + $high + 0.2*$period}]
            lappend clock $t_glitch 0 [expr {$t_glitch + $edge}] 1.8 [expr {$t_glitch + 0.1*$period}] 1.8 [expr {$t_glitch + 0.1*$period + $edge}] 0
        }
    }
    set t_stop [expr {26*$period}]
    set lines [list "* $name" "vdd vdd 0 1.8" "vp q_p 0 pwl([join $drive { }])" "vn q_n 0 1.5" \
        "vc pclk 0 pwl([join $clock { }])" "rc pclk 0 1k" .control "tran 2p $t_stop 0 2p" \
        "set drive_p = \"v($drive_node)\"" {set drive_n = "v(q_n)"} {set probe = "v(pclk)"} \
        "set t_start = [expr {4.5*$period}]" "set cycles = 12" \
        ".include [file join $root benches lib duty_delay.ctl]" "print duty_pct delay_ps" .endc .end]
    set deck [file join $work duty_$name.sp]
    deck::write $deck [deck::expand_lines $lines $work]
    set log [deck::run $deck [file join $work duty_$name.log] {t_drive t_drive_next t_rise t_fall t_next}]
    return [list [deck::values $log duty_pct] [deck::values $log delay_ps]]
}
set period [expr {4/2.7e9}]
foreach {name delay high duty expected_delay} [list \
    duty_40 450e-12 [expr {0.4*$period}] 40 450 \
    duty_62 300e-12 [expr {0.62*$period}] 62 300 \
    swapped_40 [expr {450e-12 + 0.4*$period}] [expr {0.6*$period}] 60 [expr {450 + 0.4*$period*1e12}]] {
    lassign [duty_case $name $delay $high] got_duty got_delay
    expect "pclk duty $name" {[llength $got_duty] == 1 && abs($got_duty - $duty) < 0.2 && abs($got_delay - $expected_delay) < 2} \
        "(got '$got_duty' '$got_delay', expected $duty $expected_delay)"
}
foreach {name skip drive_stop extra} {missing_pclk_pulse 9 1000 -1 drive_stops 1000 10 -1 extra_pclk_pulse -1 1000 8} {
    lassign [duty_case $name 450e-12 [expr {0.4*$period}] $skip $drive_stop $extra] got_duty got_delay
    expect "pclk duty: $name fails" {$got_duty == 0 && $got_delay == -1} "(got '$got_duty' '$got_delay')"
}
lassign [duty_case unknown_drive 450e-12 [expr {0.4*$period}] -1 1000 -1 q_x] got_duty got_delay
expect "pclk duty: a drive node that is not there fails" {$got_duty == 0 && $got_delay == -1} "(got '$got_duty' '$got_delay')"

# stub core in place of the core bench, with a known boundary; the deck's header carries vdd and
# the stub's parameters
dict set deck::stand_ins [file normalize [file join $root benches lib core_bench.inc]] [file join $root tests cases stub_core.inc]
set env(SIGNOFF_CORNER) stub
set stub_defaults {
    vdd 1.8 stub_fmax_fit 3.2e9 stub_code_fit 4 stub_alpha 1 stub_gamma -1 stub_beta 0.05
    stub_amp_floor 0.03 stub_fail_hz 5.4e8 stub_fail_slope 0.01 stub_still_level 0
    stub_derate 0.1666666667 stub_least_code 0 stub_knee_floor 0 stub_knee_power 20
    stub_fmin_fit 0.5e9 stub_fmin_units 16 stub_fmin_power 2 stub_still_codes 0
}

proc stub_setup {name settings} {
    global work env folder stub_defaults
    set folder [file join $work stub_$name]
    file mkdir $folder
    set values [dict merge $stub_defaults $settings]
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel ".param [join [lmap {key value} $values {format %s=%s $key $value}] { }]"
    close $channel
    set netlist [file join $folder netlist.spice]
    close [open $netlist w]
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) $netlist
    return $values
}

# the stub's highest and lowest divide frequencies, from its parameters
proc stub_fmax {settings code derated amplitude} {
    global stub_defaults
    set values [dict merge $stub_defaults $settings]
    dict with values {}
    set units [expr {(12.0 + $code)*(1 - $derated*$stub_derate)}]
    set x [expr {log($units/(12 + $stub_code_fit))}]
    set knee [expr {$units > $stub_knee_floor ? 1 - pow($stub_knee_floor/$units, $stub_knee_power) : 0}]
    return [expr {$stub_fmax_fit*exp($stub_alpha*$x + $stub_gamma*$x*$x)*pow($amplitude/0.2, $stub_beta)*$knee}]
}
proc stub_fmin {settings code derated} {
    global stub_defaults
    set values [dict merge $stub_defaults $settings]
    dict with values {}
    set units [expr {(12.0 + $code)*(1 - $derated*$stub_derate)}]
    return [expr {$stub_fmin_fit*pow($stub_fmin_units/$units, $stub_fmin_power)}]
}

# lowest code that the stub divides 2.7 GHz at, held and derated
proc stub_passing {settings} {
    for {set code 0} {$code <= 15} {incr code} {
        if {[stub_fmax $settings $code 1 0.2] >= 2.7e9 && [stub_fmin $settings $code 1] <= 2.7e9} {
            return $code
        }
    }
    return -1
}

# stub settings whose derated fmax crosses 2.7 GHz half a code below the given code
proc stub_lowest {lowest} {
    return [list stub_fmax_fit [expr {2.7e9*72/(5*(12 + $lowest - 0.5))}] stub_code_fit 0 stub_alpha 1 stub_gamma 0 stub_beta 0]
}

proc run_stub {name settings control} {
    stub_setup $name $settings
    return [simulate $name "stub $name" $control]
}

# a bench deck of the project on the stub
proc run_stub_bench {name settings bench} {
    global root env folder
    stub_setup $name $settings
    set lines [linsert [deck::expand [file join $root benches $bench.sp]] 1 ".include $env(SIGNOFF_HEADER)"]
    set deck [file join $folder $bench.sp]
    deck::write $deck $lines
    return [deck::run $deck [file join $folder $bench.log]]
}

proc within {got low high} {
    return [expr {[llength $got] == 1 && [string is double -strict $got] && $got >= $low && $got <= $high}]
}

# code bisection: the lowest passing code plus one; a search that ends at 15 simulates 15
set calibrate [deck::expand [file join $root benches lib calibrate.ctl]]
foreach {name lowest code top} {lowest_0 0 1 {} lowest_5 5 6 {} lowest_14 14 15 {} lowest_15 15 15 1 none 16 15 0} {
    set log [run_stub calibrate_$name [stub_lowest $lowest] $calibrate]
    set got [list [deck::values $log calibrated_code] [lowest_passing $log] \
        [regexp -all -inline -line {^calibration code 15 divides \d} $log]]
    set want [list $code [expr {$lowest > 15 ? -1 : $lowest}] [expr {$top eq "" ? "" : "{calibration code 15 divides $top}"}]]
    expect "code bisection $name" {$got eq $want} "(got '$got', expected '$want')"
}
expect "code bisection: a missing probe fails" \
    {[catch {run_stub calibrate_missing [stub_lowest 5] [list "unset probe" {*}$calibrate]}]}

# searches on the stub at code 6 released: 200 mV fmax, and the amplitude floor at 2.45 GHz
set fmax_6 [stub_fmax {} 6 0 0.2]
set search [deck::expand [file join $root benches lib search.ctl]]
set report [list {echo "test_found = $found"} {echo "test_boundary = $boundary"} {echo "test_fail_at = $fail_at"}]
proc search_result {log} {
    return [list [deck::values $log test_found] [deck::values $log test_boundary] [deck::values $log test_fail_at]]
}
set amp_settings [list "alterparam code = 6" "alterparam derated = 0" "set knob = amp" "set freq = 2.45e9" \
    "alterparam freq = 2.45e9" "set fail_stretch = 0.5" "set steps = 6" "set ratio = 4" "set held = 1"]
set freq_settings [list "alterparam code = 6" "alterparam derated = 0" "alterparam amp = 0.2" "set knob = freq" \
    "set fail_stretch = 1.25" "set steps = 6" "set ratio = 4" "set held = 1"]
foreach {name settings ends low_pass high_pass low_fail high_fail} [list \
    amplitude_pass_above $amp_settings {0.25 0.01} 0.03 [expr {0.03 + 0.24/64}] [expr {0.03 - 0.24/64}] 0.03 \
    frequency_pass_below $freq_settings {2.4e9 5.6e9} [expr {$fmax_6 - 3.2e9/64}] $fmax_6 $fmax_6 [expr {$fmax_6 + 3.2e9/64}] \
    frequency_fail_end_stretched $freq_settings {2.4e9 3.0e9} [expr {$fmax_6 - 0.75e9/64}] $fmax_6 $fmax_6 [expr {$fmax_6 + 0.75e9/64}]] {
    lassign $ends pass_end fail_end
    set log [run_stub search_$name {} [list {*}$settings "set pass_end = $pass_end" "set fail_end = $fail_end" {*}$search {*}$report]]
    lassign [search_result $log] found boundary fail_at
    expect "search $name" {$found eq "1" && [within $boundary $low_pass $high_pass] && [within $fail_at $low_fail $high_fail] && $fail_at != $boundary} \
        "(got found '$found', pass '$boundary', fail '$fail_at')"
}
set log [run_stub search_ends_swapped {} [list {*}$amp_settings "set pass_end = 0.01" "set fail_end = 0.25" {*}$search {*}$report]]
expect "search: a pass end that fails gives no figure" {[lindex [search_result $log] 0] eq "0"} "(got '[search_result $log]')"
expect "search: a missing stretch fails" \
    {[catch {run_stub search_missing {} [list {*}[lrange $amp_settings 0 end-4] "set steps = 6" "set ratio = 4" "set held = 1" \
        "set pass_end = 0.25" "set fail_end = 0.01" {*}$search {*}$report]}]}
expect "search: a garbled end fails" \
    {[catch {run_stub search_garbled_end {} [list {*}$amp_settings "set pass_end = high" "set fail_end = 0.01" {*}$search {*}$report]}]}
expect "search: a garbled step count fails" \
    {[catch {run_stub search_garbled_steps {} [list {*}$amp_settings "set steps = six" "set pass_end = 0.25" "set fail_end = 0.01" {*}$search {*}$report]}]}

# edge search, geometric, on the stub at code 4 released
set fmax_4 [stub_fmax {} 4 0 0.2]
set edge [deck::expand [file join $root benches lib edge_search.ctl]]
set edge_freq [list "alterparam code = 4" "alterparam derated = 0" "alterparam amp = 0.2" "set knob = freq" \
    "set pass_move = 0.8" "set fail_move = 1.2" "set resolution = 1.015" "set both = 1" "set run_limit = 20"]
set edge_amp [list "alterparam code = 4" "alterparam derated = 0" "set freq = 2.45e9" "alterparam freq = 2.45e9" "set knob = amp" \
    "set pass_move = 1.5" "set fail_move = 0.5" "set resolution = 1.5" "set both = 0" "set run_limit = 20"]
foreach {name settings ends low_pass high_pass low_fail high_fail} [list \
    frequency_pass_below $edge_freq {2.0e9 5.0e9} [expr {$fmax_4/1.015}] $fmax_4 $fmax_4 [expr {$fmax_4*1.015}] \
    frequency_fail_end_moved $edge_freq {2.0e9 3.0e9} [expr {$fmax_4/1.015}] $fmax_4 $fmax_4 [expr {$fmax_4*1.015}] \
    frequency_pass_end_moved $edge_freq {3.4e9 5.0e9} [expr {$fmax_4/1.015}] $fmax_4 $fmax_4 [expr {$fmax_4*1.015}] \
    amplitude_pass_above $edge_amp {0.2 0.01} 0.03 0.045 0.02 0.03] {
    lassign $ends pass_end fail_end
    set log [run_stub edge_$name {} [list {*}$settings "set pass_end = $pass_end" "set fail_end = $fail_end" {*}$edge {*}$report]]
    lassign [search_result $log] found boundary fail_at
    expect "edge search $name" {$found eq "1" && [within $boundary $low_pass $high_pass] && [within $fail_at $low_fail $high_fail] && $fail_at != $boundary} \
        "(got found '$found', pass '$boundary', fail '$fail_at')"
}
set log [run_stub edge_run_limit {} [list {*}[lrange $edge_freq 0 end-1] "set run_limit = 3" "set pass_end = 2.0e9" "set fail_end = 5.0e9" {*}$edge {*}$report]]
expect "edge search: a bracket left open at the run limit gives no figure" {[lindex [search_result $log] 0] eq "0"} "(got '[search_result $log]')"
expect "edge search: a missing run limit fails" \
    {[catch {run_stub edge_missing {} [list {*}[lrange $edge_freq 0 end-1] "set pass_end = 2.0e9" "set fail_end = 5.0e9" {*}$edge {*}$report]}]}
expect "edge search: a garbled resolution fails" \
    {[catch {run_stub edge_garbled {} [list {*}$edge_freq "set resolution = fine" "set pass_end = 2.0e9" "set fail_end = 5.0e9" {*}$edge {*}$report]}]}

# the sensitivity and fmax decks on the stub: least amplitudes with their failing points one
# step below, the input stage's figures, and the highest frequency
set log [run_stub_bench sensitivity {} sensitivity]
foreach ratio {4 5} {
    set found [deck::values $log by${ratio}_mv]
    set failing [deck::values $log by${ratio}_fail_mv]
    expect "sensitivity deck by $ratio" {[within $found 30 33.75] && [within $failing 26.25 29.999]} "(got '$found', failing '$failing')"
}
expect "sensitivity deck worst" {[within [deck::values $log worst_mv] 30 33.75]} "(got '[deck::values $log worst_mv]')"
foreach {name expected} {clock_gain 2.5 coupling 0.9 clock_cm 1.25 clock_cm_drop 0.55 data_cm_margin 0.35 tail_vds 0.2} {
    set got [deck::values $log $name]
    expect "input stage $name" {[llength $got] == 1 && abs($got - $expected) < 0.01*$expected} "(got '$got', expected $expected)"
}
set log [run_stub_bench fmax {} fmax]
set got [deck::values $log fmax_ghz]
expect "fmax deck" {[within $got [expr {($fmax_6 - 3.2e9/64)/1e9}] [expr {$fmax_6/1e9}]]} "(got '$got', expected [expr {$fmax_6/1e9}] less one step)"

# model fit on the stub with a knee: calibrated code, fit figures within their search's resolution,
# the derate, the floor, the lowest frequency, the failing table and a parameter file that the
# model reads back
set knee_stub {stub_knee_floor 11.5 stub_still_codes 2}
stub_setup fit $knee_stub
set parameters [file join $folder terdiv_model.params]
set status [catch {fit_model $parameters} fit]
expect "fit: runs on the stub" {$status == 0} "($fit)"
if {$status == 0} {
    set passing [stub_passing $knee_stub]
    set code [expr {$passing + 1}]
    set want [list $code $passing {*}[fit_codes $code] [expr {$passing - 1}]]
    set got [dict with fit {list $code $passing $code_low $code_mid $code_high $knee_code}]
    expect "fit: codes" {$got eq $want} "(got '$got', expected '$want')"
    lassign $want - - code_low code_mid code_high knee_code
    foreach {key fit_code} [list low_hz $code_low mid_hz $code_mid high_hz $code_high] {
        set want [stub_fmax $knee_stub $fit_code 0 0.2]
        expect "fit: $key" {[within [dict get $fit $key] [expr {$want/1.015}] $want]} "(got '[dict get $fit $key]', expected $want)"
    }
    set want [stub_fmax $knee_stub $code_high 1 0.2]
    expect "fit: held and derated at code $code_high" {[within [dict get $fit derated_hz] [expr {$want/1.003}] $want]} "(got '[dict get $fit derated_hz]', expected $want)"
    set want [stub_fmax $knee_stub $knee_code 1 0.2]
    expect "fit: held and derated at the knee code $knee_code" {[within [dict get $fit knee_hz] [expr {$want/1.003}] $want]} "(got '[dict get $fit knee_hz]', expected $want)"
    set want [stub_fmin $knee_stub $knee_code 1]
    expect "fit: lowest frequency at the knee code" {[within [dict get $fit knee_low_hz] $want [expr {$want*1.03}]]} "(got '[dict get $fit knee_low_hz]', expected $want)"
    set want [stub_fmin $knee_stub $code_mid 0]
    expect "fit: lowest frequency at code $code_mid" {[within [dict get $fit mid_low_hz] $want [expr {$want*1.03}]]} "(got '[dict get $fit mid_low_hz]', expected $want)"
    expect "fit: derate near the stub's" {abs([dict get $fit derate] - 1/6.0) < 0.02} "(got '[dict get $fit derate]')"
    expect "fit: floor near the stub's" {abs([dict get $fit floor] - 11.5) < 0.3} "(got '[dict get $fit floor]')"
    expect "fit: lowest frequency's power near the stub's" {abs([dict get $fit fmin_power] - 2) < 0.3} "(got '[dict get $fit fmin_power]')"
    expect "fit: least amplitude" {[within [dict get $fit amp_v] 0.03 0.045]} "(got '[dict get $fit amp_v]')"
    expect "fit: alpha and gamma near the stub's" {abs([dict get $fit alpha] - 1) < 0.15 && abs([dict get $fit gamma] + 1) < 0.4} \
        "(got alpha '[dict get $fit alpha]', gamma '[dict get $fit gamma]')"
    set want {}
    for {set fail_code 0} {$fail_code < $passing} {incr fail_code} {
        lappend want [expr {$fail_code < 2 ? 0 : 5.4e8*(1 + 0.01*$fail_code)}]
    }
    set close [expr {[dict get $fit fail_codes] eq [lsearch -all [lrepeat $passing x] x] && [llength [dict get $fit table]] == $passing}]
    foreach got [dict get $fit table] rate $want {
        if {$close && (($rate == 0 && $got != 0) || ($rate > 0 && abs($got/$rate - 1) > 1e-3))} {
            set close 0
        }
    }
    expect "fit: failing table, standing still at codes 0 and 1" $close "(got '[dict get $fit table]', expected '$want')"
    foreach {name arguments want} [list \
        calibrated_code_released [list +code=$code] [stub_fmax $knee_stub $code 0 0.2] \
        knee_code_held [list +code=$knee_code +held] [stub_fmax $knee_stub $knee_code 1 0.2] \
        passing_code_held [list +code=$passing +held] [stub_fmax $knee_stub $passing 1 0.2] \
        code_15_held {+code=15 +held} [stub_fmax $knee_stub 15 1 0.2]] {
        lassign [model_edges $parameters $arguments] status got
        expect "fit: the model reads the fitted file, $name" {$status == 0 && [close_to $got $want 0.01]} "(got '$got', expected $want)"
    }
    set status [catch {exec vvp -n $check +model_params=$parameters +still} report]
    expect "fit: the model reads the fitted failing table" {$status == 0} "($report)"
}
stub_setup fit_no_knee {}
set status [catch {fit_model [file join $folder terdiv_model.params] 0} fit]
expect "fit: at most a slight knee on a stub without one" {$status == 0 && [knee [dict get $fit floor] [dict get $fit knee_units]] > 0.98} "(got '$fit')"
expect "fit: no failing table where it is not asked for" {$status == 0 && [dict get $fit table] eq "" && ![regexp -line {^fail_hz} [exec cat [file join $folder fit.log]]]} "(got '$fit')"
stub_setup fit_quarter {stub_derate 0.25}
set status [catch {fit_model [file join $folder terdiv_model.params]} fit]
expect "fit: a derate of a quarter" {$status == 0 && abs([dict get $fit derate] - 0.25) < 0.02} "(got '$fit')"
set status [catch {exec vvp -n [file join $work model_fmax.vvp] +model_params=[file join $folder terdiv_model.params] +code=6} report]
expect "fit: the model reads a fitted derate" {$status == 0} "($report)"
stub_setup fit_faster_held {stub_derate -0.02}
set status [catch {fit_model [file join $folder terdiv_model.params]} fit]
expect "fit: a held point faster than the released one fails" {$status != 0} "(got '$fit')"
set status [catch {fit_model [file join $folder terdiv_model.params] 0 1} fit]
expect "fit: released alone where the held fit fails, with its reason" \
    {$status == 0 && [dict get $fit held_error] ne "" && [dict get $fit floor] == 0 &&
     [close_to [dict with fit {smooth_hz $alpha $gamma $code_mid $mid_hz [expr {12 + $code_high}]}] [dict get $fit high_hz] 0.001]} "(got '$fit')"
stub_setup fit_released_only_sound $knee_stub
set status [catch {fit_model [file join $folder terdiv_model.params] 0 1} fit]
expect "fit: no held error where the held fit is solved" {$status == 0 && [dict get $fit held_error] eq ""} "(got '$fit')"
stub_setup fit_dead_low {stub_least_code 4}
set status [catch {fit_model [file join $folder terdiv_model.params]} fit]
expect "fit: low codes that divide nothing give a low fit code above the high one" \
    {$status == 0 && [dict get $fit code_low] == 10 && abs([dict get $fit alpha] - 1) < 0.15} "(got '$fit')"
stub_setup fit_dead_all [list {*}[stub_lowest 12] stub_least_code 11]
set status [catch {fit_model [file join $folder terdiv_model.params]} fit]
expect "fit: no low fit code that divides 1.5 GHz fails" {$status != 0 && [string match "no code of 8 9 10 divides*" $fit]} "(got '$fit')"
stub_setup fit_still {stub_fail_hz 0}
set status [catch {fit_model [file join $folder terdiv_model.params]} fit]
expect "fit: a core that stands still fails at rate 0" \
    {$status == 0 && [llength [dict get $fit table]] == 5 && [lsort -unique [dict get $fit table]] eq "0"} "(got '$fit')"
stub_setup fit_mid_level {stub_fail_hz 0 stub_still_level 0.5}
set status [catch {fit_model [file join $folder terdiv_model.params]} fit]
expect "fit: a failing output with no edge and no rail gives no figure" {$status != 0 && [string match "no failing rate at code*" $fit]} "(got '$fit')"
stub_setup fit_code_0 [stub_lowest 0]
expect "fit: no failing code below a passing code 0 fails" {[catch {fit_model [file join $folder terdiv_model.params]}]}
stub_setup fit_none [stub_lowest 16]
catch {fit_model [file join $folder terdiv_model.params]} fit options
expect "fit: no passing code is reported as such" {[lrange [dict get $options -errorcode] 0 1] eq {TERDIV NO_PASSING_CODE}} "(got '$fit')"

# counter frames: pclk, fout every 64 pclk periods and mc high for some of them, as pulse trains
proc counter_trains {t_period count mc_periods rise_delay fall_delay {dropped -1}} {
    set edge 20e-12
    set pclk [list 0 0]
    set fout [list 0 0]
    set mc [list 0 0]
    for {set k 0} {$k < $count * 64} {incr k} {
        set t [expr {(5 + $k)*$t_period}]
        if {$k != $dropped} {
            lappend pclk $t 0 [expr {$t + $edge}] 1.8 [expr {$t + $t_period/2}] 1.8 [expr {$t + $t_period/2 + $edge}] 0
        }
        set place [expr {$k % 64}]
        if {$place == 0} {
            set t_fout [expr {$t + 100e-12}]
            lappend fout $t_fout 0 [expr {$t_fout + $edge}] 1.8 [expr {$t_fout + 32*$t_period}] 1.8 [expr {$t_fout + 32*$t_period + $edge}] 0
        }
        if {$place == 10 && $mc_periods > 0} {
            set t_rise [expr {$t + $rise_delay}]
            set t_fall [expr {$t + $mc_periods*$t_period + $fall_delay}]
            lappend mc $t_rise 0 [expr {$t_rise + $edge}] 1.8 $t_fall 1.8 [expr {$t_fall + $edge}] 0
        }
    }
    return [list $pclk $fout $mc [expr {(5 + $count*64 + 2)*$t_period}]]
}

proc counter_case {name select trains} {
    global root work
    lassign $trains pclk fout mc t_stop
    set lines [list "* counter frames $name" "vdd vdd 0 1.8"]
    foreach node {pclk fout mc} points [list $pclk $fout $mc] {
        lappend lines "v$node $node 0 pwl([join $points { }])" "r$node $node 0 1k"
    }
    lappend lines .control "tran 5p $t_stop 0 5p" "set t_period = 1.25e-9" "set skip = 1" "set frames = 2" "set select = $select"
    lappend lines ".include [file join $root benches lib counter_frames.ctl]"
    lappend lines {echo "test_good = $&frames_good"} {echo "test_rise = $&mc_rise"} {echo "test_fall = $&mc_fall"} {echo "test_delay = $&mc_delay"} .endc .end
    set deck [file join $work counter_$name.sp]
    deck::write $deck $lines
    set log [deck::run $deck [file join $work counter_$name.log] {t_edge t_mc frame_start frame_end}]
    return [list [deck::values $log test_good] [deck::values $log test_rise] [deck::values $log test_fall] [deck::values $log test_delay]]
}

set t_period 1.25e-9
foreach {name select count mc_periods rise fall dropped good} {
    select_15 15 4 15 300e-12 200e-12 -1 1
    fall_slower 15 4 15 200e-12 350e-12 -1 1
    select_0 0 4 0 0 0 -1 1
    one_more_than_select 15 4 16 300e-12 200e-12 -1 0
    one_less_than_select 15 4 14 300e-12 200e-12 -1 0
    pclk_edge_missing 15 4 15 300e-12 200e-12 150 0
    fout_edge_missing 15 3 15 300e-12 200e-12 -1 0
} {
    lassign [counter_case $name $select [counter_trains $t_period $count $mc_periods $rise $fall $dropped]] got_good got_rise got_fall got_delay
    expect "counter frames $name" {$got_good eq $good} "(got '$got_good', expected $good)"
    if {$good && $mc_periods > 0} {
        set worst [expr {max($rise, $fall)}]
        expect "counter frames $name: delays" {abs($got_rise - $rise) < 2e-12 && abs($got_fall - $fall) < 2e-12 && abs($got_delay - $worst) < 2e-12} \
            "(got rise '$got_rise', fall '$got_fall', worst '$got_delay')"
    }
    if {$good && $mc_periods == 0} {
        expect "counter frames $name: no mc edge" {$got_rise == -1 && $got_fall == -1} "(got '$got_rise' '$got_fall')"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
