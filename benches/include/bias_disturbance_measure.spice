* The disturbance of a bias line is its largest excursion either side of its own time average
* over the window from window_start to window_end. Reads v(vbn), v(vcn), v(vbp), v(vcp) and
* v(vbcm); leaves disturbance_mv, the worst line, and disturbance_LINE_mv for each. A missing
* line or a window outside the run prints no figure.
let run_end = time[length(time) - 1]
let broken = 1
let broken = (window_start lt time[0]) or (window_end gt run_end) or (window_start ge window_end)
let disturbance_mv = 0
foreach line vbn vcn vbp vcp vbcm
  let mean_$line = -1e30
  let high_$line = -1e30
  let low_$line = 1e30
  meas tran mean_$line avg v($line) from=$&window_start to=$&window_end
  meas tran high_$line max v($line) from=$&window_start to=$&window_end
  meas tran low_$line min v($line) from=$&window_start to=$&window_end
  let broken = broken or (mean_$line lt -1e29) or (high_$line lt -1e29) or (low_$line gt 1e29)
  let this_line = 1000*max(high_$line - mean_$line, mean_$line - low_$line)
  if this_line gt disturbance_mv
    let disturbance_mv = this_line
  end
  if broken eq 0
    echo "disturbance_{$line}_mv = $&this_line"
  end
end
if broken eq 0
  echo "disturbance_mv = $&disturbance_mv"
else
  echo "bias disturbance: a line or the window is missing"
end
