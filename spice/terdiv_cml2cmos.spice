.subckt terdiv_cml2cmos vdd vss q_p q_n i_conv pclk

* tail mirror
xbias i_conv i_conv vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 40 uA in two units, long for matching
xtail tail i_conv vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 5:1 of xbias, 0.2 mA

* input pair
xinp up q_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ kept at 4 um for gain at the 0.13 V held swing of ff_cold
xinn down q_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches xinp

* pmos mirrors
* regular pfets need 1.1 to 1.3 V of vsg at ss_cold, which would push the pair into triode at the high input common mode.
xloadp up up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt at 12 uA/um keeps vsg near 0.9 V at ss_cold
xloadn down down vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xloadp
xsrc cmp up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1:2 of xloadp, so cmp slews at twice the steered current
xturn turn down vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1:2 of xloadn, matches xsrc

* nmos output mirror
* the pull-down passes one mirror more than the pull-up. lvt devices cut its lag at ss_cold, held, from 63 to
* 36 ps at cmp on the schematic.
xturnd turn turn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 0.4 mA at full steering
xsink cmp turn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 1:1 of xturnd

* clock buffer
* cmp swings from about 0.1 to 1.5 V at ss_cold. The first inverter's lvt pfet lifts its trip point toward
* the middle, 0.84 V at ss_cold and 0.96 V at ff_cold, where a regular 4:1 pair tripped at 0.75 V at ss_cold.
xbuf1n mid cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the trip point with xbuf1p
xbuf1p mid cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 3.2 um centres the extracted duty cycles, 43 to 57 % over corners and crossings
xbuf2n pclk mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ five tspc clock inputs and their wire
xbuf2p pclk mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ balanced threshold

.ends terdiv_cml2cmos
