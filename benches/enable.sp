enable: settling and overshoot of the charge current after enable
.param code=0 en=0 rsel=0 vbat=0
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
* the DUT's EN comes from this pulse (code_dc's static EN source is left driving nothing)
VENP enxp 0 dc 0 pulse(0 {vdd18} 5u 2n 2n 1 2)
RENP enxp enx 1k
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 enx rsel charger_analog
.control
save i(vcell) v(enx)
* The operating point is the disabled charger settled, but the first microseconds of a transient
* still move it: an edge at 2 us read settling 0.07 us shorter than at 5 or 10 us. 30 us after
* the edge the current is within 0.01 % of its value 70 us after it.
let stop = 35u
* Steps up to 50 ns read settling within 0.04 us of 20 ns steps at the four corners.
tran 20n $&stop 0 50n
* settle_us and overshoot_pct: tools/measure.py enable, which fails a record short of stop_us
let stop_us = stop*1e6
echo "stop_us = $&stop_us"
wrdata enable.dat i(vcell) v(enx)
.endc
.end
