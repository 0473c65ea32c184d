* division check on the last transient
* needs: probe (vector expression), ratio, periods, t_in, t_start; sets divides to 1 or 0
* each period within a quarter input period, and the whole span within a tenth, so that a
* free-running prescaler a few percent off fin/ratio is not taken for a divider
let threshold = 0.5*v(vdd)[0]
set divides = 1
let edge_index = 1
let t_first = -1
let t_last = -1
while edge_index le $periods + 1
  let t_edge = -1
  meas tran t_edge when $probe=$&threshold rise=$&edge_index td=$t_start
  if t_edge lt 0
    set divides = 0
    break
  end
  if t_first lt 0
    let t_first = t_edge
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
if $divides
  let span_error = abs((t_last - t_first)/$t_in - $ratio*$periods)
  if span_error gt 0.1
    set divides = 0
  end
end
