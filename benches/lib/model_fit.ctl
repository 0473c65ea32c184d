* block runs for the model's parameters: the highest frequency at code_low, code_mid and code_high,
* released, 200 mV, and at code_high and knee_code held and derated, the lowest frequency at knee_code
* held and derated and at code_mid released, and the least amplitude at code_mid; then the failing
* rate of each code of fail_codes, held and derated at 2.7 GHz and 200 mV, where fit_failing is 1
* needs: low_codes (a list), code_mid, code_high, knee_code, fit_failing, fail_codes (a list)
* the bench rule's windows, so that the fitted model and the bisection judge a point alike
alterparam derated = 0
alterparam amp = 0.2
set knob = freq
set pass_move = 0.8
set fail_move = 1.2
set resolution = 1.015
set both = 1
set run_limit = 20

* the low fit code is the first of low_codes that divides 1.5 GHz by 4: the codes from code_low
* up to below code_mid, then those above code_high, because a tail far below the calibrated one
* may divide no frequency near 1.5 GHz (at ff_cold codes 0 to 2 do not divide it)
set freq = 1.5e9
alterparam freq = 1.5e9
let edge_runs = 0
let low_found = 0
foreach candidate $low_codes
  alterparam code = $candidate
  let point_by4 = 1
  let point_by5 = 0
  .include point.ctl
  if $point_divides
    let low_found = 1
    set code_low = $candidate
    break
  end
end
if low_found eq 0
  set code_low = -1
end
echo "fit_low_code = $code_low"
if low_found eq 1

  * highest frequency at code_low, from a wide bracket because a code five below the calibrated
  * one can sit far under 2.7 GHz; a low code above code_high moves the fail end out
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
  set high_hz = $boundary

  * held and derated at code_high: the tail that the calibration logic runs is measured, by 4
  * alone as the logic holds it, to a finer bracket because the logic's decision turns on a
  * fraction of a percent of it
  alterparam derated = 1
  let derated_pass = 0.8*$high_hz
  set pass_end = "$&derated_pass"
  set fail_end = $high_hz
  set resolution = 1.003
  set both = 0
  .include edge_search.ctl
  if $found
    echo "fit_derated_hz = $boundary"
    echo "fit_derated_fail_hz = $fail_at"
  else
    echo "no closed bracket at code $code_high derated"
  end

  * held and derated at knee_code, below the decision: the core divides there in a band under
  * 2.7 GHz, so steps of 4 % down from 2.7 GHz find a passing point before the bisection
  alterparam code = $knee_code
  let scan_fail = 2.7e9
  let knee_found = 0
  let scan_step = 0
  while scan_step lt 12
    let scan_point = scan_fail/1.04
    set freq = "$&scan_point"
    alterparam freq = $freq
    let point_by4 = 1
    let point_by5 = 0
    .include point.ctl
    echo "knee scan freq $freq divides $point_divides"
    if $point_divides
      let knee_found = 1
      break
    end
    let scan_fail = scan_point
    let scan_step = scan_step + 1
  end
  if knee_found eq 1
    set pass_end = "$&scan_point"
    set fail_end = "$&scan_fail"
    .include edge_search.ctl
    if $found
      echo "fit_knee_hz = $boundary"
      echo "fit_knee_fail_hz = $fail_at"
    else
      echo "no closed bracket at code $knee_code derated"
    end

    * lowest frequency at knee_code, from the passing point down
    set pass_end = $boundary
    let low_guess = 0.2*$boundary
    set fail_end = "$&low_guess"
    set pass_move = 1.2
    set fail_move = 0.5
    set resolution = 1.03
    .include edge_search.ctl
    if $found
      echo "fit_knee_low_hz = $boundary"
      echo "fit_knee_low_fail_hz = $fail_at"
    else
      echo "no closed low bracket at code $knee_code derated"
    end
    set pass_move = 0.8
    set fail_move = 1.2
  else
    echo "knee_none_from_hz = $&scan_fail"
  end
  alterparam derated = 0

  * lowest frequency at code_mid released, by 4 and by 5
  alterparam code = $code_mid
  let low_pass = 0.6*$mid_hz
  let low_fail = 0.05*$mid_hz
  set pass_end = "$&low_pass"
  set fail_end = "$&low_fail"
  set pass_move = 1.2
  set fail_move = 0.5
  set resolution = 1.03
  set both = 1
  .include edge_search.ctl
  if $found
    echo "fit_mid_low_hz = $boundary"
    echo "fit_mid_low_fail_hz = $fail_at"
  else
    echo "no closed low bracket at code $code_mid"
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
  if $fit_failing
    foreach fail_code $fail_codes
      alterparam code = $fail_code
      .include failing_rate.ctl
      echo "fail_edges_$fail_code = $rate_edges"
      if $rate_found
        echo "fail_hz_$fail_code = $rate_hz"
      else
        echo "no failing rate at code $fail_code"
      end
    end
  end
end
