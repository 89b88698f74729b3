plot_enable: charge current after enable at codes 0 and 15, cell at 0.6 V
.param code=0 en=0 rsel=0 vbat=0.6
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
foreach n 0 15
  alterparam code = $n
  reset
  tran 20n 80u
  * enable_c<code>.dat: time, I(cell), V(EN)
  wrdata enable_c{$n}.dat i(vcell) v(enx)
  meas tran ifin find i(vcell) at=80u
  let ifinma = ifin * 1e3
  echo "ichg_end_c{$n}_ma = $&ifinma"
end
.endc
.end
