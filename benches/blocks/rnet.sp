rnet block bench: Kelvin sense against the set and replica resistors
* 10 mA from VDDF to SNSF, 40 uA out of SET and 10 uA out of RS (full scale), as the DAC,
* the pass and the replica draw them. Prints the sense resistance seen between the Kelvin
* stars, the set/sense ratio against 250 and the replica/sense ratio against 1000 (in %),
* and the same with the two buses' resistance doubled (its effect on full scale must stay under 0.2 %).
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
