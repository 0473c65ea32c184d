* core, converter and tail DAC; held = 1 holds mc low, derated = 1 raises the DAC's hold4
.include sources.inc
* mc_toggle = 1 drops mc at 6 ns and raises it again 4 ns later, for the shifter's delay
.param mc_toggle=0
vmc mc_drive 0 pulse({vdd*(1 - held)} {vdd*(1 - held)*(1 - mc_toggle)} 6n 50p 50p 4n 100n)
rmc mc_drive mc 1k
vderate derate_drive 0 {vdd*derated}
rderate derate_drive hold4 1k

xdac vdd 0 iref code0 code1 code2 code3 hold4 i_tail i_fixed i_conv terdiv_dac
xcore vdd 0 fin i_tail i_fixed mc q_p q_n terdiv_core
xconv vdd 0 q_p q_n i_conv pclk terdiv_cml2cmos
