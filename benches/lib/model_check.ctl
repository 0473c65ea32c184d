* highest frequency of the released core at check_code, by 4 and by 5, 200 mV
* needs: check_code, and the pass and fail ends from the fit codes on either side
* the windows of the fit runs
alterparam derated = 0
alterparam amp = 0.2
alterparam code = $check_code
set knob = freq
set pass_move = 0.8
set fail_move = 1.2
set resolution = 1.015
set both = 1
set run_limit = 20
.include edge_search.ctl
if $found
  echo "check_hz = $boundary"
  echo "check_fail_hz = $fail_at"
else
  echo "no closed bracket at code $check_code"
end
