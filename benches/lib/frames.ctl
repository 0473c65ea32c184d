* a transient of skip + frames + 1 output periods at the present select
* needs: freq, skip, frames, figure, less; sets t_in and t_from, then prints the figure
op
let modulus = 256 + (v(sel0) + 2*v(sel1) + 4*v(sel2) + 8*v(sel3))/v(vdd)
let t_in_v = 1/$freq
set t_in = "$&t_in_v"
let t_stop_v = ($skip + $frames + 1.05)*modulus*t_in_v
set t_stop = "$&t_stop_v"
let t_max_v = t_in_v/20
set t_max = "$&t_max_v"
destroy all
tran $t_max $t_stop 0 $t_max
set t_from = 0
.include output_periods.ctl
