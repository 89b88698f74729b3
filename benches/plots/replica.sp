plot_replica: charge and test-pin currents at the 16 codes, cell at 0 and 1.2 V
.param code=0 en=0 rsel=1 vbat=0
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
* the DUT's EN comes from this pulse (code_dc's static EN source is left driving nothing)
VENP enxp 0 dc 0 pulse(0 {vdd18} 2u 2n 2n 1 2)
RENP enxp enx 1k
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 enx rsel charger_analog
.control
save i(vcell) i(vtest)
* each point enabled from off and averaged once settled, as in plot_codes
* results kept in the const plot, which each run leaves in place
let ich_v0 = vector(16)
let itest_v0 = vector(16)
let ich_v12 = vector(16)
let itest_v12 = vector(16)
let k = 0
while k < 16
  alterparam code = $&k
  alterparam vbat = 0
  reset
  tran 20n 50u
  meas tran iavg avg i(vcell) from=45u to=50u
  meas tran tavg avg i(vtest) from=45u to=50u
  let const.ich_v0[k] = iavg
  let const.itest_v0[k] = tavg
  alterparam vbat = 1.2
  reset
  tran 20n 50u
  meas tran iavg avg i(vcell) from=45u to=50u
  meas tran tavg avg i(vtest) from=45u to=50u
  let const.ich_v12[k] = iavg
  let const.itest_v12[k] = tavg
  let k = k + 1
end
setplot const
let codes = vector(16)
setscale codes
* replica.dat: code, I(cell) and I(TEST) at 0 V, the same at 1.2 V
wrdata replica.dat ich_v0 itest_v0 ich_v12 itest_v12
let err = 100 * (1000 * itest_v0[15] - ich_v0[15]) / ich_v0[15]
echo "rep_err_fs_v0_pct = $&err"
.endc
.end
