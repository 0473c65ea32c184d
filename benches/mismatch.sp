terdiv core mismatch sample at 2.7 GHz
.include lib/core_bench.inc

.control
.include lib/core_control.ctl
* x11 is a finger of the converter's tail mirror in signoff's extraction of the layout; its number
* follows the layout, and one that names no such device voids the run
set sample_probe = "@m.xconv.x11.msky130_fd_pr__nfet_01v8[delvto]"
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
