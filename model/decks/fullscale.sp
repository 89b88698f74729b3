model: the charger's full-scale current on transistors
* The charger enabled at code 15 with the cell at 0, 0.6 and 1.2 V, then at code 0 with the cell
* at 0.6 V; one operating point each.
.param code=15 en=1 rsel=0 vbat=0
.options method=gear klu
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/charger_analog.spice
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 en rsel charger_analog
.control
alterparam vbat = 0
reset
op
let ich = i(vcell)
echo "ichg_0v0 = $&ich"
alterparam vbat = 0.6
reset
op
let ich = i(vcell)
echo "ichg_0v6 = $&ich"
alterparam vbat = 1.2
reset
op
let ich = i(vcell)
echo "ichg_1v2 = $&ich"
alterparam code = 0
alterparam vbat = 0.6
reset
op
let ich = i(vcell)
echo "ichg_code0 = $&ich"
.endc
.end
