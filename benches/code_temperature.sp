terdiv core calibrated code at the corner's temperature
.include lib/core_bench.inc

.control
.include lib/core_control.ctl
.include lib/calibrate.ctl
.endc
.end
