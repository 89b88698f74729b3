power_ramp: supply ramping from 0 to 3.3 V in 1 ms while enabled
.param vbat=1.2 code=15 en=1 rsel=0
* supply 0 -> 3.3 V in 1 ms, enabled throughout
VVDD vddp 0 PWL(0 0 1m 3.3 1.15m 3.3)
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
save i(vcell) v(vdd)
tran 50n 1.15m
* instantaneous extremes over the ramp and 150 us after it
meas tran imax max i(vcell)
meas tran imin min i(vcell)
meas tran ifin avg i(vcell) from=1.14m to=1.15m
let discharge_ua = max(0, -imin)*1e6
let peak_ma = imax*1e3
let final_ma = ifin*1e3
echo "discharge_ua = $&discharge_ua"
echo "peak_ma = $&peak_ma"
echo "final_ma = $&final_ma"
.endc
.end
