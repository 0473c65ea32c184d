terdiv core calibrated at each end of the temperature and supply range, dividing at the other three
.include lib/core_bench.inc

.control
.include lib/core_control.ctl

* calibration at each end
set run_temp = -40
alterparam vdd = 1.62
.include lib/calibrate.ctl
let code_cold_low = $code_cal
print code_cold_low

set run_temp = -40
alterparam vdd = 1.98
.include lib/calibrate.ctl
let code_cold_high = $code_cal
print code_cold_high

set run_temp = 125
alterparam vdd = 1.62
.include lib/calibrate.ctl
let code_hot_low = $code_cal
print code_hot_low

set run_temp = 125
alterparam vdd = 1.98
.include lib/calibrate.ctl
let code_hot_high = $code_cal
print code_hot_high

* each end divides, released, at the codes of the other three, and a code that two ends
* share is checked once there

* cold at the low supply
set run_temp = -40
alterparam vdd = 1.62
set check_code = "$&code_cold_high"
.include lib/check_code.ctl
let drift_cold_high_to_cold_low = $check_by4*$check_by5
print drift_cold_high_to_cold_low
if code_hot_low eq code_cold_high
  let drift_hot_low_to_cold_low = drift_cold_high_to_cold_low
else
  set check_code = "$&code_hot_low"
  .include lib/check_code.ctl
  let drift_hot_low_to_cold_low = $check_by4*$check_by5
end
print drift_hot_low_to_cold_low
if code_hot_high eq code_cold_high
  let drift_hot_high_to_cold_low = drift_cold_high_to_cold_low
else
  if code_hot_high eq code_hot_low
    let drift_hot_high_to_cold_low = drift_hot_low_to_cold_low
  else
    set check_code = "$&code_hot_high"
    .include lib/check_code.ctl
    let drift_hot_high_to_cold_low = $check_by4*$check_by5
  end
end
print drift_hot_high_to_cold_low

* cold at the high supply
set run_temp = -40
alterparam vdd = 1.98
set check_code = "$&code_cold_low"
.include lib/check_code.ctl
let drift_cold_low_to_cold_high = $check_by4*$check_by5
print drift_cold_low_to_cold_high
if code_hot_low eq code_cold_low
  let drift_hot_to_cold = drift_cold_low_to_cold_high
else
  set check_code = "$&code_hot_low"
  .include lib/check_code.ctl
  let drift_hot_to_cold = $check_by4*$check_by5
end
print drift_hot_to_cold
if code_hot_high eq code_cold_low
  let drift_hot_high_to_cold_high = drift_cold_low_to_cold_high
else
  if code_hot_high eq code_hot_low
    let drift_hot_high_to_cold_high = drift_hot_to_cold
  else
    set check_code = "$&code_hot_high"
    .include lib/check_code.ctl
    let drift_hot_high_to_cold_high = $check_by4*$check_by5
  end
end
print drift_hot_high_to_cold_high

* hot at the low supply
set run_temp = 125
alterparam vdd = 1.62
set check_code = "$&code_cold_low"
.include lib/check_code.ctl
let drift_cold_low_to_hot_low = $check_by4*$check_by5
print drift_cold_low_to_hot_low
if code_cold_high eq code_cold_low
  let drift_cold_to_hot = drift_cold_low_to_hot_low
else
  set check_code = "$&code_cold_high"
  .include lib/check_code.ctl
  let drift_cold_to_hot = $check_by4*$check_by5
end
print drift_cold_to_hot
if code_hot_high eq code_cold_low
  let drift_hot_high_to_hot_low = drift_cold_low_to_hot_low
else
  if code_hot_high eq code_cold_high
    let drift_hot_high_to_hot_low = drift_cold_to_hot
  else
    set check_code = "$&code_hot_high"
    .include lib/check_code.ctl
    let drift_hot_high_to_hot_low = $check_by4*$check_by5
  end
end
print drift_hot_high_to_hot_low

* hot at the high supply
set run_temp = 125
alterparam vdd = 1.98
set check_code = "$&code_cold_low"
.include lib/check_code.ctl
let drift_cold_low_to_hot_high = $check_by4*$check_by5
print drift_cold_low_to_hot_high
if code_cold_high eq code_cold_low
  let drift_cold_high_to_hot_high = drift_cold_low_to_hot_high
else
  set check_code = "$&code_cold_high"
  .include lib/check_code.ctl
  let drift_cold_high_to_hot_high = $check_by4*$check_by5
end
print drift_cold_high_to_hot_high
if code_hot_low eq code_cold_low
  let drift_hot_low_to_hot_high = drift_cold_low_to_hot_high
else
  if code_hot_low eq code_cold_high
    let drift_hot_low_to_hot_high = drift_cold_high_to_hot_high
  else
    set check_code = "$&code_hot_low"
    .include lib/check_code.ctl
    let drift_hot_low_to_hot_high = $check_by4*$check_by5
  end
end
print drift_hot_low_to_hot_high
.endc
.end
