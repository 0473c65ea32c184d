terdiv input load at 2.45 GHz
.include lib/core_bench.inc

.control
.include lib/core_control.ctl
save v(vdd) v(pclk) v(src) v(fin)
.include lib/calibrate.ctl

* pin voltage and source voltage for the Fourier post script
alterparam code = $code_cal
alterparam freq = 2.45e9
alterparam amp = 0.2
alterparam held = 1
reset
set freq = 2.45e9
set ratio = 4
.include lib/transient.ctl
.include lib/divides.ctl
echo "divides_during_load = $divides"
linearize v(src) v(fin)
wrdata input_load.dat v(src) v(fin)
echo "fourier_from = $t_start"
.endc
.end
