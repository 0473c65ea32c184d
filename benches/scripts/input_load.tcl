# usage: tclsh input_load.tcl WAVEFORM FREQ SOURCE_OHMS SETTLE_PERIODS
source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 4} {
    puts stderr "usage: input_load.tcl waveform freq source_ohms settle_periods"
    exit 2
}
lassign $argv path freq ohms settle
if {[catch {
    set rows [measure::read_columns $path 4]
    lassign [measure::input_load $rows $freq $ohms [expr {$settle/$freq}]] capacitance resistance
} message]} {
    puts stderr "input_load: $message"
    exit 1
}
if {$capacitance <= 0 || $resistance eq "inf" || $resistance <= 0} {
    puts stderr "input_load: the pin is not a resistance in parallel with a capacitance (C $capacitance F, R $resistance ohm)"
    exit 1
}
puts [format "cin_ff = %.4g" [expr {$capacitance*1e15}]]
puts [format "rin_ohm = %.6g" $resistance]
