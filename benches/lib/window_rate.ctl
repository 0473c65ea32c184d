* rising edges of probe from t_from to t_to on the last transient, and their rate
* needs: probe, t_from, t_to; sets rate_edges, rate_found (1 where there is a figure) and rate_hz
* a rate needs two edges or more and no gap at either end of the span longer than the longest
* period between them, so that a train that starts or stops inside the span gives no figure;
* with no edge at all, a probe that stays within a quarter supply of one rail over the whole span
* stands still and has rate 0
let rate_span = $t_to - $t_from
let threshold = 0.5*v(vdd)[0]
let rate_count = 0
let rate_first = -1
let rate_last = -1
let rate_longest = 0
let rate_closed = 0
let edge_index = 1
while edge_index le 2000
  let t_edge = -1
  meas tran t_edge when $probe=$&threshold rise=$&edge_index td=$t_from
  if t_edge lt 0
    let rate_closed = 1
    break
  end
  if t_edge gt $t_to
    let rate_closed = 1
    break
  end
  if rate_first lt 0
    let rate_first = t_edge
  else
    if t_edge - rate_last gt rate_longest
      let rate_longest = t_edge - rate_last
    end
  end
  let rate_last = t_edge
  let rate_count = rate_count + 1
  let edge_index = edge_index + 1
end

set rate_found = 0
let rate_value = 0
if rate_closed eq 1
  if rate_count ge 2
    let rate_front = rate_first - $t_from
    let rate_back = $t_to - rate_last
    if rate_front le rate_longest and rate_back le rate_longest
      set rate_found = 1
      let rate_value = (rate_count - 1)/(rate_last - rate_first)
    end
  end
  if rate_count eq 0
    let rate_high = -1
    let rate_low = -1
    meas tran rate_high max $probe from=$t_from to=$t_to
    meas tran rate_low min $probe from=$t_from to=$t_to
    if rate_high lt 0.25*v(vdd)[0] or rate_low gt 0.75*v(vdd)[0]
      set rate_found = 1
      echo "$probe stands still from $t_from to $t_to s"
    end
  end
end
set rate_hz = "$&rate_value"
set rate_edges = "$&rate_count"
