* one transient at freq, long enough for the division check
* needs: freq, ratio, periods, settle (input periods before the check); sets t_in, t_start
* a reset restores the corner's temperature, so run_temp, where set, is applied after it
if $?run_temp
  option temp = $run_temp
end
let t_in_v = 1/$freq
set t_in = "$&t_in_v"
let t_start_v = $settle*t_in_v
set t_start = "$&t_start_v"
let t_stop_v = t_start_v + ($periods + 2)*$ratio*t_in_v
let t_max_v = t_in_v/30
tran $&t_max_v $&t_stop_v 0 $&t_max_v
