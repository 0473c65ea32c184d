.include terdiv_tspc.spice
.include terdiv_msff.spice
.include terdiv_gates.spice

.subckt terdiv_counter vdd vss pclk sel0 sel1 sel2 sel3 hold4 mc div32 fout

* ripple chain, counting up
* stages 3 to 6 are static, since their clock phases outlast tspc storage at ff and 125 C
xstage1 vdd vss pclk q1 qb1 terdiv_tspc_toggle
xstage2 vdd vss qb1 q2 qb2 terdiv_tspc_toggle
xstage3 vdd vss qb2 q3 qb3 terdiv_static_toggle
xstage4 vdd vss qb3 q4 qb4 terdiv_static_toggle
xstage5 vdd vss qb4 q5 qb5 terdiv_static_toggle
xstage6 vdd vss qb5 q6 qb6 terdiv_static_toggle

* outputs
xdiv32 vdd vss qb3 div32 terdiv_inv
xfout vdd vss qb6 fout terdiv_inv

* 63 decode
* only stage 1 moves on the edges into and out of 63, so load needs no other timing.
xhigh234 vdd vss qb2 qb3 qb4 high234 terdiv_nor3
xhigh56 vdd vss qb5 qb6 high56 terdiv_nor2
xupper vdd vss high234 high56 upperb terdiv_nand2
xload vdd vss qb1 upperb load terdiv_nor2_wide
xloadb vdd vss load loadb terdiv_inv_wide

* swallow count, stored inverted
xcount0 vdd vss next0 pclk countb0 terdiv_tspc_dff
xcount1 vdd vss next1 pclk countb1 terdiv_tspc_dff
xcount2 vdd vss next2 pclk countb2 terdiv_tspc_dff
xcount3 vdd vss next3 pclk countb3 terdiv_tspc_dff
xcountinv0 vdd vss countb0 count0 terdiv_inv_wide
xcountinv1 vdd vss countb1 count1 terdiv_inv_wide
xcountinv2 vdd vss countb2 count2 terdiv_inv_wide
xcountinv3 vdd vss countb3 count3 terdiv_inv_wide

* decrement, holding at zero
xany23 vdd vss countb2 countb3 any23 terdiv_nand2
xany123 vdd vss countb1 countb2 countb3 any123 terdiv_nand3
xdec0 vdd vss countb0 any123 decb0 terdiv_nand2

* decb1 = not (count1 count0 + countb1 countb0 any23)
xd1n1 decb1 count1 d1n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xd1n2 d1n1 count0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xd1n3 decb1 countb1 d1n3 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ three in series
xd1n4 d1n3 countb0 d1n4 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ three in series
xd1n5 d1n4 any23 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ three in series
xd1p1 d1p count1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xd1p2 d1p count0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xd1p3 decb1 countb1 d1p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xd1p4 decb1 countb0 d1p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xd1p5 decb1 any23 d1p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series

* decb2 = not (count2 (count0 + count1) + countb2 countb1 countb0 count3)
xd2n1 decb2 count2 d2n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xd2n2 d2n1 count0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xd2n3 d2n1 count1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xd2n4 decb2 countb2 d2n4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four in series
xd2n5 d2n4 countb1 d2n5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four in series
xd2n6 d2n5 countb0 d2n6 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four in series
xd2n7 d2n6 count3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four in series
xd2p1 d2p count2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ series with the lower group
xd2p2 d2p3 count0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series, widened because they carry decb2 up on the step from 13 to 12, the decrement's slowest
xd2p3 d2p count1 d2p3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series, widened because they carry decb2 up on the step from 13 to 12, the decrement's slowest
xd2p4 decb2 countb2 d2p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, widened with xd2p2 and xd2p3
xd2p5 decb2 countb1 d2p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, widened with xd2p2 and xd2p3
xd2p6 decb2 countb0 d2p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, widened with xd2p2 and xd2p3
xd2p7 decb2 count3 d2p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, widened with xd2p2 and xd2p3

* decb3 = not (count3 (count0 + count1 + count2))
xd3n1 decb3 count3 d3n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xd3n2 d3n count0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xd3n3 d3n count1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xd3n4 d3n count2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xd3p1 decb3 count3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ parallel with the stack
xd3p2 d3p1 count0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series, widened because they carry decb3 up on the step from 9 to 8
xd3p3 d3p2 count1 d3p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series, widened because they carry decb3 up on the step from 9 to 8
xd3p4 decb3 count2 d3p2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series, widened because they carry decb3 up on the step from 9 to 8

* load select
xselb0 vdd vss sel0 selb0 terdiv_inv
xselb1 vdd vss sel1 selb1 terdiv_inv
xselb2 vdd vss sel2 selb2 terdiv_inv
xselb3 vdd vss sel3 selb3 terdiv_inv
xnext0 vdd vss load selb0 loadb decb0 next0 terdiv_aoi22
xnext1 vdd vss load selb1 loadb decb1 next1 terdiv_aoi22
xnext2 vdd vss load selb2 loadb decb2 next2 terdiv_aoi22
xnext3 vdd vss load selb3 loadb decb3 next3 terdiv_aoi22

* modulus control
xnonzero vdd vss countb0 countb1 countb2 countb3 nonzero terdiv_nand4
xholdb vdd vss hold4 holdb terdiv_inv
xmcb vdd vss nonzero holdb mcb terdiv_nand2_wide
xmcn mc mcb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ about 50 fF of shifter gates and wire in the core
xmcp mc mcb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2:1 for equal edges
.ends terdiv_counter
