* terdiv mc level shifter, cmos in, cml out

* ff3 reads mc_n beside vref, so mc_n is pulled well below the latch low level while mc is high and
* held at vdd by a pull-up while mc is low, which keeps ff3's kickback off the high level
.subckt terdiv_mc_shift vdd vss nb mc vref mc_p mc_n
xrp vdd mc_p vss sky130_fd_pr__res_high_po w=0.69 l=3.13 $ 2 kohm, mc_n low 0.1 V below vref at a quarter of the first cut's tail
xrn vdd mc_n vss sky130_fd_pr__res_high_po w=0.69 l=3.13

xa mc_n mc tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=17.16 ps=21.45 $ switches the whole tail with a cmos gate
xb mc_p vref tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=17.16 ps=21.45 $ matches xa

xpu mc_n mc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ about 300 ohm to vdd while mc is low, against the kickback at 2.7 GHz

xt tail nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 1:2.5 of the i_tail diode, half a latch tail
.ends terdiv_mc_shift
