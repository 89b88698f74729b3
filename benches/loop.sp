loop: loop gain and phase margin of the charge-current loop
.param code=0 en=1 rsel=0 vbat=0
.param vprb=1 iprb=0
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 en rsel otaout pg charger_analog_body
* loop opened at the OTAOUT-PG strap
* Middlebrook's general method: run 1 drives the series voltage probe, Tv = -V(otaout)/V(pg);
* run 2 the shunt current probe into pg, Ti. Both are 0 at DC, so the operating point is the
* closed loop's. The strap's 1.2 ohm is left out: it is in series with megohms.
VPRB pg otaout dc 0 ac {vprb}
IPRB 0 pg dc 0 ac {iprb}
.control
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
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
* A sound loop can have its dominant pole below 1 Hz, so the sweep starts at 10 mHz; a loop
* phase far from 0 there is positive feedback, and the run fails.
let ph0 = tph[0]
if abs(ph0) > 45
  echo "loop: the loop gain's phase at 10 mHz is $&ph0 deg, not near 0: no negative feedback"
  quit 1
end
let pm = 180 + phu
let ugfk = ugf/1e3
let t0 = tdb[0]
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugfk"
echo "t0_db = $&t0"
.endc
.end
