* terdiv_dac: binary-weighted tail-current DAC and fixed bias outputs

* sink branch of 2.5 uA units, one finger a unit
* an idle branch dumps its current to vdd instead of stopping, so a code step does not kick the shared gate
.subckt terdiv_dac_sink vdd vss nbias on off sum units=1
.param half = {(units + 1) / 2}
xmirror cas nbias vss vss sky130_fd_pr__nfet_01v8 w={2 * units} l=4 nf={units} ad={0.58 * half} as={0.58 * half} pd={4.58 * half} ps={4.58 * half} $ 2/4 a unit, long channel for matching
xcascode steer nbias cas vss sky130_fd_pr__nfet_01v8 w={4 * units} l=2 nf={units} ad={1.16 * half} as={1.16 * half} pd={8.58 * half} ps={8.58 * half} $ 4x the mirror w/l, self-cascode
xsum sum on steer vss sky130_fd_pr__nfet_01v8 w={units} l=0.15 nf={units} ad={0.29 * half} as={0.29 * half} pd={2.58 * half} ps={2.58 * half} $ minimum length, the self-cascode absorbs its drop
xdump vdd off steer vss sky130_fd_pr__nfet_01v8 w={units} l=0.15 nf={units} ad={0.29 * half} as={0.29 * half} pd={2.58 * half} ps={2.58 * half} $ matches xsum
.ends terdiv_dac_sink

* pmos source branch, wide-swing cascode, one finger a unit
.subckt terdiv_dac_source vdd pgate vcasp out units=1
.param half = {(units + 1) / 2}
xmirror mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6 * units} l=2 nf={units} ad={1.74 * half} as={1.74 * half} pd={12.58 * half} ps={12.58 * half} $ lvt for headroom, l=2 for output resistance at 6 to 13.5 uA a unit
xcascode out vcasp mid vdd sky130_fd_pr__pfet_01v8_lvt w={16 * units} l=1 nf={units} ad={4.64 * half} as={4.64 * half} pd={32.58 * half} ps={32.58 * half} $ low vsg keeps the output compliant to 1 V at 1.62 V
.ends terdiv_dac_source

* code inverter for the dump switches
.subckt terdiv_dac_inverter vdd vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one dump gate of 1 to 8 fingers
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for a centred threshold
.ends terdiv_dac_inverter

.subckt terdiv_dac vdd vss iref code0 code1 code2 code3 i_tail i_fixed i_conv

* reference diode, four sink units
xref_cascode iref iref ref_mid vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ 4 x sink cascode
xref_mirror ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45 $ 4 x sink mirror

* fixed pmos gate, 10 uA
xfix_sink vdd vss iref vdd vss pfix terdiv_dac_sink units=4
xfix_ref vdd pfix vcasp pfix terdiv_dac_source units=1

* pmos cascode bias
xvcasp_sink vdd vss iref vdd vss vcasp terdiv_dac_sink units=1
xvcasp vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the source mirrors at 0.3 to 0.45 V vsd over corners

* code inverters
xinv0 vdd vss code0 code0_b terdiv_dac_inverter
xinv1 vdd vss code1 code1_b terdiv_dac_inverter
xinv2 vdd vss code2 code2_b terdiv_dac_inverter
xinv3 vdd vss code3 code3_b terdiv_dac_inverter

* code-weighted sinks on a base of 12 units
xbase vdd vss iref vdd vss sum terdiv_dac_sink units=12
xbit0 vdd vss iref code0 code0_b sum terdiv_dac_sink units=1
xbit1 vdd vss iref code1 code1_b sum terdiv_dac_sink units=2
xbit2 vdd vss iref code2 code2_b sum terdiv_dac_sink units=4
xbit3 vdd vss iref code3 code3_b sum terdiv_dac_sink units=8

* tail mirror 5:6, so i_tail = 3 uA x (12 + code) and the slow-hot corner sits below the top code
xtail_ref vdd sum vcasp sum terdiv_dac_source units=5
xtail vdd sum vcasp i_tail terdiv_dac_source units=6

* fixed outputs, 12 and 4 source units at 10 uA
xfixed vdd pfix vcasp i_fixed terdiv_dac_source units=12
xconv vdd pfix vcasp i_conv terdiv_dac_source units=4

* wire estimates
csum sum vss 30f $ wire estimate, tail mirror gates and five sink drains
cpfix pfix vss 20f $ wire estimate
ciref iref vss 20f $ wire estimate
.ends terdiv_dac
