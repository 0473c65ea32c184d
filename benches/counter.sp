terdiv counter alone, clocked at 800 MHz through the converter's output inverters
.include ../spice/terdiv_counter.spice
.include ../spice/terdiv_mc_shift.spice
.include lib/select_drive.inc

.param freq=800e6 edge=100p select=0

vdd vdd 0 {vdd}

* clock source, 100 ps edges behind 50 ohm
vclock clock_source 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/freq - edge} {1/freq})
rclock clock_source cmp 50

* output inverters of terdiv_cml2cmos, device for device
xbuf1n mid cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf1p mid cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xbuf2n pclk mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xbuf2p pclk mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

vhold hold4 0 0
xdut vdd 0 pclk sel0 sel1 sel2 sel3 hold4 mc div32 fout terdiv_counter

* mc into the core's shifter, biased as in the core: the i_tail pin diode and the swing
* reference of the prescaler, at code 8 of a 3.3 uA unit
itail vdd i_tail 66u
xdt i_tail i_tail 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrr vdd vref 0 sky130_fd_pr__res_high_po w=1.41 l=2.1
xtr vref i_tail 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xshift vdd 0 i_tail mc vref mc_p mc_n terdiv_mc_shift

* phase detector and calibration logic inputs
cfout fout 0 10f
cdiv32 div32 0 5f

.control
set num_threads=1
set t_period = 1.25e-9
set skip = 1
set frames = 2

* select 0, then 15; the fout period after power-up is passed over, and 400 ns hold the first fout
* edge and three frames more at 675 MHz (256 pclk periods, 379 ns)
alterparam select = 0
reset
save v(vdd) v(pclk) v(mc) v(fout)
tran 2p 400n 0 10p
set select = 0
.include lib/counter_frames.ctl
set good_0 = "$&frames_good"
destroy all

alterparam select = 15
reset
save v(vdd) v(pclk) v(mc) v(fout)
tran 2p 400n 0 10p
set select = 15
.include lib/counter_frames.ctl
let counter_counts = $good_0 * frames_good
let counter_mc_rise_ps = 1e12*mc_rise
let counter_mc_fall_ps = 1e12*mc_fall
let counter_mc_delay_ps = 1e12*mc_delay
print counter_mc_rise_ps counter_mc_fall_ps counter_mc_delay_ps
print counter_counts
.endc
.end
