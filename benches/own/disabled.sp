disabled: supply and cell currents with the charger disabled
* EN low, the reference present ({iref} = 1) or absent (0), the cell at {vbat}; averages over
* the last 10 us of a 20 us transient, cell current positive out of the cell.
.param code=15 en=0 rsel=0 vbat=1.2 iref=1
VVDD vddp 0 {vdd}
RVDD vddp vdd 0.1
VV18 v18p 0 {vdd18}
RV18 v18p vdd18 2
IREF 0 iref {10u * iref}
VREFN refn 0 1.0
RREFN refn iref 20meg
RCELL bat cell 1
VCELL cell 0 {vbat}
RTEST test testp 100
VTEST testp 0 1.0
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 en rsel charger_analog
.control
save i(vvdd) i(vcell)
tran 20n 20u
meas tran ivdd avg i(vvdd) from=10u to=20u
meas tran icell avg i(vcell) from=10u to=20u
let ivdd_ua = -ivdd * 1e6
let icell_ua = -icell * 1e6
echo "ivdd_ua = $&ivdd_ua"
echo "icell_ua = $&icell_ua"
.endc
.end
