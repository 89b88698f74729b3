enable: settling and overshoot of the charge current after enable
* charger_analog at {code}, cell at {vbat}. EN rises at 10 us from the 1.8 V logic through
* 1 kohm with 2 ns edges, through the level shifter and guard like the pin's own path; the
* charge current is recorded to 80 us and tools/measure.py enable finds, from the EN edge, the
* time after which it stays within 1 % of its final value (settle_us) and its overshoot over
* that value (overshoot_pct).
.param code=0 en=0 rsel=0 vbat=0
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
* the DUT's EN comes from this pulse (code_dc's static EN source is left driving nothing)
VENP enxp 0 dc 0 pulse(0 {vdd18} 10u 2n 2n 1 2)
RENP enxp enx 1k
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 enx rsel charger_analog
.control
save i(vcell) v(enx)
tran 20n 80u
wrdata enable.dat i(vcell) v(enx)
.endc
.end
