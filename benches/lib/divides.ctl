* division check on the last transient
* needs: probe (vector expression), ratio, periods, t_in, t_start; sets divides to 1 or 0
let threshold = 0.5*v(vdd)[0]
set divides = 1
let edge_index = 1
let t_last = -1
while edge_index le $periods + 1
  let t_edge = -1
  meas tran t_edge when $probe=$&threshold rise=$&edge_index td=$t_start
  if t_edge lt 0
    set divides = 0
    break
  end
  if t_last ge 0
    let period_error = abs((t_edge - t_last)/$t_in - $ratio)
    if period_error gt 0.25
      set divides = 0
    end
  end
  let t_last = t_edge
  let edge_index = edge_index + 1
end
