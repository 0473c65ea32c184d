terdiv core highest divide frequency at 200 mV
.include lib/core_bench.inc

.control
.include lib/core_control.ctl
.include lib/calibrate.ctl
alterparam code = $code_cal
alterparam amp = 0.2

* highest frequency by 4, then by 5 from there down
set knob = freq
set fail_end = 5.6e9
set fail_stretch = 1.25
set steps = 6
set ratio = 4
set held = 1
set pass_end = 2.4e9
.include lib/search.ctl
set found_by4 = $found
set fmax_by4 = $boundary
set ratio = 5
set held = 0
.include lib/search.ctl
if $found_by4 and $found
  let fmax_ghz = $fmax_by4/1e9
  if $boundary lt $fmax_by4
    let fmax_ghz = $boundary/1e9
  end
  print fmax_ghz
else
  echo "the core does not divide 2.4 GHz by 4 and by 5 at 200 mV"
end
.endc
.end
