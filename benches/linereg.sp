linereg: change of full scale from a 3.0 V to a 3.6 V supply
.param code=15 en=1 rsel=0 vbat=0
.param vsup=3.0
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
* supply, at 3.0 V and then at 3.6 V
VSUP vsupp 0 {vsup}
RSUP vsupp vsup 0.1
XDUT vsup 0 vdd18 bat test iref c0 c1 c2 c3 en rsel charger_analog
.control
op
let ilo = i(vcell)
echo "ich_vlo = $&ilo"
alterparam vsup=3.6
reset
op
let ihi = i(vcell)
echo "ich_vhi = $&ihi"
* dfs_pct, the change's magnitude in % of 10 mA: tools/measure.py linereg
.endc
.end
