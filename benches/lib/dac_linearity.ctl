* i_tail at every code, hold4 low then high, from operating points
* sets dnl_released_lsb, dnl_held_lsb, dnl_worst_lsb (largest step error in steps of the mean
* step) and monotonic (1 where every step rises)
let dnl_worst_lsb = 0
let monotonic = 1
let held = 0
while held lt 2
  alterparam derated = $&held
  let index = 0
  while index lt 16
    alterparam code = $&index
    reset
    op
    let now = vsense#branch
    set now = "$&now"
    destroy all
    if index eq 0
      set first = $now
    else
      let step = $now - $previous
      if index eq 1
        set step_min = "$&step"
        set step_max = "$&step"
      end
      if step lt $step_min
        set step_min = "$&step"
      end
      if step gt $step_max
        set step_max = "$&step"
      end
    end
    set previous = $now
    let index = index + 1
  end

  let mean_step = ($previous - $first)/15
  let dnl = abs($step_max/mean_step - 1)
  if abs($step_min/mean_step - 1) gt dnl
    let dnl = abs($step_min/mean_step - 1)
  end
  if $step_min le 0
    let monotonic = 0
  end
  if dnl gt dnl_worst_lsb
    let dnl_worst_lsb = dnl
  end
  let code0_ua = 1e6*$first
  let code15_ua = 1e6*$previous
  if held eq 0
    let dnl_released_lsb = dnl
    let released_code0_ua = code0_ua
    let released_code15_ua = code15_ua
  else
    let dnl_held_lsb = dnl
    let held_code0_ua = code0_ua
    let held_code15_ua = code15_ua
  end
  let held = held + 1
end
print released_code0_ua released_code15_ua held_code0_ua held_code15_ua
print dnl_released_lsb dnl_held_lsb dnl_worst_lsb monotonic
