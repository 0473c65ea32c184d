terdiv channel change from select 0 at 2.45 GHz
.param select=1
.param t_change=140n
.include lib/top_bench.inc

* select 0 until t_change, then the channel under test
vs0 sel0_drive 0 pwl(0 0 {t_change} 0 {t_change + 100p} {vdd*(select - 2*floor(select/2))})
vs1 sel1_drive 0 pwl(0 0 {t_change} 0 {t_change + 100p} {vdd*(floor(select/2) - 2*floor(select/4))})
vs2 sel2_drive 0 pwl(0 0 {t_change} 0 {t_change + 100p} {vdd*(floor(select/4) - 2*floor(select/8))})
vs3 sel3_drive 0 pwl(0 0 {t_change} 0 {t_change + 100p} {vdd*floor(select/8)})
rs0 sel0_drive sel0 1k
rs1 sel1_drive sel1 1k
rs2 sel2_drive sel2 1k
rs3 sel3_drive sel3 1k

.control
.include lib/top_control.ctl
.include lib/calibrate.ctl

* counter in control of mc at the calibrated code; the frame in progress at the change ends at the first edge after it
alterparam code = $code_cal
alterparam freq = 2.45e9
alterparam amp = 0.2
alterparam held = 0
reset
let t_in_v = 1/2.45e9
set t_in = "$&t_in_v"
let t_stop_v = 140e-9 + 2.1*271*t_in_v
let t_max_v = t_in_v/20
tran $&t_max_v $&t_stop_v 0 $&t_max_v
let modulus = 256 + (v(sel0) + 2*v(sel1) + 4*v(sel2) + 8*v(sel3))/v(vdd)
let modulus_end = floor(modulus[length(modulus) - 1] + 0.5)
set less = "$&modulus_end"
set t_from = 140e-9
* t_from and the run length follow the deck parameter t_change of 140 ns
set skip = 0
set frames = 1
set figure = error
.include lib/output_periods.ctl
.endc
.end
