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
set steps = 6
set ratio = 4
set held = 1
.include lib/search.ctl
set found_by4 = $found
set by4 = $boundary
set ratio = 5
set held = 0
.include lib/search.ctl
set found_by5 = $found
set by5 = $boundary

if $found_by4
  let by4_mv = 1000*$by4
  print by4_mv
else
  echo "no division by 4 at $pass_end V peak"
end
if $found_by5
  let by5_mv = 1000*$by5
  print by5_mv
else
  echo "no division by 5 at $pass_end V peak"
end
if $found_by4 and $found_by5
  .include lib/worst.ctl
end
.endc
.end
