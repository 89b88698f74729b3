plot_linereg: full-scale current against the supply, 3.0 to 3.6 V, cell at 0, 0.6 and 1.2 V
.param code=15 en=0 rsel=0 vbat=0
.param vsup=3.0
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
* supply, 3.0 to 3.6 V in 0.1 V steps
VSUP vsupp 0 {vsup}
RSUP vsupp vsup 0.1
* the DUT's EN comes from this pulse (code_dc's static EN source is left driving nothing)
VENP enxp 0 dc 0 pulse(0 {vdd18} 2u 2n 2n 1 2)
RENP enxp enx 1k
XDUT vsup 0 vdd18 bat test iref c0 c1 c2 c3 enx rsel charger_analog
.control
save i(vcell)
* each point enabled from off and averaged once settled, as in plot_codes
* results kept in the const plot, which each run leaves in place
let ich_v0 = vector(7)
let ich_v06 = vector(7)
let ich_v12 = vector(7)
let k = 0
while k < 7
  let s = 3.0 + 0.1 * k
  alterparam vsup = $&s
  alterparam vbat = 0
  reset
  tran 20n 50u
  meas tran iavg avg i(vcell) from=45u to=50u
  let const.ich_v0[k] = iavg
  alterparam vbat = 0.6
  reset
  tran 20n 50u
  meas tran iavg avg i(vcell) from=45u to=50u
  let const.ich_v06[k] = iavg
  alterparam vbat = 1.2
  reset
  tran 20n 50u
  meas tran iavg avg i(vcell) from=45u to=50u
  let const.ich_v12[k] = iavg
  let k = k + 1
end
setplot const
let supply = 3.0 + 0.1 * vector(7)
setscale supply
* linereg.dat: supply, I(cell) at 0, 0.6 and 1.2 V
wrdata linereg.dat ich_v0 ich_v06 ich_v12
let d0 = 100 * abs(ich_v0[6] - ich_v0[0]) / 10m
let d06 = 100 * abs(ich_v06[6] - ich_v06[0]) / 10m
let d12 = 100 * abs(ich_v12[6] - ich_v12[0]) / 10m
echo "dfs_v0_pct = $&d0"
echo "dfs_v06_pct = $&d06"
echo "dfs_v12_pct = $&d12"
.endc
.end
