power_reconnect: cell opened for 100 us while charging, then reconnected
.param vbat=0.6 code=15 en=1 rsel=0
VVDD vddp 0 {vdd}
RVDD vddp vdd 0.1
VV18 v18p 0 {vdd18}
RV18 v18p vdd18 2
IREF 0 iref 10u
VREFN refn 0 1.0
RREFN refn iref 20meg
* the cell's lead opens at 40 us and closes at 140 us, a 1 Mohm bench switch
VLEAD lead 0 PWL(0 1 40u 1 40.01u 0 140u 0 140.01u 1)
VEVT evt 0 PWL(0 0 140u 0 140.01u 1)
SLEAD bat batl lead 0 leadsw
.model leadsw sw vt=0.5 vh=0 ron=1m roff=1meg
RCELL batl cell 1
VCELL cell 0 {vbat}
RTEST test testp 100
VTEST testp 0 1.0
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 en rsel charger_analog
.control
save i(vcell) i(vvdd) v(evt) v(xdut.pg)
* 100 ns operating-point steps: with 500 ns the reconnection peak reads another value.
optran 0 0 0 100n 50u 0
let stop = 200u
tran 20n $&stop
meas tran pg_min_v min v(xdut.pg) from=1u to=200u
* The cell's peak includes the pin's own capacitance discharging from the supply level; the
* supply's peak is the pass's surge. settle_us: tools/measure.py step.
meas tran imax max i(vcell) from=140u to=200u
let peak_ma = imax*1e3
meas tran isup min i(vvdd) from=140u to=200u
let supply_peak_ma = -isup*1e3
echo "pg_min_v = $&pg_min_v"
echo "peak_ma = $&peak_ma"
echo "supply_peak_ma = $&supply_peak_ma"
let stop_us = stop*1e6
echo "stop_us = $&stop_us"
wrdata step.dat i(vcell) v(evt)
.endc
.end
