* worse (larger) of the two least amplitudes by4 and by5, in mV
let worst_mv = 1000*$by4
if $by5 gt $by4
  let worst_mv = 1000*$by5
end
print worst_mv
