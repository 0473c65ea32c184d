terdiv tail DAC alone, i_tail against code and its settling
.include lib/dac_bench.inc

.control
set num_threads=1
save vsense#branch vfixed#branch vconv#branch
.include lib/dac_linearity.ctl
.include lib/dac_settling.ctl
.endc
.end
