* shifter delay at 2.7 GHz and 200 mV at code_cal, released: mc edge at vdd/2 to mc_n within
* a tenth of its step from the level it settles to, for mc falling (mc_n rising) and rising
set freq = 2.7e9
alterparam freq = 2.7e9
alterparam amp = 0.2
alterparam code = $code_cal
alterparam held = 0
alterparam mc_toggle = 1
save v(vdd) v(mc) v(xcore.mc_n)
reset
tran 10p 15n 0 10p
let threshold = 0.5*v(vdd)[0]

let t_mc_fall = -1
meas tran t_mc_fall when v(mc)=$&threshold fall=1
let t_mc_rise = -1
meas tran t_mc_rise when v(mc)=$&threshold rise=1 td=$&t_mc_fall
let from_v = t_mc_fall - 1n
meas tran mc_n_low avg v(xcore.mc_n) from=$&from_v to=$&t_mc_fall
let from_v = t_mc_rise - 1n
meas tran mc_n_high avg v(xcore.mc_n) from=$&from_v to=$&t_mc_rise
let to_v = t_mc_rise + 4n
let from_v = t_mc_rise + 3n
meas tran mc_n_low_after avg v(xcore.mc_n) from=$&from_v to=$&to_v

let level_v = mc_n_high - 0.1*(mc_n_high - mc_n_low)
let t_settled = -1
meas tran t_settled when v(xcore.mc_n)=$&level_v rise=1 td=$&t_mc_fall
let shift_rise_ps = 1e12*(t_settled - t_mc_fall)
let level_v = mc_n_low_after + 0.1*(mc_n_high - mc_n_low_after)
let t_settled = -1
meas tran t_settled when v(xcore.mc_n)=$&level_v fall=1 td=$&t_mc_rise
let shift_fall_ps = 1e12*(t_settled - t_mc_rise)
let shift_delay_ps = shift_rise_ps
if shift_fall_ps gt shift_rise_ps
  let shift_delay_ps = shift_fall_ps
end
print shift_rise_ps shift_fall_ps shift_delay_ps
destroy all
alterparam mc_toggle = 0
