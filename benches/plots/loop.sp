plot_loop: loop gain and phase against frequency at codes 0 and 15, cell at 0.6 V
.param code=0 en=1 rsel=0 vbat=0.6
.param vprb=1 iprb=0
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 en rsel otaout pg charger_analog_body
* loop opened at the OTAOUT-PG strap, Middlebrook's general method as in the loop bench
VPRB pg otaout dc 0 ac {vprb}
IPRB 0 pg dc 0 ac {iprb}
.control
* The two codes are written out, not looped, so their AC runs are the plots ac1-ac2 and ac3-ac4.
* code 0
* the operating point's charge current, against plot_codes' settled one
op
let ichop = i(vcell) * 1e3
echo "ichg_op_c0_ma = $&ichop"
ac dec 20 0.01 100meg
let tv = -v(otaout)/v(pg)
alterparam vprb=0
alterparam iprb=1
reset
ac dec 20 0.01 100meg
let ia = -i(vprb)
let ti = -ia/(ia + 1)
let tv2 = ac1.tv
let tl = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
* loop_c<code>.dat: frequency, |T| in dB, phase of T in degrees
wrdata loop_c0.dat tdb tph
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let pm = 180 + phu
let ugfk = ugf/1e3
echo "pm_c0_deg = $&pm"
echo "ugf_c0_khz = $&ugfk"
* code 15
alterparam code=15
alterparam vprb=1
alterparam iprb=0
reset
op
let ichop = i(vcell) * 1e3
echo "ichg_op_c15_ma = $&ichop"
ac dec 20 0.01 100meg
let tv = -v(otaout)/v(pg)
alterparam vprb=0
alterparam iprb=1
reset
ac dec 20 0.01 100meg
let ia = -i(vprb)
let ti = -ia/(ia + 1)
let tv2 = ac3.tv
let tl = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
wrdata loop_c15.dat tdb tph
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let pm = 180 + phu
let ugfk = ugf/1e3
echo "pm_c15_deg = $&pm"
echo "ugf_c15_khz = $&ugfk"
.endc
.end
