* terdiv core, input stage and 4/5 prescaler

.include terdiv_input.spice
.include terdiv_mc_shift.spice
.include terdiv_prescaler.spice

.subckt terdiv_core vdd vss fin i_tail i_fixed mc q_p q_n

* pin current diodes
xdt i_tail i_tail vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1:5 to each latch tail, so the code range spans the corners
xdf i_fixed i_fixed vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ long, the input tail runs at low vds

x1 vdd vss fin i_fixed clk_p clk_n terdiv_input
x2 vdd vss i_tail mc vref mc_p mc_n terdiv_mc_shift
x3 vdd vss i_tail clk_p clk_n mc_n vref q_p q_n terdiv_prescaler

.ends terdiv_core
