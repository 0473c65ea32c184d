* mc input of ff3 against vref at 2.7 GHz and 200 mV
* margin_high_mv: vref less the highest mc_n while mc is high, released at code_cal and dividing by 5
* margin_low_mv: the lowest mc_n less vref while mc is low, held and derated at the lowest passing
* code, where the latch swing and so vref's distance from vdd are least
set freq = 2.7e9
alterparam freq = 2.7e9
alterparam amp = 0.2
alterparam code = $code_cal
save v(vdd) v(pclk) v(xcore.mc_n) v(xcore.vref)

set ratio = 5
alterparam held = 0
reset
.include transient.ctl
let mc_below = v(xcore.vref) - v(xcore.mc_n)
meas tran mc_high_margin min mc_below from=$t_start to=$&t_stop_v
set margin_high = "$&mc_high_margin"
destroy all

set ratio = 4
let code_low_v = $code_cal - 1
if code_low_v lt 0
  let code_low_v = 0
end
alterparam code = $&code_low_v
alterparam held = 1
alterparam derated = 1
reset
.include transient.ctl
let mc_above = v(xcore.mc_n) - v(xcore.vref)
meas tran mc_low_margin min mc_above from=$t_start to=$&t_stop_v
set margin_low = "$&mc_low_margin"
destroy all
alterparam derated = 0
alterparam code = $code_cal

.include margin_worst.ctl
save v(vdd) v(pclk)
