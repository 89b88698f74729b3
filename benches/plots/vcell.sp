plot_vcell: charge current against cell voltage, 0 to 3.6 V, codes 0, 7, 15, VDD 3.0 and 3.3 V
.param code=0 en=0 rsel=0 vbat=0
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
* cell, 1 ohm as in the fixture, ramped from 40 us to 3.6 V at 940 us and held to 1040 us
* 4 mV/us is slow against the loop (it settles in ~15 us). A DC sweep here hopped between
* operating points from one step to the next (code 0 up to 1.9 % low).
RCELLR batr cellr 1
VCELLR cellr 0 pwl(0 0 40u 0 940u 3.6 1040u 3.6)
* the DUT's EN comes from this pulse (code_dc's static EN source is left driving nothing)
VENP enxp 0 dc 0 pulse(0 {vdd18} 2u 2n 2n 1 2)
RENP enxp enx 1k
XDUT vdd 0 vdd18 batr test iref c0 c1 c2 c3 enx rsel charger_analog
.control
save i(vcellr) v(cellr)
* vcell_c<code>_vdd<supply>.dat: time, I(cell), V(cell)
foreach sup 3.0 3.3
  foreach n 0 7 15
    alterparam vdd = $sup
    alterparam code = $n
    reset
    tran 0.1u 1040u
    wrdata vcell_c{$n}_vdd{$sup}.dat i(vcellr) v(cellr)
    meas tran iend find i(vcellr) at=1040u
    let iendua = iend * 1e6
    * the held end, free of the ramp's C dV/dt (~0.25 uA)
    echo "ichg_hold_ua = $&iendua"
  end
end
.endc
.end
