loop_low: the loop bench swept from 0.01 Hz (design aid while the locked bench starts at 10 Hz)
* charger_analog's body at {code}, cell at {vbat}, with the loop opened at the OTAOUT-PG strap
* by Middlebrook's general method (voltage and current injection, two AC runs):
*   VPRB pg otaout   the series voltage probe (run 1: 1 V AC; run 2: 0, an ammeter)
*   IPRB 0 pg        the shunt current probe  (run 1: 0; run 2: 1 A AC into pg)
*   Tv = -V(otaout)/V(pg) (run 1), Ti = -iA/iL with iA the current from otaout into pg and
*   iL = iA + 1 the current into pg's side (run 2); T = (Tv Ti - 1)/(Tv + Ti + 2).
* The strap's 1.2 ohm is left out here (it is in series with megohms). The operating point is
* the closed loop's: both probes are 0 at DC. Prints pm_deg, ugf_khz, t0_db.
.param code=0 en=1 rsel=0 vbat=0
.param vprb=1 iprb=0
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 en rsel otaout pg charger_analog_body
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
let ph0 = tph[0]
if abs(ph0) > 45
  echo "loop: the loop gain's phase at 10 Hz is $&ph0 deg, not near 0: no negative feedback"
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
