replica: test-pin current x 1000 against the charge current
.param code=15 en=1 rsel=1 vbat=0
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 en rsel charger_analog
.control
op
let ich = i(vcell)
let irep = i(vtest)
let err = 100*(1000*irep - ich)/ich
let ichma = ich*1e3
let irepua = irep*1e6
echo "ich_ma = $&ichma"
echo "itest_ua = $&irepua"
echo "rep_err_pct = $&err"
.endc
.end
