* terdiv top level: core, converter, counter and tail DAC

* each block has its own supply pin, so that a bench can read the current of each
.subckt terdiv vdd_core vdd_conv vdd_dac vdd_count vss fin iref code0 code1 code2 code3 sel0 sel1 sel2 sel3 hold4 fout div32
xdac vdd_dac vss iref code0 code1 code2 code3 hold4 i_tail i_fixed i_conv terdiv_dac
xcore vdd_core vss fin i_tail i_fixed mc q_p q_n terdiv_core
xconv vdd_conv vss q_p q_n i_conv pclk terdiv_cml2cmos
xcount vdd_count vss pclk sel0 sel1 sel2 sel3 hold4 mc div32 fout terdiv_counter

* wire estimate, DAC to core; the cells carry their own pin wires
ci_tail i_tail vss 20f
.ends terdiv
