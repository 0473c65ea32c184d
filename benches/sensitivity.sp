terdiv core sensitivity at 2.45 GHz
.include lib/core_bench.inc

.control
.include lib/core_control.ctl
.include lib/calibrate.ctl
.include lib/input_stage.ctl
alterparam code = $code_cal

* least amplitude by 4, then by 5
set knob = amp
set freq = 2.45e9
alterparam freq = 2.45e9
set pass_end = 0.25
set fail_end = 0.01
set fail_stretch = 0.5
set steps = 6
set ratio = 4
set held = 1
.include lib/search.ctl
set found_by4 = $found
set by4 = $boundary
set by4_fail = $fail_at
set ratio = 5
set held = 0
.include lib/search.ctl
set found_by5 = $found
set by5 = $boundary
set by5_fail = $fail_at

if $found_by4
  let by4_mv = 1000*$by4
  let by4_fail_mv = 1000*$by4_fail
  print by4_mv by4_fail_mv
else
  echo "no division by 4 at $pass_end V peak"
end
if $found_by5
  let by5_mv = 1000*$by5
  let by5_fail_mv = 1000*$by5_fail
  print by5_mv by5_fail_mv
else
  echo "no division by 5 at $pass_end V peak"
end
if $found_by4 and $found_by5
  .include lib/worst.ctl
end
.endc
.end
