fullscale: charge current at full scale
.param code=15 en=1 rsel=0 vbat=0
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 en rsel charger_analog
.control
op
let ich = i(vcell)*1e3
echo "ichg_ma = $&ich"
.endc
.end
