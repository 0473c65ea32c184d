* division by 4 and by 5 at 2.7 GHz and 200 mV at check_code; sets check_by4 and check_by5
set freq = 2.7e9
alterparam freq = 2.7e9
alterparam amp = 0.2
alterparam code = $check_code
set ratio = 4
alterparam held = 1
reset
.include transient.ctl
.include divides.ctl
.include sample_device.ctl
set check_by4 = $divides
destroy all
set ratio = 5
alterparam held = 0
reset
.include transient.ctl
.include divides.ctl
.include sample_device.ctl
set check_by5 = $divides
destroy all
echo "check_by4 = $check_by4"
echo "check_by5 = $check_by5"
