* terdiv mc level shifter, cmos in, cml out

* a quarter of a latch tail into four latch loads gives the latch swing
.subckt terdiv_mc_shift vdd vss nb mc vref mc_p mc_n
xrp1 vdd p1 vss sky130_fd_pr__res_high_po w=1.41 l=2.1 $ 4 x latch load
xrp2 p1 p2 vss sky130_fd_pr__res_high_po w=1.41 l=2.1
xrp3 p2 p3 vss sky130_fd_pr__res_high_po w=1.41 l=2.1
xrp4 p3 mc_p vss sky130_fd_pr__res_high_po w=1.41 l=2.1
xrn1 vdd n1 vss sky130_fd_pr__res_high_po w=1.41 l=2.1
xrn2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=2.1
xrn3 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=2.1
xrn4 n3 mc_n vss sky130_fd_pr__res_high_po w=1.41 l=2.1

xa mc_n mc tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb mc_p vref tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xt tail nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 1:1.25 of the i_tail diode

.ends terdiv_mc_shift
