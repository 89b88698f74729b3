iq: supply current less the charge and replica currents
* charger_analog at code 15, cell at {vbat}, EN raised at 5 us (as in enable), RSEL off; from a
* transient, never an operating point: iq_ua = mean over 60-70 us of
* I(VDD) - I(BAT) - I(TEST). The 10 uA reference comes from the bench, not from VDD.
.param code=15 en=0 rsel=0 vbat=0.6
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
VENP enxp 0 dc 0 pulse(0 {vdd18} 5u 2n 2n 1 2)
RENP enxp enx 1k
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 enx rsel charger_analog
.control
save i(vvdd) i(vcell) i(vtest)
tran 20n 70u
let iq = -i(vvdd) - i(vcell) - i(vtest)
meas tran iqavg avg iq from=60u to=70u
meas tran ichavg avg i(vcell) from=60u to=70u
let iqu = iqavg*1e6
let ichm = ichavg*1e3
echo "ich_ma = $&ichm"
echo "iq_ua = $&iqu"
.endc
.end
