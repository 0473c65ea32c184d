source [file join [file dirname [info script]] deck.tcl]

set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic_reset]
}
file mkdir $folder

if {[catch {
    set program [file join $folder logic_reset.vvp]
    exec iverilog -g2012 -o $program [file join $root rtl calibration.sv] [file join $root benches logic_reset.sv] 2>@1
    set report [exec vvp -n $program 2>@1]
    set unknowns [deck::values $report unknowns]
    set samples [deck::values $report samples]
    if {[llength $unknowns] != 1 || [llength $samples] != 1 || $samples == 0} {
        error "the test printed no single unknowns and samples:\n$report"
    }
} message]} {
    puts stderr "logic_reset: $message"
    exit 1
}

puts "samples = $samples"
puts "unknowns = $unknowns"
