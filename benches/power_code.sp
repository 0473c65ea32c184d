terdiv supply power against tail code at 2.45 GHz
.param select=0
.include lib/top_bench.inc
.include lib/select_drive.inc

.control
.include lib/top_control.ctl
save v(vdd) v(xdut.pclk) v(fout) v(sel0) v(sel1) v(sel2) v(sel3) vdd#branch

* released at the swept code, mean supply current over one whole output period
alterparam freq = 2.45e9
alterparam amp = 0.2
alterparam held = 0
reset
let t_in_v = 1/2.45e9
let t_stop_v = 2.1*256*t_in_v
let t_max_v = t_in_v/20
tran $&t_max_v $&t_stop_v 0 $&t_max_v
let threshold = 0.5*v(vdd)[0]
let frame_start = -1
let frame_end = -1
meas tran frame_start when v(fout)=$&threshold rise=1
meas tran frame_end when v(fout)=$&threshold rise=2
if frame_end gt 0
  meas tran supply_current avg vdd#branch from=$&frame_start to=$&frame_end
  let power_mw = -1000*supply_current*v(vdd)[0]
  let frame_periods = (frame_end - frame_start)/t_in_v
  print power_mw frame_periods
else
  echo "no whole output period at this code"
end
.endc
.end
