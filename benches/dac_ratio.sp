terdiv tail DAC alone, the temperature ratio of i_tail, the deck that each mismatch sample runs
.include lib/dac_bench.inc

.control
set num_threads=1
save vsense#branch
.include lib/dac_ratio.ctl
.endc
.end
