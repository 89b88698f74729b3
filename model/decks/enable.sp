model: the charger's enable on transistors
* EN rises at 10 us through the bench's source impedance, the cell at 0.6 V; the model bench
* gives the code.
.param en=0 rsel=0 vbat=0.6
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/charger_analog.spice
VENP enxp 0 dc 0 pulse(0 {vdd18} 10u 2n 2n 1 2)
RENP enxp enx 1k
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 enx rsel charger_analog
.control
save i(vcell) v(enx)
tran 20n 80u
wrdata enable.dat i(vcell) v(enx)
.endc
.end
