* select bits from logic-level sources behind 1 kohm
vs0 sel0_drive 0 {vdd*(select - 2*floor(select/2))}
vs1 sel1_drive 0 {vdd*(floor(select/2) - 2*floor(select/4))}
vs2 sel2_drive 0 {vdd*(floor(select/4) - 2*floor(select/8))}
vs3 sel3_drive 0 {vdd*floor(select/8)}
rs0 sel0_drive sel0 1k
rs1 sel1_drive sel1 1k
rs2 sel2_drive sel2 1k
rs3 sel3_drive sel3 1k
