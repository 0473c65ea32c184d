* input periods between successive rising edges of fout after t_from, less an expected count
* needs: t_in, t_from, skip (rising edges passed over), frames, figure, less; prints the figure once a period
* a period that the run does not close prints as zero input periods less the expected count, so a
* short run fails its row instead of being judged on the periods it has
let threshold = 0.5*v(vdd)[0]
let edge_index = $skip + 1
let t_last = -1
let periods_seen = 0
while edge_index le $skip + $frames + 1
  let t_edge = -1
  meas tran t_edge when v(fout)=$&threshold rise=$&edge_index td=$t_from
  if t_edge lt 0
    echo "fout has fewer than $&edge_index rising edges after $t_from s"
    break
  end
  if t_last ge 0
    let $figure = (t_edge - t_last)/$t_in - $less
    print $figure
    let periods_seen = periods_seen + 1
  end
  let t_last = t_edge
  let edge_index = edge_index + 1
end
while periods_seen lt $frames
  let $figure = 0 - $less
  print $figure
  let periods_seen = periods_seen + 1
end
