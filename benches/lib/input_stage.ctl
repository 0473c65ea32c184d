* input stage at 50 mV and 2.45 GHz at code_cal: loaded gain, coupling, clock common mode and tail vds
set freq = 2.45e9
set ratio = 4
alterparam freq = 2.45e9
alterparam amp = 0.05
alterparam code = $code_cal
alterparam held = 1
reset
save v(vdd) v(pclk) v(src) v(xcore.x1.gin) v(xcore.x1.gref) v(xcore.clk_p) v(xcore.clk_n) v(xcore.vref) v(xcore.x3.xm1.tail)
.include transient.ctl
let window_from = t_stop_v - 8*t_in_v
meas tran gate_pp pp v(xcore.x1.gin) from=$&window_from to=$&t_stop_v
let gate = v(xcore.x1.gin) - v(xcore.x1.gref)
meas tran gate_difference_pp pp gate from=$&window_from to=$&t_stop_v
meas tran source_pp pp v(src) from=$&window_from to=$&t_stop_v
let clock = v(xcore.clk_p) - v(xcore.clk_n)
meas tran clock_pp pp clock from=$&window_from to=$&t_stop_v
let clock_mean = (v(xcore.clk_p) + v(xcore.clk_n))/2
meas tran clock_cm avg clock_mean from=$&window_from to=$&t_stop_v
meas tran vref_avg avg v(xcore.vref) from=$&window_from to=$&t_stop_v
meas tran tail_vds min v(xcore.x3.xm1.tail) from=$&window_from to=$&t_stop_v
let clock_gain = clock_pp/gate_difference_pp
let coupling = gate_pp/source_pp
let clock_cm_drop = v(vdd)[0] - clock_cm
let data_cm_margin = vref_avg - clock_cm
print clock_gain coupling clock_cm clock_cm_drop data_cm_margin tail_vds
destroy all
