zeroscale: charge current at code 0
* The charger enabled at code 0, cell at {vbat}; zs_err_pct = |I - 0.625 mA| / 0.625 mA in %,
* an offset that the endpoint fit of the INL removes.
.param code=0 en=1 rsel=0 vbat=0.6
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 en rsel charger_analog
.control
op
let ich = i(vcell)
let zs = 100*abs(ich - 0.625m)/0.625m
echo "ich_c0 = $&ich"
echo "zs_err_pct = $&zs"
.endc
.end
