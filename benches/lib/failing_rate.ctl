* prescaler output rate at the present code, held and derated with 2.7 GHz at 200 mV applied,
* as the calibration logic meets a failing code
* needs: probe; sets rate_found, rate_hz and rate_edges as window_rate.ctl does
* the window count is the number of div32 periods in 32 reference cycles, and div32 is pclk / 8,
* so the count equals the number of pclk periods in 4 reference cycles (200 ns); the span is those
* 200 ns, after one reference cycle (50 ns) of settling, as the logic opens a window one cycle
* after a code step, and a pclk that stands still over the whole span counts 0
alterparam freq = 2.7e9
alterparam amp = 0.2
alterparam held = 1
alterparam derated = 1
reset
if $?run_temp
  option temp = $run_temp
end
let t_in_v = 1/2.7e9
let t_from_v = 50e-9
let t_to_v = t_from_v + 200e-9
set t_from = "$&t_from_v"
set t_to = "$&t_to_v"
let t_max_v = t_in_v/30
tran $&t_max_v $&t_to_v 0 $&t_max_v
.include window_rate.ctl
destroy all
alterparam derated = 0
