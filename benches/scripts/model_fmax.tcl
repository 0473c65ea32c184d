# model_fmax bench: the model's parameters from block runs of the core at three codes around the
# calibrated one, then its highest divide frequency at the calibrated code against the transistors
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

set bench_start [clock milliseconds]
if {[catch {
    set parameters [file join $folder terdiv_model.params]
    set fit [fit_model $parameters]
    dict with fit {}

    # the model's highest divide frequency at the calibrated code
    set start [clock milliseconds]
    set program [file join $folder model_fmax.vvp]
    exec iverilog -g2012 -o $program [file join $root model terdiv_model.sv] [file join $root benches model_fmax_harness.sv]
    set report [exec vvp -n $program +model_params=$parameters +code=$code]
    set model_hz [deck::single $report fmax_model_hz]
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
puts "failing rate [format %.4g $fail_low_hz] Hz at code $fail_code_low, [format %.4g $fail_high_hz] Hz at code $fail_code_high"
puts "transistors at code $code: pass $check_hz Hz, fail $check_fail_hz Hz"
puts [format "fmax_model_ghz = %.4f" [expr {$model_hz/1e9}]]
puts [format "fmax_transistors_ghz = %.4f" [expr {$check_hz/1e9}]]
puts [format "error_pct = %.2f" [expr {100.0*abs($model_hz - $check_hz)/$check_hz}]]
dict set seconds total [expr {([clock milliseconds] - $bench_start)/1000.0}]
puts "run time (s): [join [lmap {part time} $seconds {format "%s %.1f" $part $time}] {, }]"
