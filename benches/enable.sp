enable: settling and overshoot of the charge current after enable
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
* settle_us and overshoot_pct: tools/measure.py enable
wrdata enable.dat i(vcell) v(enx)
.endc
.end
