reconnect: charge current and PG when the cell is opened while charging, then reconnected
.param code=15 en=0 rsel=0 vbat=0.6
.param topen=40u tclose=140u
* the fixture's sources, the cell's lead through a switch
VVDD vddp 0 {vdd}
RVDD vddp vdd 0.1
VV18 v18p 0 {vdd18}
RV18 v18p vdd18 2
IREF 0 iref 10u
VREFN refn 0 1.0
RREFN refn iref 20meg
RCELL bat cellsw 1
* cell opened at 40 us for 100 us; a bench stand-in outside the product circuit
* The switch changes state at once, whatever its control's 10 ns edges.
SCELL cellsw cell swc 0 cellswitch
VCELL cell 0 {vbat}
VSWC swc 0 pwl(0 1 {topen} 1 {topen+10n} 0 {tclose} 0 {tclose+10n} 1)
.model cellswitch sw vt=0.5 vh=0.1 ron=1m roff=1meg
RTEST test testp 100
VTEST testp 0 1.0
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
* EN raised at 5 us, as in the enable bench
VENP enxp 0 dc 0 pulse(0 {vdd18} 5u 2n 2n 1 2)
RENP enxp enx 1k
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 enx rsel charger_analog
.control
save i(vcell) i(vvdd) v(xdut.pg) v(bat)
tran 10n 220u 0 20n
let ich = i(vcell)
meas tran ich_set avg ich from=30u to=40u
meas tran ich_end avg ich from=210u to=220u
meas tran ipk max ich from=140u to=220u
let isup = -i(vvdd)
meas tran isup_pk max isup from=140u to=220u
meas tran isup_set avg isup from=30u to=40u
meas tran pg_min min v(xdut.pg)
meas tran i10n find ich at=140.01u
meas tran i100n find ich at=140.1u
meas tran i1u find ich at=141u
meas tran t_hi when ich=10.5m fall=last from=140u
let m = v(xdut.pg) lt -0.3
meas tran t_neg integ m from=140u to=220u
meas tran pg_open find v(xdut.pg) at=139.9u
let err = abs(ich/ich_end - 1)
meas tran t_last when err=0.01 cross=last from=140u
* ipk_ma: the supply's peak less its quiescent current (the pass's surge and the sense side's
* discharge); icell_pk_ma adds the pass drain's own capacitance discharging through 1 ohm
let icell_pk_ma = ipk*1e3
let ipk_ma = (isup_pk - isup_set + ich_set)*1e3
let ich_ma = ich_end*1e3
let ich_before_ma = ich_set*1e3
let t_back_us = (t_last - 140u)*1e6
let pg_min_v = pg_min
let pg_open_v = pg_open
echo "ipk_ma = $&ipk_ma"
echo "icell_pk_ma = $&icell_pk_ma"
echo "pg_min_v = $&pg_min_v"
echo "pg_open_v = $&pg_open_v"
echo "ich_before_ma = $&ich_before_ma"
echo "ich_ma = $&ich_ma"
echo "t_back_us = $&t_back_us"
let ich_10ns_ma = i10n*1e3
let ich_100ns_ma = i100n*1e3
let ich_1us_ma = i1u*1e3
let t_over_us = (t_hi - 140u)*1e6
let t_pg_neg_ns = t_neg*1e9
echo "ich_10ns_ma = $&ich_10ns_ma"
echo "ich_100ns_ma = $&ich_100ns_ma"
echo "ich_1us_ma = $&ich_1us_ma"
echo "t_over_us = $&t_over_us"
echo "t_pg_neg_ns = $&t_pg_neg_ns"
wrdata reconnect.dat ich v(xdut.pg) v(bat) isup
.endc
.end
