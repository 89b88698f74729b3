pass_reverse: the pass block's own reverse current with the supply gone
.param vbat=1.2 flt=0 lvl=0
* supply driven to 0 V at 20 us, or opened onto 1 Mohm (flt = 1)
VSUP vsup 0 pwl(0 {vdd} 20u {vdd} 21u 0)
RSUP vsup vsw 0.1
SSUP vsw vdd ctl 0 supsw
VCTL ctl 0 pwl(0 1 20u 1 20.01u {1 - flt})
.model supsw sw vt=0.5 vh=0.1 ron=0.01 roff=1e12
RFLOAT vdd 0 1meg
* wiring as in charger_analog
.include build/extracted/wiring.spice
Xwiring vdd vddf snsf ps batc bat core_wiring
XR vddf snsf k snsk set rs rnet
* the DAC's set sink is off with the supply gone: SET hangs on Rset alone
* no OTA on PG: only the pass block holds it
XP ps rs pg batc test det rselh rselhb enh vw vdd 0 pass
* ENH and RSELH at 0 (the guard's lockout) or at VDD (lvl = 1), the highest they can be
BENH enh 0 v = {lvl}*v(vdd)
BRSH rselh 0 v = {lvl}*v(vdd)
BRSHB rselhb 0 v = {1 - lvl}*v(vdd)
RDET det 0 10meg
* cell and tester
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
    * means over the last 100 us; currents out of the cell and into TEST are positive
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
