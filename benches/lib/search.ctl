* bisection of one deck parameter between a passing and a failing end, both simulated
* needs: knob (amp or freq), pass_end, fail_end, fail_stretch, steps, freq, ratio, held, periods, settle, probe
* sets found to 1, boundary to the last passing value and fail_at to the first failing value above
* or below it, or found to 0 where pass_end fails or no failure is seen within three stretches
* of the fail end (each multiplies the fail end by fail_stretch)
* each number is read once through let, since a condition on a word that is no number only warns
let search_inputs = $pass_end + $fail_end + $fail_stretch + $steps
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

* a fail end that still divides is moved out until a failure is seen
set end_divides = $found
let stretch_count = 0
while stretch_count lt 4
  if $end_divides eq 0
    break
  end
  alterparam $knob = $fail_at
  set $knob = $fail_at
  reset
  .include transient.ctl
  .include divides.ctl
  destroy all
  echo "search end $fail_at divides $divides"
  set end_divides = $divides
  if $divides
    set boundary = $fail_at
    let stretched = $fail_at*$fail_stretch
    set fail_at = "$&stretched"
    let stretch_count = stretch_count + 1
  end
end
if $end_divides
  set found = 0
  echo "no failure within three stretches of the fail end"
end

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
  echo "search point $middle divides $divides"
  if $divides
    set boundary = $middle
  else
    set fail_at = $middle
  end
  let search_step = search_step + 1
end
