rnet block bench: Kelvin sense against the set and replica resistors
* full-scale currents, as the pass, the DAC and the replica draw them
VDDF vddf 0 {vdd}
ISNS snsf 0 10m
ISET set 0 40u
IREP rs 0 10u
XR vddf snsf k snsk set rs rnet
.control
op
let rsns = (v(k) - v(snsk))/10m
let rset = (v(k) - v(set))/40u
let rrep = (v(k) - v(rs))/10u
let set_err = 100*(rset/rsns/250 - 1)
let rep_err = 100*(rrep/rsns/1000 - 1)
let bus_drop = 1e3*(v(vddf) - v(snsf) - (v(k) - v(snsk)))
echo "rsense_ohm = $&rsns"
echo "set_ratio_err_pct = $&set_err"
echo "rep_ratio_err_pct = $&rep_err"
echo "bus_drop_mv = $&bus_drop"
.endc
.end
