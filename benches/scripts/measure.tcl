# measurements on waveforms that ngspice writes with wrdata

namespace eval measure {}

# wrdata writes a time column before every vector; all rows must be complete
proc measure::read_columns {path count} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set rows {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            close $channel
            error "$path line $number: [llength $fields] columns, not $count"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $channel
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    close $channel
    if {[llength $rows] < 2} {
        error "$path holds no waveform"
    }
    return $rows
}

# complex amplitude (real, imaginary) of the fundamental at freq, over the
# whole periods that fit after t_from; samples must be evenly spaced
proc measure::fundamental {times samples freq t_from} {
    set period [expr {1.0/$freq}]
    set t_end [lindex $times end]
    set whole [expr {int(floor(($t_end - $t_from)/$period + 1e-6))}]
    if {$whole < 4} {
        error "fewer than 4 whole periods after $t_from s"
    }
    set t_to [expr {$t_from + $whole*$period}]
    set pi [expr {acos(-1)}]
    set real 0.0
    set imaginary 0.0
    set count 0
    foreach time $times value $samples {
        if {$time < $t_from - 1e-15 || $time >= $t_to - 1e-15} {
            continue
        }
        set phase [expr {2*$pi*$freq*$time}]
        set real [expr {$real + $value*cos($phase)}]
        set imaginary [expr {$imaginary - $value*sin($phase)}]
        incr count
    }
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    set expected [expr {$whole*$period/$step}]
    if {abs($count - $expected) > 2} {
        error "samples are not evenly spaced ($count in a window that holds $expected)"
    }
    return [list [expr {2*$real/$count}] [expr {2*$imaginary/$count}]]
}

# parallel capacitance (F) and resistance (ohm) at the pin, from the source
# EMF and the pin voltage, with the source resistance between them
proc measure::input_load {rows freq ohms t_from} {
    set times {}
    set current {}
    set pin {}
    foreach row $rows {
        lassign $row time source time_pin voltage
        if {$time != $time_pin} {
            error "the two vectors are not on one time axis"
        }
        lappend times $time
        lappend pin $voltage
        lappend current [expr {($source - $voltage)/$ohms}]
    }
    lassign [measure::fundamental $times $pin $freq $t_from] v_real v_imaginary
    lassign [measure::fundamental $times $current $freq $t_from] i_real i_imaginary
    set magnitude [expr {$v_real*$v_real + $v_imaginary*$v_imaginary}]
    if {$magnitude == 0} {
        error "no signal at the pin"
    }
    # admittance I/V
    set conductance [expr {($i_real*$v_real + $i_imaginary*$v_imaginary)/$magnitude}]
    set susceptance [expr {($i_imaginary*$v_real - $i_real*$v_imaginary)/$magnitude}]
    set pi [expr {acos(-1)}]
    set capacitance [expr {$susceptance/(2*$pi*$freq)}]
    set resistance [expr {$conductance > 0 ? 1.0/$conductance : "inf"}]
    return [list $capacitance $resistance]
}
