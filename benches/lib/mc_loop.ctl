* mc loop inside the divider, on the last transient: the pclk edge that moves mc to mc_n within a
* tenth of its step from its new level, for the last rise and the last fall of mc
* prints mc_loop_ps, the longer of the two, where mc switches at all
let threshold = 0.5*v(vdd)[0]
meas tran mc_top max v(xdut.mc)
if mc_top gt threshold
  let mc_loop_ps = 0
  foreach edge rise fall
    let t_mc = -1
    meas tran t_mc when v(xdut.mc)=$&threshold $edge=LAST
    let t_pclk = -1
    meas tran t_pclk when v(xdut.pclk)=$&threshold rise=LAST to=$&t_mc
    let from_v = t_mc - 1n
    meas tran mc_n_before avg v(xdut.xcore.mc_n) from=$&from_v to=$&t_mc
    let from_v = t_mc + 2n
    let to_v = t_mc + 3n
    meas tran mc_n_after avg v(xdut.xcore.mc_n) from=$&from_v to=$&to_v
    let level_v = mc_n_after + 0.1*(mc_n_before - mc_n_after)
    let t_settled = -1
    meas tran t_settled when v(xdut.xcore.mc_n)=$&level_v cross=1 td=$&t_mc
    let loop_ps = 1e12*(t_settled - t_pclk)
    let counter_ps = 1e12*(t_mc - t_pclk)
    echo "mc $edge: pclk to mc $&counter_ps ps, pclk to mc_n settled $&loop_ps ps"
    if loop_ps gt mc_loop_ps
      let mc_loop_ps = loop_ps
    end
  end
  print mc_loop_ps
end
