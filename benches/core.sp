terdiv drawn core at its calibrated code, 2.7 GHz
* this configuration judges the core alone, so the tail DAC and the converter load and feed it as
* schematics here; the divider's configuration runs all three extracted
.include ../spice/terdiv_dac.spice
.include ../spice/terdiv_cml2cmos.spice
.include lib/core_bench.inc

.control
.include lib/core_control.ctl
.include lib/calibrate.ctl

set check_code = $code_cal
.include lib/check_code.ctl
let core_divides = $check_by4*$check_by5
print core_divides

.include lib/mc_margin.ctl
.include lib/mc_delay.ctl
.endc
.end
