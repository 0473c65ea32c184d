set root [pwd]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "logic_flow: $name is not set"
        exit 2
    }
}
if {[info exists env(SIGNOFF_DIR)]} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build logic_flow]
}
foreach part {logs objects reports results} {
    file delete -force $folder/$part
}
file mkdir $folder

# at 1.6 V the cold slow corner is slower than the hot one
set library $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set slow_lib $library/sky130_fd_sc_hd__ss_n40C_1v60.lib
set fast_lib $library/sky130_fd_sc_hd__ff_n40C_1v95.lib
set cores [expr {min([exec nproc], 2)}]
set results $folder/results/sky130hd/calibration/base
set reports $folder/reports/sky130hd/calibration/base

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# constraints
write_file $folder/constraint.sdc {current_design calibration

create_clock -name ref_clk -period 50.0 [get_ports ref_clk]

# div32 is fin/32 while hold4 is high; 6.4 ns is fin at 5 GHz, above the 4.0 GHz
# that the core divides at ff_cold, its fastest corner, at the calibrated code
create_clock -name div32 -period 6.4 [get_ports div32]
set_clock_groups -asynchronous -group ref_clk -group div32

set_input_delay 10.0 -clock ref_clk [get_ports {target[*]}]
set_output_delay 10.0 -clock ref_clk [all_outputs]

# rst_n is released through a synchroniser in each clock domain
set_false_path -from [get_ports rst_n]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
}

# flow settings
write_file $folder/config.mk [subst {export DESIGN_NAME = calibration
export PLATFORM = sky130hd
export VERILOG_FILES = $root/rtl/calibration.sv
export SDC_FILE = $folder/constraint.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = $slow_lib
export FAST_LIB_FILES = $fast_lib
export HOLD_SLACK_MARGIN = 0.1

export SYNTH_HIERARCHICAL = 0
export CORE_UTILIZATION = 35
export OR_SEED = 1
export NUM_CORES = $cores
}]

# routed block
set env(TMPDIR) /tmp
set start [clock seconds]
if {[catch {exec make -C $folder -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$folder/config.mk WORK_HOME=$folder \
        > $folder/flow.log 2>@1} message]} {
    puts stderr "logic_flow: the flow stopped, see $folder/flow.log"
    puts stderr [exec tail -n 30 $folder/flow.log]
    exit 1
}
puts "flow_minutes = [format %.1f [expr {([clock seconds] - $start) / 60.0}]]"

# timing of the routed block at both corners
write_file $folder/sta.tcl [subst -nocommands {read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $slow_lib
read_liberty -corner fast $fast_lib
read_sdc $folder/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
    set scene [sta::find_scene \$corner]
    puts "setup_slack \$corner = [expr {[sta::worst_slack_scene \$scene max] * 1e9}]"
    puts "hold_slack \$corner = [expr {[sta::worst_slack_scene \$scene min] * 1e9}]"
}
puts "antenna_violations = [check_antennas]"
}]

if {[catch {exec openroad -exit -no_init -no_splash $folder/sta.tcl > $folder/sta.log 2>@1}]} {
    puts stderr "logic_flow: timing of the routed block failed, see $folder/sta.log"
    exit 1
}

proc numbers {text name} {
    set values {}
    foreach {line value} [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*$" $text] {
        if {![string is double -strict $value]} {
            error "$name reads '$value'"
        }
        lappend values $value
    }
    return $values
}

proc read_report {path} {
    if {![file readable $path]} {
        error "[file tail $path] is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {[catch {
    set timing [read_report $folder/sta.log]
    set setup [numbers $timing {setup_slack (?:slow|fast)}]
    set hold [numbers $timing {hold_slack (?:slow|fast)}]
    set antennas [numbers $timing antenna_violations]
    if {[llength $setup] != 2 || [llength $hold] != 2 || [llength $antennas] != 1} {
        error "sta.log gives no slack at both corners and no antenna count"
    }

    # the router writes a block for each violation and leaves the file empty when there is none
    set drc [read_report $reports/5_route_drc.rpt]
    set markers [regexp -all -line {^\s*violation type:} $drc]
    if {$markers == 0 && [string trim $drc] ne ""} {
        error "5_route_drc.rpt is not empty but lists no violation"
    }
} message]} {
    puts stderr "logic_flow: $message"
    exit 1
}

puts "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}$setup]]"
puts "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}$hold]]"
puts "route_violations = $markers"
puts "antenna_violations = $antennas"
puts "violations = [expr {$markers + $antennas}]"
