core_dc: charge current of the drawn core alone at codes 0 and 15
.param code=15
* supply
VVDD vddp 0 {vdd}
RVDD vddp vdd 0.1
* the core, its 10 mA ports joined as in charger_analog
XDUT vdd vddf snsf ps batc 0 set test otaout pg enh enhb rselh rselhb ibota core
* 10 mA wiring and the strap, as in charger_analog
.include build/extracted/wiring.spice
Xwiring vdd vddf snsf ps batc bat core_wiring
RSTRAP otaout pg sky130_fd_pr__res_generic_m2 w=1 l=10
* cell
RCELL bat cell 1
VCELL cell 0 0.6
* set current and amplifier bias, the DAC's place
ISET set 0 {(code + 1) * 2.5u}
IIB ibota 0 10u
* static logic levels through a driver's resistance
VHI hi 0 {vdd}
RENH hi enh 1k
RENHB enhb 0 1k
RRSL rselh 0 1k
RRSLB hi rselhb 1k
* tester
RTEST test testp 100
VTEST testp 0 1.0
.control
foreach n 0 15
  alterparam code = $n
  reset
  op
  let ich = i(vcell) * 1e3
  let err = (ich / (($n + 1) * 0.625) - 1) * 100
  echo "ichg_ma_code$n = $&ich"
  echo "ichg_err_pct = $&err"
end
.endc
.end
