terdiv core calibrated at one end of the temperature and supply range, dividing at the other
.include lib/core_bench.inc

.control
.include lib/core_control.ctl

* cold and high supply to hot and low supply
set run_temp = -40
alterparam vdd = 1.98
.include lib/calibrate.ctl
set run_temp = 125
alterparam vdd = 1.62
set check_code = $code_cal
.include lib/check_code.ctl
let drift_cold_to_hot = $check_by4*$check_by5
print drift_cold_to_hot

* hot and low supply to cold and high supply
set run_temp = 125
alterparam vdd = 1.62
.include lib/calibrate.ctl
set run_temp = -40
alterparam vdd = 1.98
set check_code = $code_cal
.include lib/check_code.ctl
let drift_hot_to_cold = $check_by4*$check_by5
print drift_hot_to_cold
.endc
.end
