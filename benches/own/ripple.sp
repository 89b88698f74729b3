ripple: charge current under a sine on the supply
* 50 mV amplitude at {freq} on VDD through the fixture's 0.1 ohm, from 5 us; the current's
* average before the ripple against its average and peak-to-peak over the last four periods.
.param code=0 en=1 rsel=0 vbat=0.6 freq=1e5
.csparam code_cs = {code}
.csparam freq_cs = {freq}
VVDD vddp 0 SIN({vdd} 0.05 {freq} 5u)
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
save i(vcell)
* ten loop time constants, then four periods
let period = 1 / freq_cs
let t1 = 25u + 6 * period
let t2 = t1 + 4 * period
let tstep = period / 200
tran $&tstep $&t2 0 $&tstep
meas tran iavg0 avg i(vcell) from=1u to=5u
meas tran iavg1 avg i(vcell) from=t1 to=t2
meas tran imax max i(vcell) from=t1 to=t2
meas tran imin min i(vcell) from=t1 to=t2
let iset = (code_cs + 1) * 0.625m
let ripple_pp_pct = 100 * (imax - imin) / iset
let ripple_avg_pct = 100 * abs(iavg1 - iavg0) / iavg0
echo "ripple_pp_pct = $&ripple_pp_pct"
echo "ripple_avg_pct = $&ripple_avg_pct"
.endc
.end
