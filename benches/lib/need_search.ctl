* least bench tail current that divides by 4, over 20 to 160 uA in seven transients
* needs: run_temp, the deck's vdd and param itail, end (a name); prints need_<end> in uA
set low_end = 20
set high_end = 160
let need_step = 0
while need_step lt 7
  let middle = ($low_end + $high_end)/2
  set middle = "$&middle"
  let amps = middle*1e-6
  set amps = "$&amps"
  alterparam itail = $amps
  reset
  .include transient.ctl
  .include divides.ctl
  destroy all
  if $divides
    set high_end = $middle
  else
    set low_end = $middle
  end
  let need_step = need_step + 1
end
let need_$end = $high_end
print need_$end
