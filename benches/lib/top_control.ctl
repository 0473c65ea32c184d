* division checks on the prescaler clock inside the divider
save v(vdd) v(xdut.pclk) v(fout) v(sel0) v(sel1) v(sel2) v(sel3)
set probe = "v(xdut.pclk)"
set periods = 16
set settle = 12
