terdiv cml2cmos converter alone, driven at the prescaler's least held swing, 675 MHz
.include ../spice/terdiv_cml2cmos.spice
.include ../spice/terdiv_tspc.spice

.param freq=675e6 swing=0.2 drive_current=250u edge=600p gate_swing=0.2

vdd vdd 0 {vdd}
vsense vdd vdd_conv 0
iconv vdd i_conv 40u

* prescaler latch loads and input pair as the drive
xrp vdd q_p 0 sky130_fd_pr__res_high_po w=1.41 l=2.1
xrn vdd q_n 0 sky130_fd_pr__res_high_po w=1.41 l=2.1
xdp q_n d_p sd 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
xdn q_p d_n sd 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
isd sd 0 {drive_current}
vdp dp_src 0 pulse({vdd - gate_swing} {vdd} 0 {edge} {edge} {0.5/freq - edge} {1/freq})
vdn dn_src 0 pulse({vdd} {vdd - gate_swing} 0 {edge} {edge} {0.5/freq - edge} {1/freq})
rdp dp_src d_p 100
rdn dn_src d_n 100

* load copy with the swing across it, whose current is the drive tail for that swing
xrcopy vdd rcopy 0 sky130_fd_pr__res_high_po w=1.41 l=2.1
vrcopy rcopy 0 {vdd - swing}

* temperature of the run, read to pick the swing
btemp temperature 0 v=temper
rtemp temperature 0 1k

xconv vdd_conv 0 q_p q_n i_conv pclk terdiv_cml2cmos

* load: the counters' first clock stages and their wire
xstage1 vdd 0 pclk q1 qb1 terdiv_tspc_toggle
xcount0 vdd 0 countb0 pclk countb0 terdiv_tspc_dff
xcount1 vdd 0 countb1 pclk countb1 terdiv_tspc_dff
xcount2 vdd 0 countb2 pclk countb2 terdiv_tspc_dff
xcount3 vdd 0 countb3 pclk countb3 terdiv_tspc_dff
cwire_pclk pclk 0 10f

.control
set num_threads=1
save v(vdd) v(temperature) vrcopy#branch
op
let supply = v(vdd)
let celsius = v(temperature)

* least held swing of the drawn core, q_p - q_n at its peak, at the lowest passing code with
* hold4 high and the derate on, 2.7 GHz and 200 mV (core bench on the extraction)
set swing = 0
if abs(supply - 1.8) lt 0.01 & abs(celsius - 27) lt 1
  set swing = 0.172
end
if abs(supply - 1.62) lt 0.01 & abs(celsius - 125) lt 1
  set swing = 0.250
end
if abs(supply - 1.62) lt 0.01 & abs(celsius + 40) lt 1
  set swing = 0.171
end
if abs(supply - 1.98) lt 0.01 & abs(celsius + 40) lt 1
  set swing = 0.133
end
if $swing = 0
  echo "no held swing is known at this supply and temperature"
  quit 1
end
alterparam swing = $swing
reset
op
let tail = vrcopy#branch
set drive = "$&tail"
alterparam drive_current = $drive
reset

* the pair steers only part of its tail on these slow edges, so the tail is scaled once to the swing
save v(vdd) v(q_p) v(q_n) v(pclk) vsense#branch
tran 2p 17.78n 0 2p
let period = 1/675e6
let t_high = 4.45*period
let t_low = 4.95*period
meas tran first_high find v(q_p) at=$&t_high
meas tran first_low find v(q_p) at=$&t_low
let tail_v = $drive*$swing/(first_high - first_low)
alterparam drive_current = $&tail_v
reset
tran 2p 17.78n 0 2p
let period = 1/675e6
let threshold = 0.5*v(vdd)[0]
let t_begin = 4*period
let t_end = 10*period
let qd = v(q_p) - v(q_n)

* drive as applied
let t_high = t_begin + 0.45*period
let t_low = t_begin + 0.95*period
meas tran qd_high find qd at=$&t_high
meas tran qd_low find qd at=$&t_low
let qcm = (v(q_p) + v(q_n))/2
meas tran cm avg qcm from=$&t_begin to=$&t_end
let drive_swing_mv = 500*(qd_high - qd_low)
let drive_cm_v = cm

* delay, q_p falling through q_n to pclk rising, and duty cycle over six periods
let count = 0
let delay_sum = 0
let delay_max = 0
let high_sum = 0
let period_sum = 0
while count lt 6
  let edge = count + 1
  let t_q = -1
  meas tran t_q when qd=0 fall=$&edge td=$&t_begin
  let t_rise = -1
  meas tran t_rise when v(pclk)=$&threshold rise=1 td=$&t_q
  let t_fall = -1
  meas tran t_fall when v(pclk)=$&threshold fall=1 td=$&t_rise
  let t_next = -1
  meas tran t_next when v(pclk)=$&threshold rise=1 td=$&t_fall
  let delay = t_rise - t_q
  let delay_sum = delay_sum + delay
  if delay gt delay_max
    let delay_max = delay
  end
  let high_sum = high_sum + t_fall - t_rise
  let period_sum = period_sum + t_next - t_rise
  let count = count + 1
end
let conv_delay_ps = 1e12*delay_sum/6
let conv_delay_max_ps = 1e12*delay_max
let conv_duty_pct = 100*high_sum/period_sum

* levels and supply current
meas tran pclk_low min v(pclk) from=$&t_begin to=$&t_end
meas tran pclk_high max v(pclk) from=$&t_begin to=$&t_end
meas tran supply_current avg vsense#branch from=$&t_begin to=$&t_end
let conv_current_ua = 1e6*supply_current
print drive_swing_mv drive_cm_v pclk_low pclk_high conv_current_ua conv_delay_max_ps
print conv_delay_ps conv_duty_pct
.endc
.end
