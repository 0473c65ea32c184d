* prescaler output frequency with no input, held and derated as during calibration
* sets free_hz, 0 where fewer than three edges follow the start-up
* the free oscillation grows out of the balanced operating point and takes about 10 ns to start
alterparam amp = 0
alterparam held = 1
alterparam derated = 1
reset
tran 20p 24n 0 20p
let threshold = 0.5*v(vdd)[0]
let free_edges = 0
let free_first = -1
let free_last = -1
let edge_index = 1
while edge_index le 30
  let t_edge = -1
  meas tran t_edge when v(pclk)=$&threshold rise=$&edge_index td=8n
  if t_edge lt 0
    break
  end
  if free_first lt 0
    let free_first = t_edge
  end
  let free_last = t_edge
  let free_edges = free_edges + 1
  let edge_index = edge_index + 1
end
let free_value = 0
if free_edges ge 3
  let free_value = (free_edges - 1)/(free_last - free_first)
end
set free_hz = "$&free_value"
set free_edge_count = "$&free_edges"
destroy all
alterparam amp = 0.2
alterparam derated = 0
