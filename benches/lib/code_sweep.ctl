* pass or fail of each code from 0 up to the first that passes, at 2.7 GHz and 200 mV, held at divide by 4 and derated
set freq = 2.7e9
set ratio = 4
alterparam freq = 2.7e9
alterparam amp = 0.2
alterparam held = 1
alterparam derated = 1
let sweep_code = 0
while sweep_code le 15
  alterparam code = $&sweep_code
  reset
  .include transient.ctl
  .include divides.ctl
  echo "code_passes = $divides"
  destroy all
  if $divides
    break
  end
  let sweep_code = sweep_code + 1
end
