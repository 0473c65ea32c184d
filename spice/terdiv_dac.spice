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

.subckt terdiv_dac vdd vss iref code0 code1 code2 code3 hold4 i_tail i_fixed i_conv

* reference diode, four sink units
xref_cascode iref iref ref_mid vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ 4 x sink cascode
xref_mirror ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45 $ 4 x sink mirror

* converter bias gate, 10 uA
xfix_sink vdd vss iref vdd vss pfix terdiv_dac_sink units=4
xfix_ref vdd pfix vcasp pfix terdiv_dac_source units=1

* pmos cascode bias
xvcasp_sink vdd vss iref vdd vss vcasp terdiv_dac_sink units=1
xvcasp vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the source mirrors at 0.3 to 0.45 V vsd over corners

* unit current rising with temperature, from two widlar stages on the reference gate
* one stage alone rises at most 1.33 times from -40 to 125 C, so a nearly flat stage is
* subtracted from twice the rising one, and as both scale with res_high_po the ratio holds
* at every resistor corner
xrise_cascode rise_ref iref rise_mid vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86 $ wide, keeps 0.1 V across xrise at ss and -40 C
xrise rise_mid iref rise_source vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ weak inversion, 11 uA at 27 C
xrise_res1 rise_source rise_split vss sky130_fd_pr__res_high_po w=0.69 l=16.44 $ 17 kohm as two segments interleaved with xflat_res; each segment adds a contact head, hence 16.44 and not 17
xrise_res2 rise_split vss vss sky130_fd_pr__res_high_po w=0.69 l=16.44
xrise_ref vdd rise_ref vcasp rise_ref terdiv_dac_source units=1
xrise_out vdd rise_ref vcasp nunit terdiv_dac_source units=2 $ twice the rising current into the unit diode
xflat nunit iref flat_source vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ lvt at l=2, rises 6 % from -40 to 125 C
xflat_res1 flat_source flat_split vss sky130_fd_pr__res_high_po w=0.69 l=19.44 $ 20 kohm, 9.3 uA at -40 C against 19.4 uA from xrise_out
xflat_res2 flat_split vss vss sky130_fd_pr__res_high_po w=0.69 l=19.44

* unit diode, four sink units, 2.5 uA a unit at -40 C
xunit_cascode nunit nunit unit_mid vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ equal to the reference diode
xunit_mirror unit_mid nunit vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45

* code and hold inverters
xinv0 vdd vss code0 code0_b terdiv_dac_inverter
xinv1 vdd vss code1 code1_b terdiv_dac_inverter
xinv2 vdd vss code2 code2_b terdiv_dac_inverter
xinv3 vdd vss code3 code3_b terdiv_dac_inverter
xinv_hold vdd vss hold4 hold4_b terdiv_dac_inverter

* code-weighted sinks on a base of 12 units
xbase vdd vss nunit vdd vss sum terdiv_dac_sink units=12
xbit0 vdd vss nunit code0 code0_b sum terdiv_dac_sink units=1
xbit1 vdd vss nunit code1 code1_b sum terdiv_dac_sink units=2
xbit2 vdd vss nunit code2 code2_b sum terdiv_dac_sink units=4
xbit3 vdd vss nunit code3 code3_b sum terdiv_dac_sink units=8

* tail mirror 6:6, one output unit switched off while hold4 is high
* 6:6 rather than 5:6 puts the drawn core's calibrated code near the middle of the range
xtail_ref vdd sum vcasp sum terdiv_dac_source units=6
xtail vdd sum vcasp i_tail terdiv_dac_source units=5
xderate vdd sum vcasp derate terdiv_dac_source units=1
xpass_n derate hold4_b i_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ transmission gate, i_tail sits near 0.8 V at ss and -40 C
xpass_p i_tail hold4 derate vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xdrop derate hold4 spill vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ matches xpass_n
xspill spill spill vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the idle unit near the i_tail level

* input stage bias from a copy of the flat widlar stage, so that i_fixed scales as 1 / R of the
* res_high_po loads and the input stage gain holds at low passives and 125 C
xfix_flat fixed_ref iref fixed_source vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ equal to xflat
xfix_res1 fixed_source fixed_split vss sky130_fd_pr__res_high_po w=0.69 l=19.44 $ equal to xflat_res
xfix_res2 fixed_split vss vss sky130_fd_pr__res_high_po w=0.69 l=19.44
xfixed_ref vdd fixed_ref vcasp fixed_ref terdiv_dac_source units=1

* fixed outputs, 12 units of the flat current and 4 of 10 uA
xfixed vdd fixed_ref vcasp i_fixed terdiv_dac_source units=12
xconv vdd pfix vcasp i_conv terdiv_dac_source units=4

.ends terdiv_dac
