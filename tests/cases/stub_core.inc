* stand-in for the core bench with a known band: pclk divides fin by 4 (held) or by 5 where
* amp >= stub_amp_floor, fmin <= freq <= fmax and code >= stub_least_code, with fmax and fmin as in
* the model over the units less stub_derate of them when derated, and otherwise runs at
* stub_fail_hz x (1 + stub_fail_slope x code), or stands at stub_still_level x vdd where that rate
* is 0 or the code is below stub_still_codes; the deck gives vdd and the stub_ parameters
.param code=7 freq=2.7e9 amp=0.2 held=1 derated=0
.param stub_units = {(12 + code)*(1 - derated*stub_derate)}
.param stub_x = {ln(stub_units/(12 + stub_code_fit))}
.param stub_knee = {stub_units > stub_knee_floor ? 1 - pwr(stub_knee_floor/stub_units, stub_knee_power) : 0}
.param stub_fmax = {stub_fmax_fit*exp(stub_alpha*stub_x + stub_gamma*stub_x*stub_x)*pwr(amp/0.2, stub_beta)*stub_knee}
.param stub_fmin = {stub_fmin_fit*pwr(stub_fmin_units/stub_units, stub_fmin_power)}
.param stub_divides = {amp >= stub_amp_floor && freq <= stub_fmax && freq >= stub_fmin && code >= stub_least_code ? 1 : 0}
.param stub_rate = {stub_divides ? freq/(5 - held) : (code < stub_still_codes ? 0 : stub_fail_hz*(1 + stub_fail_slope*code))}

vdd vdd 0 {vdd}
vs src 0 sin(0 {amp} {freq})
bpclk pclk 0 v = {stub_rate} > 0 ? {vdd}*(0.5 + 0.5*tanh(30*(sin(2*pi*{stub_rate}*time) - 0.1))) : {vdd*stub_still_level}
rpclk pclk 0 1meg

* input stage nodes: coupling 0.9, loaded gain 2.5, clock common mode 0.55 V below vdd,
* vref 0.2 V below vdd, tail at 0.2 V
xcore src vdd stub_stage
.subckt stub_stage src vdd
x1 src stub_gates
bclk_p clk_p 0 v = v(vdd) - 0.55 + 1.125*v(src)
bclk_n clk_n 0 v = v(vdd) - 0.55 - 1.125*v(src)
bvref vref 0 v = v(vdd) - 0.2
x3 stub_latch
.ends stub_stage
.subckt stub_gates src
bgin gin 0 v = 1 + 0.9*v(src)
vgref gref 0 1
.ends stub_gates
.subckt stub_latch
xm1 stub_tail
.ends stub_latch
.subckt stub_tail
vtail tail 0 0.2
.ends stub_tail
