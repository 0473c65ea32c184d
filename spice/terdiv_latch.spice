* terdiv CML latches

* plain data latch, transparent while ck_p is high
.subckt terdiv_latch vdd vss nb d_p d_n ck_p ck_n q_p q_n
xrp vdd q_p vss sky130_fd_pr__res_high_po w=1.41 l=2.1 $ 760 ohm, 0.38 V swing at 0.5 mA
xrn vdd q_n vss sky130_fd_pr__res_high_po w=1.41 l=2.1

xdp q_n d_p sd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9 $ half the first cut's width, whose own load capped the extracted latch below 2.7 GHz at ss_hot
xdn q_p d_n sd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9

xhp q_n q_p sh vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ holds against race-through with a weak clock at low resistance and 125 C
xhn q_p q_n sh vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06

xcp sd ck_p tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74 $ low vgs keeps tail vds at 1.62 V
xcn sh ck_n tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74

xt tail nb vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 $ 1:5 of the i_tail diode

.ends terdiv_latch

* latch with a merged nor on its data side, q_p = nor(a, b) while ck_p is high
* a and b are single-ended cml levels compared against vref, the middle of the swing
.subckt terdiv_latch_nor vdd vss nb a b vref ck_p ck_n q_p q_n
xrp vdd q_p vss sky130_fd_pr__res_high_po w=1.41 l=2.1 $ equal to the replica load
xrn vdd q_n vss sky130_fd_pr__res_high_po w=1.41 l=2.1

xda q_p a sd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9 $ parallel or inputs
xdb q_p b sd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
xdr q_n vref sd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9 $ reference at half swing

xhp q_n q_p sh vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xhn q_p q_n sh vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06

xcp sd ck_p tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
xcn sh ck_n tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74

xt tail nb vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 $ 1:5 of the i_tail diode

.ends terdiv_latch_nor
