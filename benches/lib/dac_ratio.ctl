* i_tail at code 8, hold4 low, at 125 C over -40 C, on one mismatch draw
* x9 is a finger of xflat in signoff's extraction of the layout; its number follows the layout,
* and one that names no such device voids the run
set sample_probe = "@m.xdac.x9.msky130_fd_pr__nfet_01v8_lvt[delvto]"
set sample_moved = 0
alterparam code = 8
alterparam derated = 0
reset
option temp = -40
op
.include sample_device.ctl
let current = vsense#branch
set i_cold = "$&current"
destroy all
reset
option temp = 125
op
.include sample_device.ctl
if $sample_moved
  echo "the mismatch draw changed between the two temperatures"
else
  let ratio_hot_cold = vsense#branch/$i_cold
  print ratio_hot_cold
end
destroy all
