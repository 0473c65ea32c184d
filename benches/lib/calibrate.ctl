* bench calibration: lowest code that divides 2.7 GHz by 4 at 200 mV, plus one
* needs: the deck params code, freq, amp, held and derated; sets code_cal
* the search runs derated, as the calibration logic does with hold4 high, and the deck is left released
set lo = 0
set hi = 15
set freq = 2.7e9
set ratio = 4
* the middle never reaches 15, so a search that ends there runs a fifth transient at 15
let search_step = 0
while search_step lt 5
  if search_step eq 4 and $lo lt 15
    break
  end
  let mid = floor(($lo + $hi)/2)
  set mid = "$&mid"
  alterparam code = $mid
  alterparam freq = $freq
  alterparam amp = 0.2
  alterparam held = 1
  alterparam derated = 1
  reset
  .include transient.ctl
  .include divides.ctl
  .include sample_device.ctl
  echo "calibration code $mid divides $divides"
  if $divides
    set hi = $mid
  else
    let next = $mid + 1
    set lo = "$&next"
  end
  destroy all
  let search_step = search_step + 1
end
let code_cal_v = $lo + 1
if code_cal_v gt 15
  let code_cal_v = 15
end
set code_cal = "$&code_cal_v"
echo "calibrated_code = $code_cal"
alterparam derated = 0
