* pclk periods and mc-high periods in each fout period, and the pclk-to-mc delay
* needs: t_period (pclk), skip (fout rising edges passed over), frames, select (the expected mc count)
* sets frames_good (1 when every frame holds 64 pclk rising edges, mc high at exactly select of
* them), mc_rise and mc_fall in seconds (the longest delay from a pclk rising edge to mc rising or falling
* through half supply, -1 where mc never does) and mc_delay, the longer of the two; prints each
* frame's counts
let threshold = 0.5*v(vdd)[0]
let frames_good = 1
let mc_rise = -1
let mc_fall = -1
let frame = 1
while frame le $frames
  let edge_index = $skip + frame
  let frame_start = -1
  meas tran frame_start when v(fout)=$&threshold rise=$&edge_index
  let edge_index = edge_index + 1
  let frame_end = -1
  meas tran frame_end when v(fout)=$&threshold rise=$&edge_index
  if frame_start lt 0 | frame_end lt 0
    echo "fout has fewer than $&edge_index rising edges"
    let frames_good = 0
    break
  end

  * pclk rising edges in the frame, with mc sampled at each
  let pclk_periods = 0
  let mc_high_periods = 0
  let t_look = frame_start
  while pclk_periods lt 200
    let t_edge = -1
    meas tran t_edge when v(pclk)=$&threshold rise=1 td=$&t_look
    if t_edge lt 0 | t_edge ge frame_end
      break
    end
    let pclk_periods = pclk_periods + 1
    meas tran mc_sample find v(mc) at=$&t_edge
    if mc_sample gt threshold
      let mc_high_periods = mc_high_periods + 1
    end
    let t_look = t_edge + $t_period/4
  end
  print frame pclk_periods mc_high_periods
  if pclk_periods ne 64 | mc_high_periods ne $select
    let frames_good = 0
  end

  * each mc edge in the frame against the pclk rising edge before it
  foreach direction rise fall
    let mc_index = 1
    while mc_index le 4
      let t_mc = -1
      meas tran t_mc when v(mc)=$&threshold $direction=$&mc_index td=$&frame_start
      if t_mc lt 0 | t_mc ge frame_end
        break
      end
      let t_clock = -1
      meas tran t_clock when v(pclk)=$&threshold rise=LAST to=$&t_mc
      let delay = t_mc - t_clock
      if t_clock lt 0
        let delay = 1
      end
      if delay gt mc_$direction
        let mc_$direction = delay
      end
      let mc_index = mc_index + 1
    end
  end
  let frame = frame + 1
end
let mc_delay = mc_rise
if mc_fall gt mc_rise
  let mc_delay = mc_fall
end
