* terdiv CML divide-by-4/5 prescaler

.include terdiv_latch.spice

.subckt terdiv_prescaler vdd vss nb clk_p clk_n mc_n vref q_p q_n

* ff1, d1 = nor(q2, q3)
xm1 vdd vss nb q_p q3_p vref clk_p clk_n m1_p m1_n terdiv_latch_nor
xs1 vdd vss nb m1_p m1_n clk_n clk_p q1_p q1_n terdiv_latch

* ff2, d2 = q1
xm2 vdd vss nb q1_p q1_n clk_p clk_n m2_p m2_n terdiv_latch
xs2 vdd vss nb m2_p m2_n clk_n clk_p q_p q_n terdiv_latch

* ff3, d3 = and(q2, mc) = nor(q2_n, mc_n)
xm3 vdd vss nb q_n mc_n vref clk_p clk_n m3_p m3_n terdiv_latch_nor
xs3 vdd vss nb m3_p m3_n clk_n clk_p q3_p q3_n terdiv_latch

* half-tail swing reference, shared by both merged latches and the mc shifter
xrr vdd vref vss sky130_fd_pr__res_high_po w=1.41 l=2.1 $ equal to the latch load
xtr vref nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 1:2.5, half a latch tail
xcr vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vref against kickback from the reference gates

.ends terdiv_prescaler
