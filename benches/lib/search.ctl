* bisection of one deck parameter between a passing and a failing end
* needs: knob (amp or freq), pass_end, fail_end, steps, freq, ratio, held, periods, settle, probe
* sets found to 1 and boundary to the last passing value, or found to 0 where pass_end fails
alterparam held = $held
alterparam $knob = $pass_end
set $knob = $pass_end
reset
.include transient.ctl
.include divides.ctl
destroy all
set found = $divides
set boundary = $pass_end
set fail_at = $fail_end
let search_step = 0
while search_step lt $steps
  if $found eq 0
    break
  end
  let middle = ($boundary + $fail_at)/2
  set middle = "$&middle"
  alterparam $knob = $middle
  set $knob = $middle
  reset
  .include transient.ctl
  .include divides.ctl
  destroy all
  if $divides
    set boundary = $middle
  else
    set fail_at = $middle
  end
  let search_step = search_step + 1
end
