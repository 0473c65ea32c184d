* an operating point that fails falls back to a transient of 2 ns in 10 ps steps, because the
* default of 10 us did not end within the 30-minute time-out of the divider deck at ff_cold
optran 1 1 1 10p 2n 0

* division checks on the prescaler clock inside the divider
save v(vdd) v(xdut.pclk) v(fout) v(sel0) v(sel1) v(sel2) v(sel3)
set probe = "v(xdut.pclk)"
set periods = 16
set settle = 12
