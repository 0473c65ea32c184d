* supply, input behind 100 ohm, reference current and code
.param code=7 freq=2.7e9 amp=0.2 held=1 derated=0

vdd vdd 0 {vdd}
vs src 0 sin(0 {amp} {freq})
rs src fin 100
iref vdd iref 10u

* code bits from logic-level sources behind 1 kohm
vc0 code0_drive 0 {vdd*(code - 2*floor(code/2))}
vc1 code1_drive 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 code2_drive 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 code3_drive 0 {vdd*floor(code/8)}
rc0 code0_drive code0 1k
rc1 code1_drive code1 1k
rc2 code2_drive code2 1k
rc3 code3_drive code3 1k
