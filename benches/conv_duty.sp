terdiv converter driven by the drawn core, pclk duty cycle and delay at 2.7 GHz
* the configurations that list the core and the DAC as cells replace these netlists with their own
.include ../build/layout/terdiv_core_merged.spice
.include ../build/layout/terdiv_dac_merged.spice
.include ../spice/terdiv_cml2cmos.spice
.include ../spice/terdiv_tspc.spice
.include lib/core_drive.inc

* counters' clock stages, each toggling: ripple stage 1 and the four swallow flip-flops
xstage1 vdd 0 pclk q1 qb1 terdiv_tspc_toggle
xcount0 vdd 0 countb0 pclk countb0 terdiv_tspc_dff
xcount1 vdd 0 countb1 pclk countb1 terdiv_tspc_dff
xcount2 vdd 0 countb2 pclk countb2 terdiv_tspc_dff
xcount3 vdd 0 countb3 pclk countb3 terdiv_tspc_dff
cwire_pclk pclk 0 10f

.control
.include lib/core_control.ctl
.include lib/calibrate.ctl

* pclk against q after four pclk periods, over twelve, dividing by 4
set drive_p = "v(q_p)"
set drive_n = "v(q_n)"
set cycles = 12
set periods = 20
set ratio = 4
alterparam freq = 2.7e9
alterparam amp = 0.2
alterparam held = 1

* held and derated at the lowest passing code, the least swing of the prescaler
if $lo gt 15
  echo "no code divides 2.7 GHz held and derated"
  let duty_held_pct = 0
  let delay_held_ps = -1
  print duty_held_pct delay_held_ps
else
  alterparam code = $lo
  alterparam derated = 1
  reset
  save v(vdd) v(pclk) v(q_p) v(q_n)
  .include lib/transient.ctl
  let t_from = $t_start + 16*$t_in
  set t_start = "$&t_from"
  .include lib/duty_delay.ctl
  let duty_held_pct = duty_pct
  let delay_held_ps = delay_ps
  let delay_held_max_ps = delay_max_ps
  print duty_held_pct delay_held_ps delay_held_max_ps
  destroy all
end

* released at the calibrated code, mc still low
alterparam code = $code_cal
alterparam derated = 0
reset
save v(vdd) v(pclk) v(q_p) v(q_n)
.include lib/transient.ctl
let t_from = $t_start + 16*$t_in
set t_start = "$&t_from"
.include lib/duty_delay.ctl
let duty_released_pct = duty_pct
let delay_released_ps = delay_ps
let delay_released_max_ps = delay_max_ps
print duty_released_pct delay_released_ps delay_released_max_ps
.endc
.end
