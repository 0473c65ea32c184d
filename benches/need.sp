terdiv core need, least tail current that divides 2.7 GHz by 4 at each end of the temperature and supply range
* i_tail comes from a bench current here instead of the DAC, so the need is found finer than one code
.include lib/sources.inc
.param itail=60u
vmc mc_drive 0 0
rmc mc_drive mc 1k

xdac vdd 0 iref code0 code1 code2 code3 0 i_unused i_fixed i_conv terdiv_dac
vunused i_unused 0 0.8
itail vdd i_tail {itail}
xcore vdd 0 fin i_tail i_fixed mc q_p q_n terdiv_core
xconv vdd 0 q_p q_n i_conv pclk terdiv_cml2cmos
cpclk pclk 0 25f

.control
.include lib/core_control.ctl
set freq = 2.7e9
set ratio = 4
alterparam freq = 2.7e9
alterparam amp = 0.2

* each end of the temperature and supply range
set end = cold_low
set run_temp = -40
alterparam vdd = 1.62
.include lib/need_search.ctl
set end = cold_high
set run_temp = -40
alterparam vdd = 1.98
.include lib/need_search.ctl
set end = hot_low
set run_temp = 125
alterparam vdd = 1.62
.include lib/need_search.ctl
set end = hot_high
set run_temp = 125
alterparam vdd = 1.98
.include lib/need_search.ctl
.endc
.end
