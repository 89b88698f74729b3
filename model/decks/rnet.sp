model: set, sense and replica resistors
* Full-scale currents: 10 mA through the sense array, 40 uA out of SET, 10 uA out of RS.
VDDF vddf 0 {vdd}
ISNS snsf 0 10m
ISET set 0 40u
IREP rs 0 10u
XR vddf snsf k snsk set rs rnet
.control
op
let rsense = (v(k) - v(snsk))/10m
let rset = (v(k) - v(set))/40u
let rrep = (v(k) - v(rs))/10u
echo "rsense = $&rsense"
echo "rset = $&rset"
echo "rrep = $&rrep"
.endc
.end
