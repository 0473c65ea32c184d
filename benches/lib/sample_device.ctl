* mismatch draw of one device against its value in the first transient of this run
* the first value is kept as text of six digits, hence the relative tolerance of 1e-4
* needs: sample_probe (an instance parameter) where the deck draws mismatch; sets sample_moved
if $?sample_probe
  let sample_value = $sample_probe
  if $?sample_first
    if abs(sample_value - $sample_first) gt 1e-4*abs($sample_first) + 1e-9
      set sample_moved = 1
    end
  else
    set sample_first = "$&sample_value"
    echo "sample device draw $sample_first"
  end
end
