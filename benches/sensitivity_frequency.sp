terdiv core least amplitude against input frequency at the calibrated code
.param fin_ghz=2.45
.csparam fin_ghz={fin_ghz}
.include lib/core_bench.inc

.control
.include lib/core_control.ctl
let sweep_hz = fin_ghz*1e9
set sweep_freq = "$&sweep_hz"
.include lib/calibrate.ctl
alterparam code = $code_cal

* least amplitude by 4, then by 5, from 300 mV down
set knob = amp
set freq = $sweep_freq
alterparam freq = $sweep_freq
set pass_end = 0.3
set fail_end = 0.01
set fail_stretch = 0.5
set steps = 5
set ratio = 4
set held = 1
.include lib/search.ctl
set found_by4 = $found
set by4 = $boundary
set by4_fail = $fail_at
set found_by5 = 0
if $found_by4
  set ratio = 5
  set held = 0
  .include lib/search.ctl
  set found_by5 = $found
  set by5 = $boundary
  set by5_fail = $fail_at
end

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
  .include lib/worst.ctl
else
  if $found_by4
    echo "no division by 5 at $pass_end V peak"
  end
end
.endc
.end
