.subckt terdiv_cml2cmos vdd vss q_p q_n i_conv pclk

* tail mirror
xbias i_conv i_conv vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 40 uA in two units, long for matching
xtail tail i_conv vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 5:1 of xbias, 0.2 mA, so tail and mirrors stand at 0.4 mA

* input pair
xinp up q_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ kept at 4 um for gain at the 0.13 V held swing of ff_cold
xinn down q_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches xinp

* pmos mirrors
* regular pfets need 1.1 to 1.3 V of vsg at ss_cold, which would push the pair into triode at the high input common mode.
xloadp up up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt at 12 uA/um keeps vsg near 0.9 V at ss_cold
xloadn down down vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xloadp
xsrc cmp up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1:1 of xloadp
xturn turn down vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1:1 of xloadn

* nmos output mirror
xturnd turn turn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 mA, small so that turn is fast
xsink cmp turn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 of xturnd

* clock buffer
* cmp spans about 0.1 to 1.5 V at ss_cold, where a 2:1 inverter trips near 0.4 V and stretches pclk high by
* the falling slew of cmp, so the first inverter is 4:1 to move its trip point up.
xbuf1n mid cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on cmp
xbuf1p mid cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4:1 raises the trip point
xbuf2n pclk mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ five tspc clock inputs and their wire
xbuf2p pclk mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ balanced threshold

.ends terdiv_cml2cmos
