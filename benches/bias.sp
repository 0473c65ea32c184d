terdiv tail DAC, temperature ratio, code step and calibration derate of i_tail
.include lib/sources.inc
vmc mc_drive 0 {vdd*(1 - held)}
rmc mc_drive mc 1k
vderate derate_drive 0 {vdd*derated}
rderate derate_drive hold4 1k

* i_tail reaches the core through a sense source
xdac vdd 0 iref code0 code1 code2 code3 hold4 i_tail_out i_fixed i_conv terdiv_dac
vsense i_tail_out i_tail 0
xcore vdd 0 fin i_tail i_fixed mc q_p q_n terdiv_core
xconv vdd 0 q_p q_n i_conv pclk terdiv_cml2cmos
cpclk pclk 0 25f

.control
save vsense#branch
alterparam amp = 0

* unit current, 125 C over -40 C, at code 8
alterparam code = 8
reset
option temp = -40
op
let current = vsense#branch
set i_cold = "$&current"
destroy all
reset
option temp = 125
op
let ratio_hot_cold = vsense#branch/$i_cold
print ratio_hot_cold
destroy all

* one code step at the highest code the calibration is to select, 13, at the corner temperature
alterparam code = 12
reset
op
let current = vsense#branch
set i_below = "$&current"
destroy all
alterparam code = 13
reset
op
let step_pct = 100*(1 - $i_below/vsense#branch)
print step_pct
destroy all

* share of i_tail switched off with hold4 high, at code 8
alterparam code = 8
reset
op
let current = vsense#branch
set i_released = "$&current"
destroy all
alterparam derated = 1
reset
op
let derate_pct = 100*(1 - vsense#branch/$i_released)
print derate_pct
destroy all
.endc
.end
