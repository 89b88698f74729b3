disable: charge current as the enable falls
* EN falls at 0.2 us through a driving cell's 1 kohm with 2 ns edges, from a settled charge;
* the largest current after the edge against the current before it.
.param code=0 en=1 rsel=0 vbat=0.6
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
* the DUT's EN comes from this pulse (code_dc's static EN source is left driving nothing)
VENP enxp 0 PWL(0 {vdd18} 0.2u {vdd18} 0.202u 0)
RENP enxp enx 1k
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 enx rsel charger_analog
.control
save i(vcell)
tran 0.2n 1.2u 0 0.2n
meas tran ipre avg i(vcell) from=0.1u to=0.2u
meas tran imax max i(vcell) from=0.2u to=1.2u
meas tran iend avg i(vcell) from=1.1u to=1.2u
let off_over_pct = 100 * (imax - ipre) / ipre
let off_end_pct = 100 * iend / ipre
echo "off_over_pct = $&off_over_pct"
echo "off_end_pct = $&off_end_pct"
.endc
.end
