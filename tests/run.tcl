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
    global root work
    set points [pulse_train $periods $t_in]
    set t_stop [expr {[lindex $points end-1] + 2*$t_in}]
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
foreach {name train skip frames less expected} {
    frames_256 {256 4} 1 2 0 {256 256}
    frames_271 {271 4} 1 2 0 {271 271}
    frames_first_skipped {300 1 260 3} 1 2 0 {260 260}
    error_after_change {256 2 257 2} 2 1 257 {0}
    error_shows_sign {256 2 255 2} 2 1 257 {-2}
} {
    set log [run_fragment periods_$name fout [expand_train $train] $t_in \
        [list "set t_in = $t_in" "set t_from = 0" "set skip = $skip" "set frames = $frames" "set figure = periods" "set less = $less"] \
        output_periods.ctl {}]
    set got [deck::values $log periods]
    set close [expr {[llength $got] == [llength $expected]}]
    foreach value $got want $expected {
        if {$close && abs($value - $want) > 0.01} {
            set close 0
        }
    }
    expect "output periods $name" $close "(got '$got', expected $expected)"
}
set log [run_fragment periods_missing_edges fout {256 256 256} $t_in \
    [list "set t_in = $t_in" "set t_from = 0" "set skip = 1" "set frames = 3" "set figure = periods" "set less = 0"] output_periods.ctl {}]
expect "output periods: a short run prints fewer periods" {[llength [deck::values $log periods]] == 1}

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
foreach {name code amplitude expected} {code_6 6 0.2 3.286335e9 code_0_at_100_mv 0 0.1 2.256362e9} {
    set status [catch {exec vvp -n $program +model_params=$known +code=$code +amplitude=$amplitude} report]
    set got [deck::values $report fmax_model_hz]
    expect "model fmax $name" {$status == 0 && [llength $got] == 1 && abs($got/$expected - 1) < 1e-5} "(got '$got', expected $expected)"
}
set curved [file join $root tests cases model_curved.params]
foreach {name code amplitude expected} {curved_code_12 12 0.2 3.623272e9 curved_code_1_at_100_mv 1 0.1 2.046252e9} {
    set status [catch {exec vvp -n $program +model_params=$curved +code=$code +amplitude=$amplitude} report]
    set got [deck::values $report fmax_model_hz]
    expect "model fmax $name" {$status == 0 && [llength $got] == 1 && abs($got/$expected - 1) < 1e-5} "(got '$got', expected $expected)"
}
set check [file join $work model_check.vvp]
exec iverilog -g2012 -o $check $model [file join $root tests model_check.sv]
set status [catch {exec vvp -n $check +model_params=$known} report]
foreach {name expected} {
    released_sel0 256 released_sel15 271 released_above_div32_hz 75e6 held_below_ratio 32
    held_above_div32_hz 75e6 floor_div32_hz 75e6 floor_ratio 32 fmin_div32_hz 75e6
} {
    set got [deck::values $report $name]
    expect "model $name" {$status == 0 && [llength $got] == 1 && abs($got/$expected - 1) < 1e-4} "(got '$got', expected $expected)"
}
foreach {name file} {garbled model_garbled.params missing model_missing.params unknown model_unknown.params} {
    expect "model: refuses the $name parameter file" \
        {[catch {exec vvp -n $program +model_params=[file join $root tests cases $file] +code=6}]}
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
