* both mc margins in mV and the smaller of the two
* needs: margin_high and margin_low in volts
let margin_high_mv = 1000*$margin_high
let margin_low_mv = 1000*$margin_low
let mc_margin_mv = margin_high_mv
if margin_low_mv lt margin_high_mv
  let mc_margin_mv = margin_low_mv
end
print margin_high_mv margin_low_mv mc_margin_mv
