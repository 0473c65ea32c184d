* geometric bisection of knob between an expected pass and an expected fail
* needs: knob (freq or amp), pass_end, fail_end, pass_move and fail_move (factors that move a wrong end
* outward), resolution (ratio of the final bracket), both (1: a pass must hold by 5 too), run_limit
* sets found to 1, boundary to the last pass and fail_at to the first fail beyond it; found stays 0
* where run_limit transients do not close the bracket
* an end is simulated only where the bracket has closed on it, and by 5 only at the final boundary,
* because each transient of the extracted core costs seconds; a boundary that fails by 5 makes every
* later point run both ratios
* each number is read once through let, since a condition on a word that is no number only warns
let edge_inputs = $pass_move + $fail_move + $resolution + $both + $run_limit
let edge_pass = $pass_end
let edge_fail = $fail_end
let pass_known = 0
let fail_known = 0
let by5_known = 1 - $both
let strict = 0
let edge_runs = 0
set found = 0
while edge_runs lt $run_limit
  let spread = edge_pass/edge_fail
  if spread lt 1
    let spread = 1/spread
  end

  * next point: 1 middle, 2 pass end, 3 fail end, 4 pass end by 5, 0 closed
  let edge_role = 0
  if spread gt $resolution
    let edge_role = 1
  else
    if pass_known eq 0
      let edge_role = 2
    else
      if fail_known eq 0
        let edge_role = 3
      else
        if by5_known eq 0
          let edge_role = 4
        end
      end
    end
  end
  if edge_role eq 0
    set found = 1
    break
  end

  let edge_point = edge_pass
  if edge_role eq 1
    let edge_point = sqrt(edge_pass*edge_fail)
  end
  if edge_role eq 3
    let edge_point = edge_fail
  end
  set point_value = "$&edge_point"
  alterparam $knob = $point_value
  set $knob = $point_value
  let point_by4 = 1
  let point_by5 = strict
  if edge_role eq 4
    let point_by4 = 0
    let point_by5 = 1
  end
  .include point.ctl
  if edge_role eq 4
    echo "search $knob $point_value by 5 divides $point_divides"
  else
    echo "search $knob $point_value divides $point_divides"
  end

  if $point_divides
    let edge_pass = edge_point
    let pass_known = 1
    let by5_known = strict + 1 - $both
    if edge_role eq 4
      let by5_known = 1
    end
    if edge_role eq 3
      let edge_fail = edge_point*$fail_move
      let fail_known = 0
    end
  else
    let edge_fail = edge_point
    let fail_known = 1
    if edge_role eq 2
      let edge_pass = edge_point*$pass_move
      let pass_known = 0
    end
    if edge_role eq 4
      let edge_pass = edge_point*$pass_move
      let pass_known = 0
      let strict = 1
      let by5_known = 1
    end
  end
end
set boundary = "$&edge_pass"
set fail_at = "$&edge_fail"
echo "search $knob closed $found after $&edge_runs transients"
