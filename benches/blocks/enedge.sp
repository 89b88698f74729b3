enedge: charge current and well node at the enable edges
.param code=15 en=0 rsel=0 vbat=0.6
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
* EN rises at 5 us and falls at 45 us
VENP enxp 0 dc 0 pulse(0 {vdd18} 5u 2n 2n 40u 100u)
RENP enxp enx 1k
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 enx rsel charger_analog
.control
save i(vcell) v(vdd) v(xdut.xbody.xcore.vw) v(xdut.pg)
tran 1n 60u 0 2n
let ich = i(vcell)*1e3
let vwd = (v(vdd) - v(xdut.xbody.xcore.vw))*1e3
* extremes in the 1 us after each edge; VW's largest drop below VDD
meas tran kon_min min ich from=4.9u to=6u
meas tran kon_max max ich from=4.9u to=6u
meas tran koff_min min ich from=44.9u to=46u
meas tran koff_max max ich from=44.9u to=46u
meas tran vw_drop max vwd
meas tran vw_drop_on max vwd from=4.9u to=10u
meas tran vw_drop_off max vwd from=44.9u to=55u
meas tran t_vw when vwd=vw_drop_off from=44.9u to=55u
meas tran pg_min min v(xdut.pg)
let kick_on_min_ma = kon_min
let kick_on_max_ma = kon_max
let kick_off_min_ma = koff_min
let kick_off_max_ma = koff_max
let vw_drop_mv = vw_drop
let pg_min_v = pg_min
echo "kick_on_min_ma = $&kick_on_min_ma"
echo "kick_on_max_ma = $&kick_on_max_ma"
echo "kick_off_min_ma = $&kick_off_min_ma"
echo "kick_off_max_ma = $&kick_off_max_ma"
echo "vw_drop_mv = $&vw_drop_mv"
let vw_drop_on_mv = vw_drop_on
let vw_drop_off_mv = vw_drop_off
echo "vw_drop_on_mv = $&vw_drop_on_mv"
echo "vw_drop_off_mv = $&vw_drop_off_mv"
echo "pg_min_v = $&pg_min_v"
.endc
.end
