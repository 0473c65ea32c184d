terdiv core mismatch sample at 2.7 GHz
.include lib/core_bench.inc

.control
.include lib/core_control.ctl
* a device of the converter, which stays a schematic, since extraction renames the core's devices
set sample_probe = "@m.xconv.xtail.msky130_fd_pr__nfet_01v8[delvto]"
set sample_moved = 0
.include lib/calibrate.ctl

* the sample's own code, by 4 then by 5
set check_code = $code_cal
.include lib/check_code.ctl

* a sample whose draw moved between transients is not one die
if $sample_moved
  echo "the mismatch draw changed between transients of one sample"
else
  let by4 = $check_by4
  let by5 = $check_by5
  print by4 by5
end
.endc
.end
