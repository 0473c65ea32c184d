* pass or fail of the released core at the present freq and amp
* needs: freq, point_by4 and point_by5 (vectors, 1 to run that ratio); sets point_divides, counts edge_runs
* by 5 runs only where by 4 passed or was not asked for
set point_divides = 1
if point_by4 eq 1
  set ratio = 4
  alterparam held = 1
  reset
  .include transient.ctl
  .include divides.ctl
  destroy all
  let edge_runs = edge_runs + 1
  set point_divides = $divides
end
if point_by5 eq 1
  if $point_divides
    set ratio = 5
    alterparam held = 0
    reset
    .include transient.ctl
    .include divides.ctl
    destroy all
    let edge_runs = edge_runs + 1
    set point_divides = $divides
  end
end
