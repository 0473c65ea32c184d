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
    set unknowns [deck::single $report unknowns]
    set samples [deck::single $report samples]
    if {$samples == 0} {
        error "the test sampled no outputs:\n$report"
    }
} message]} {
    puts stderr "logic_reset: $message"
    exit 1
}

puts "samples = $samples"
puts "unknowns = $unknowns"
