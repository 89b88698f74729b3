pass_reverse: the pass block's own reverse current with the supply gone
* rnet + pass alone (no OTA on PG, so only the pass block holds it), cell at 1.2 V through 1 ohm
* and the 0.41 ohm route, TEST held at 1.0 V through 100 ohm. At 20 us VDD is driven to 0 V through
* 0.1 ohm (1 us fall), or opened, left floating on 1 Mohm to ground. ENH and RSELH come from a bench-only source at 0 (the
* guard's lockout) or at VDD (the highest they can be). Means over the last 100 us of 1 ms:
*   prev_cell_<case>_ua   current out of the cell (positive = discharge)
*   prev_test_<case>_ua   current out of the tester into TEST
*   pvw_<case>, ppg_<case>, pvdd_<case>   final levels
* case: vdd0 or vddfl, then enlo (ENH at 0) or envdd (ENH at VDD).
.param vbat=1.2 flt=0 lvl=0
VSUP vsup 0 pwl(0 {vdd} 20u {vdd} 21u 0)
RSUP vsup vsw 0.1
SSUP vsw vdd ctl 0 supsw
VCTL ctl 0 pwl(0 1 20u 1 20.01u {1 - flt})
.model supsw sw vt=0.5 vh=0.1 ron=0.01 roff=1e12
RFLOAT vdd 0 1meg
RWVDD vdd vddf sky130_fd_pr__res_generic_m5 w=20 l=300
RWSNS snsf ps sky130_fd_pr__res_generic_m5 w=40 l=60
XR vddf snsf k snsk set rs rnet
* the DAC's set sink is off with the supply gone: SET hangs on Rset alone
XP ps rs pg batc test det rselh rselhb enh vw vdd 0 pass
RWBAT batc bat sky130_fd_pr__res_generic_m5 w=20 l=300
BENH enh 0 v = {lvl}*v(vdd)
BRSH rselh 0 v = {lvl}*v(vdd)
BRSHB rselhb 0 v = {1 - lvl}*v(vdd)
RDET det 0 10meg
RCELL bat cell 1
VCELL cell 0 {vbat}
RTEST test testp 100
VTEST testp 0 1.0
.control
save i(vcell) i(vtest) v(vdd) v(vw) v(pg)
foreach fl 0 1
  foreach lv 0 1
    alterparam flt = $fl
    alterparam lvl = $lv
    reset
    tran 1u 1m 0 5u
    if $fl = 0
      set tag = vdd0
    else
      set tag = vddfl
    end
    if $lv = 0
      set tag = {$tag}_enlo
    else
      set tag = {$tag}_envdd
    end
    meas tran icell avg i(vcell) from=0.9m to=1m
    meas tran itest avg i(vtest) from=0.9m to=1m
    meas tran vddf find v(vdd) at=1m
    meas tran vwf find v(vw) at=1m
    meas tran pgf find v(pg) at=1m
    let rc = -1e6*icell
    let rt = -1e6*itest
    echo "prev_cell_{$tag}_ua = $&rc"
    echo "prev_test_{$tag}_ua = $&rt"
    echo "pvdd_{$tag} = $&vddf"
    echo "pvw_{$tag} = $&vwf"
    echo "ppg_{$tag} = $&pgf"
  end
end
.endc
.end
