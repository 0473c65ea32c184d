* terdiv mc level shifter, cmos in, cml out

* ff3 reads mc_n beside vref, so mc_n is driven at latch impedance and pulled a whole swing
* below the latch low level, and its kickback is held down by a capacitor
.subckt terdiv_mc_shift vdd vss nb mc vref mc_p mc_n
xrp vdd mc_p vss sky130_fd_pr__res_high_po w=1.41 l=2.1 $ latch load, so mc_n high sits at vdd like a latch output
xrn vdd mc_n vss sky130_fd_pr__res_high_po w=1.41 l=2.1

xa mc_n mc tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=17.16 ps=21.45 $ switches the whole tail with a cmos gate
xb mc_p vref tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=17.16 ps=21.45 $ matches xa

xt tail nb vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18 $ 1:10 of the i_tail diode, two latch tails, so mc_n low is 1.5 swings below vref

xcn mc_n vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, kickback from ff3 under 20 mV, 60 ps time constant against a 1.1 ns mc window
.ends terdiv_mc_shift
