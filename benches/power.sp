terdiv supply power at 2.45 GHz
.param select=0
.include lib/top_bench.inc
.include lib/select_drive.inc

* copy of the shifter's load resistor with 0.3 V across it, off the supply; the shifter draws its whole current
* through its two loads, so their drop over this copy's resistance splits it from the core's
.param shift_load_l=3.13
xrcopy rcopy 0 0 sky130_fd_pr__res_high_po w=0.69 l={shift_load_l}
vrcopy rcopy 0 0.3

.control
.include lib/top_control.ctl
save v(vdd) v(xdut.pclk) v(fout) v(sel0) v(sel1) v(sel2) v(sel3) vdd#branch
.include lib/calibrate.ctl

* mean supply current over one whole output period
alterparam code = $code_cal
alterparam freq = 2.45e9
alterparam amp = 0.2
alterparam held = 0
save v(vdd) v(xdut.pclk) v(fout) v(sel0) v(sel1) v(sel2) v(sel3) vdd#branch v(xdut.xcore.mc_p) v(xdut.xcore.mc_n) vsense_core#branch vsense_conv#branch vsense_dac#branch vsense_count#branch vrcopy#branch
reset
let t_in_v = 1/2.45e9
let t_stop_v = 2.1*256*t_in_v
let t_max_v = t_in_v/20
tran $&t_max_v $&t_stop_v 0 $&t_max_v
let threshold = 0.5*v(vdd)[0]
meas tran frame_start when v(fout)=$&threshold rise=1
meas tran frame_end when v(fout)=$&threshold rise=2
meas tran supply_current avg vdd#branch from=$&frame_start to=$&frame_end
let power_mw = -1000*supply_current*v(vdd)[0]
print power_mw

* split by block
let supply_v = v(vdd)[0]
meas tran core_current avg vsense_core#branch from=$&frame_start to=$&frame_end
meas tran conv_current avg vsense_conv#branch from=$&frame_start to=$&frame_end
meas tran dac_current avg vsense_dac#branch from=$&frame_start to=$&frame_end
meas tran count_current avg vsense_count#branch from=$&frame_start to=$&frame_end
let shift_drop = 2*v(vdd) - v(xdut.xcore.mc_p) - v(xdut.xcore.mc_n)
meas tran shift_drop_mean avg shift_drop from=$&frame_start to=$&frame_end
let shift_current = -shift_drop_mean*vrcopy#branch[0]/0.3
let shift_mw = 1000*shift_current*supply_v
let core_mw = 1000*core_current*supply_v - shift_mw
let conv_mw = 1000*conv_current*supply_v
let dac_mw = 1000*dac_current*supply_v
let count_mw = 1000*count_current*supply_v
let other_mw = power_mw - core_mw - shift_mw - conv_mw - dac_mw - count_mw
print core_mw shift_mw conv_mw dac_mw count_mw other_mw
.endc
.end
