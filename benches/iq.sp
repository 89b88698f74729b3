iq: supply current less the charge and replica currents
.param code=15 en=0 rsel=0 vbat=0.6
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
* EN raised at 5 us, as in the enable bench
VENP enxp 0 dc 0 pulse(0 {vdd18} 5u 2n 2n 1 2)
RENP enxp enx 1k
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 enx rsel charger_analog
.control
save i(vvdd) i(vcell) i(vtest)
* From a transient: a failed operating point falls back to a transient one and can leave
* latches half-way. The 10 uA reference comes from the bench, so VDD's current holds none of it.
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
