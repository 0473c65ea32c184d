* division checks on the converter output
save v(vdd) v(pclk)
set probe = "v(pclk)"
set periods = 16
set settle = 12
