* terdiv input stage, single-ended fin to differential clock

.subckt terdiv_input vdd vss fin nbf clk_p clk_n

* coupling and bypass
xcc fin gin sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 $ 800 fF, 0.9 of fin at the gate; fin on the top plate, so the bottom plate load sits on gin
xcb gref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, ac ground for the reference gate

* gate bias
xrb1 vb gin vss sky130_fd_pr__res_high_po w=0.69 l=25 $ 12 kohm, input resistance near 8 kohm
xrb2 vb gref vss sky130_fd_pr__res_high_po w=0.69 l=25

* pair and loads
xin clk_n gin src vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.15 nf=8 ad=3.77 as=4.7125 pd=29.12 ps=36.4 $ gain against input capacitance, which the drawn gin node raised by 16 fF
xir clk_p gref src vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.15 nf=8 ad=3.77 as=4.7125 pd=29.12 ps=36.4
xrd1 cm clk_n vss sky130_fd_pr__res_high_po w=1.41 l=1.8 $ 690 ohm
xrd2 cm clk_p vss sky130_fd_pr__res_high_po w=1.41 l=1.8
xrcm vdd cm vss sky130_fd_pr__res_high_po w=5.73 l=1 $ 130 ohm, with the loads 0.55 V below vdd

* tail
xt src nbf vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18 $ 1:10 of the i_fixed diode

* bias replica, a twentieth of a pair device over a resistor that sets the tail vds
xtb pb nbf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:4, 30 uA
xpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo vb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep vb vb rep vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ pair current density
xrr rep vss vss sky130_fd_pr__res_high_po w=0.69 l=22.2 $ 11 kohm, 0.33 V across the tail
.ends terdiv_input
