* mean current drawn from the generator's supply vtone and from vrefp, from_time to to_time
let ivddt = 1
let iref = 1
meas tran ivddt avg i(vtone) from=$&from_time to=$&to_time
meas tran iref avg i(vrefp) from=$&from_time to=$&to_time
let i_on = -ivddt*1e6
let iref_on = -iref*1e6
echo "i_on_ua = $&i_on"
echo "iref_on_ua = $&iref_on"
