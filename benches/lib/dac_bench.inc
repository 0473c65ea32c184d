* tail DAC alone with its loads
.param code=0 derated=0

vdd vdd 0 {vdd}
iref vdd iref 10u

* code bits and hold4 from logic levels behind 1 kohm, dc for the operating points and a step
* sequence for the transient: code 0, 1, 7, 8, 14 and 15 with hold4 high, hold4 falling at
* 15, then 8 and 7, 300 ns a step
vc0 code0_drive 0 dc {vdd*(code - 2*floor(code/2))} pwl(0 0 300n 0 300.1n {vdd} 900n {vdd} 900.1n 0 1500n 0 1500.1n {vdd} 2100n {vdd} 2100.1n 0 2400n 0 2400.1n {vdd})
vc1 code1_drive 0 dc {vdd*(floor(code/2) - 2*floor(code/4))} pwl(0 0 600n 0 600.1n {vdd} 900n {vdd} 900.1n 0 1200n 0 1200.1n {vdd} 2100n {vdd} 2100.1n 0 2400n 0 2400.1n {vdd})
vc2 code2_drive 0 dc {vdd*(floor(code/4) - 2*floor(code/8))} pwl(0 0 600n 0 600.1n {vdd} 900n {vdd} 900.1n 0 1200n 0 1200.1n {vdd} 2100n {vdd} 2100.1n 0 2400n 0 2400.1n {vdd})
vc3 code3_drive 0 dc {vdd*floor(code/8)} pwl(0 0 900n 0 900.1n {vdd} 2400n {vdd} 2400.1n 0)
vhold hold4_drive 0 dc {vdd*derated} pwl(0 {vdd} 1800n {vdd} 1800.1n 0)
rc0 code0_drive code0 1k
rc1 code1_drive code1 1k
rc2 code2_drive code2 1k
rc3 code3_drive code3 1k
rhold hold4_drive hold4 1k

xdac vdd 0 iref code0 code1 code2 code3 hold4 i_tail_out i_fixed_out i_conv_out terdiv_dac
vsense i_tail_out i_tail 0
vfixed i_fixed_out i_fixed 0
vconv i_conv_out i_conv 0

* loads: the core's pin diodes, and one of the two units of the converter's bias diode
xload_tail i_tail i_tail 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xload_fixed i_fixed i_fixed 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xload_conv i_conv i_conv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
