fullscale: charge current at full scale
* charger_analog at code 15, enabled, cell at {vbat}; the operating point, with mismatch when
* the row asks for samples. Prints ichg_ma.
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
