terdiv whole divider at 2.7 GHz
.param select=0
.include lib/top_bench.inc
.include lib/select_drive.inc

.control
.include lib/top_control.ctl
save v(vdd) v(xdut.pclk) v(fout) v(sel0) v(sel1) v(sel2) v(sel3) v(xdut.mc) v(xdut.xcore.mc_n)
.include lib/calibrate.ctl

* counter in control of mc at the calibrated code; the frame after power-up is passed over
alterparam code = $code_cal
alterparam freq = 2.7e9
alterparam amp = 0.2
alterparam held = 0
reset
set skip = 1
set frames = 2
set figure = periods
set less = 0
.include lib/frames.ctl
.include lib/mc_loop.ctl
.endc
.end
