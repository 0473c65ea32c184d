* pclk duty cycle and delay from the drive's falling zero crossing to pclk rising, over cycles periods
* needs: drive_p and drive_n (the differential input), probe, t_start, cycles
* sets duty_pct, delay_ps (the mean) and delay_max_ps
* a missing or extra pclk edge, seen as a pclk period more than a tenth off the drive's, gives
* duty_pct = 0 and delay_ps = -1, which fail their rows
let threshold = 0.5*v(vdd)[0]
let high_sum = 0
let period_sum = 0
let delay_sum = 0
let delay_max = 0
set edges_whole = 1
let cycle = 1
while cycle le $cycles
  let t_drive = -1
  meas tran t_drive when $drive_p=$drive_n fall=$&cycle td=$t_start
  let next_cycle = cycle + 1
  let t_drive_next = -1
  meas tran t_drive_next when $drive_p=$drive_n fall=$&next_cycle td=$t_start
  if t_drive lt 0 or t_drive_next lt 0
    set edges_whole = 0
    break
  end
  let t_rise = -1
  meas tran t_rise when $probe=$&threshold rise=1 td=$&t_drive
  let t_fall = -1
  if t_rise gt 0
    meas tran t_fall when $probe=$&threshold fall=1 td=$&t_rise
  end
  let t_next = -1
  if t_fall gt 0
    meas tran t_next when $probe=$&threshold rise=1 td=$&t_fall
  end
  if t_next lt 0
    set edges_whole = 0
    break
  end
  let drive_period = t_drive_next - t_drive
  if abs((t_next - t_rise)/drive_period - 1) gt 0.1 or t_rise gt t_drive_next
    set edges_whole = 0
    break
  end
  let high_sum = high_sum + t_fall - t_rise
  let period_sum = period_sum + t_next - t_rise
  let delay_sum = delay_sum + t_rise - t_drive
  if t_rise - t_drive gt delay_max
    let delay_max = t_rise - t_drive
  end
  let cycle = cycle + 1
end
if $edges_whole
  let duty_pct = 100*high_sum/period_sum
  let delay_ps = 1e12*delay_sum/$cycles
  let delay_max_ps = 1e12*delay_max
else
  echo "pclk does not follow the drive over $cycles periods from $t_start s"
  let duty_pct = 0
  let delay_ps = -1
  let delay_max_ps = -1
end
