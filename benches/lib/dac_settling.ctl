* i_tail through the step sequence of the deck's sources, 300 ns a step
* sets settle_worst_ns, the longest time from a step's edge to the last point of i_tail outside
* 1 % of the mean over the last 50 ns of that step
alterparam code = 0
alterparam derated = 1
reset

* trapezoidal integration leaves the sense source's current ringing for over 100 ns after hold4
* falls while every node has settled, so the transient runs with gear
option method=gear
tran 0.1n 2700n 0 0.2n
let settle_worst_ns = 0
let slot = 1
foreach label 0_1 1_7 7_8 8_14 14_15 derate 15_8 8_7
  let t_edge = slot*300n + 0.05n
  let t_from = slot*300n + 250n
  let t_to = slot*300n + 299.9n
  let final = 0
  meas tran final avg vsense#branch from=$&t_from to=$&t_to
  let outside = (abs(vsense#branch - final) gt 0.01*abs(final))*(time gt t_edge)*(time lt t_from)
  let settle_ns = 1e9*(vecmax(outside*time) - t_edge)
  if settle_ns lt 0
    let settle_ns = 0
  end
  echo "settle_$label = $&settle_ns"
  if settle_ns gt settle_worst_ns
    let settle_worst_ns = settle_ns
  end
  let slot = slot + 1
end
print settle_worst_ns
destroy all
