* whole divider; held = 1 raises hold4, and the deck drives sel0 to sel3
.include sources.inc
.include ../../spice/terdiv.spice
vhold hold4_drive 0 {vdd*held}
rhold hold4_drive hold4 1k

* one supply, sensed at each block's pin
vsense_core vdd vdd_core 0
vsense_conv vdd vdd_conv 0
vsense_dac vdd vdd_dac 0
vsense_count vdd vdd_count 0
xdut vdd_core vdd_conv vdd_dac vdd_count 0 fin iref code0 code1 code2 code3 sel0 sel1 sel2 sel3 hold4 fout div32 terdiv

* phase detector and calibration logic inputs
cfout fout 0 10f
cdiv32 div32 0 5f
