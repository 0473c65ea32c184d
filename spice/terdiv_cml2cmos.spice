.subckt terdiv_cml2cmos vdd vss q_p q_n i_conv pclk

* tail mirror
xbias i_conv i_conv vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 uA unit, long for matching
xtail tail i_conv vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 1:10 of xbias, 0.4 mA

* input pair
xinp up q_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ steers 0.4 mA at 0.25 V swing with about 5 fF a side
xinn down q_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches xinp

* pmos mirrors
* regular pfets need 1.1 to 1.3 V of vsg at ss_cold, which would push the pair into triode at the high input common mode.
xloadp up up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ lvt at 12/0.35 keeps vsg near 0.9 V at ss_cold
xloadn down down vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ matches xloadp
xsrc cmp up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 1:1 of xloadp
xturn turn down vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 1:1 of xloadn

* nmos output mirror
xturnd turn turn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 0.2 mA with little gate load
xsink cmp turn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 1:1 of xturnd

* clock buffer
xbuf1n mid cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the comparator
xbuf1p mid cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced threshold
xbuf2n pclk mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ drives about 40 fF of counter clock
xbuf2p pclk mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ balanced threshold

cwire_tail tail vss 2f $ wire estimate
cwire_cmp cmp vss 1f $ wire estimate

.ends terdiv_cml2cmos
