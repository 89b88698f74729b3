power_brownout: supply held at 1.0 V with everything else present
.param vbat=1.2 code=15 en=1 rsel=0
* supply up to 1.0 V in 10 us, then held there
VVDD vddp 0 PWL(0 0 10u 1.0 50u 1.0)
RVDD vddp vdd 0.1
VV18 v18p 0 {vdd18}
RV18 v18p vdd18 2
IREF 0 iref 10u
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
save i(vcell) v(xdut.xbody.enh)
tran 20n 50u
* largest |cell current| from 20 to 50 us
meas tran imax max i(vcell) from=20u to=50u
meas tran imin min i(vcell) from=20u to=50u
let icell_max_ua = max(abs(imax), abs(imin))*1e6
echo "icell_max_ua = $&icell_max_ua"
.endc
.end
