* block runs for the model's parameters at code_low, code_mid and code_high, released, 200 mV,
* and its failing state at fail_code_low and fail_code_high, held and derated at 2.7 GHz and 200 mV
* needs: code_low, code_mid, code_high, fail_code_low, fail_code_high; prints the highest frequency
* at the three codes and the least amplitude at code_mid, each with its failing point, and the
* output rate at the two failing codes, where each has one
* the bench rule's windows, so that the fitted model and the bisection judge a point alike
alterparam derated = 0
alterparam amp = 0.2
set knob = freq
set pass_move = 0.8
set fail_move = 1.2
set resolution = 1.015
set both = 1
set run_limit = 20

* the low fit code is the first from code_low up that divides 1.5 GHz by 4, because a tail far
* below the calibrated one may divide no frequency at all
set freq = 1.5e9
alterparam freq = 1.5e9
let edge_runs = 0
let low_code = $code_low
while low_code lt $code_mid
  alterparam code = $&low_code
  let point_by4 = 1
  let point_by5 = 0
  .include point.ctl
  if $point_divides
    break
  end
  let low_code = low_code + 1
end
set code_low = "$&low_code"
echo "fit_low_code = $code_low"

* highest frequency at code_low, from a wide bracket because a code five below the calibrated
* one can sit far under 2.7 GHz
alterparam code = $code_low
set pass_end = 1.5e9
set fail_end = 3.5e9
.include edge_search.ctl
if $found
  echo "fit_low_hz = $boundary"
  echo "fit_low_fail_hz = $fail_at"
else
  echo "no closed bracket at code $code_low"
end
set low_hz = $boundary
set low_fail_hz = $fail_at

* highest frequency at code_mid and code_high, each fail end guessed from a rise with the tail
* current to the power 0.9
alterparam code = $code_mid
set pass_end = $low_hz
let mid_guess = $low_fail_hz*exp(0.9*ln((12 + $code_mid)/(12 + $code_low)))
set fail_end = "$&mid_guess"
.include edge_search.ctl
if $found
  echo "fit_mid_hz = $boundary"
  echo "fit_mid_fail_hz = $fail_at"
else
  echo "no closed bracket at code $code_mid"
end
set mid_hz = $boundary
set mid_fail_hz = $fail_at

alterparam code = $code_high
set pass_end = $mid_hz
let high_guess = $mid_fail_hz*exp(0.9*ln((12 + $code_high)/(12 + $code_mid)))
set fail_end = "$&high_guess"
.include edge_search.ctl
if $found
  echo "fit_high_hz = $boundary"
  echo "fit_high_fail_hz = $fail_at"
else
  echo "no closed bracket at code $code_high"
end

* least amplitude at code_mid, by 4 at 2.45 GHz or below its highest frequency
alterparam code = $code_mid
let amp_freq = 2.45e9
if amp_freq gt 0.9*$mid_hz
  let amp_freq = 0.9*$mid_hz
end
set freq = "$&amp_freq"
alterparam freq = $freq
set knob = amp
set pass_end = 0.2
set fail_end = 0.01
set pass_move = 1.5
set fail_move = 0.5
set resolution = 1.5
set both = 0
.include edge_search.ctl
if $found
  echo "least_amp_freq_hz = $freq"
  echo "least_amp_v = $boundary"
  echo "least_amp_fail_v = $fail_at"
else
  echo "no closed amplitude bracket at code $code_mid"
end
alterparam amp = 0.2

* failing state, with the input applied
alterparam code = $fail_code_low
.include failing_rate.ctl
echo "fail_low_edges = $rate_edges"
if $rate_found
  echo "fail_low_hz = $rate_hz"
else
  echo "no failing rate at code $fail_code_low"
end
alterparam code = $fail_code_high
.include failing_rate.ctl
echo "fail_high_edges = $rate_edges"
if $rate_found
  echo "fail_high_hz = $rate_hz"
else
  echo "no failing rate at code $fail_code_high"
end
