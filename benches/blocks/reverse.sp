reverse: current from the cell and the tester with the supply gone
* charging at code 15 in test mode; the supply lost at 20 us, driven to 0 V or opened (flt = 1),
* VDD18 kept or lost with it (v18on)
.param code=15 en=1 rsel=1 vbat=1.2 flt=0 v18on=1
.param vddend = {flt > 0.5 ? vdd : 0}
.param v18end = {v18on > 0.5 ? vdd18 : 0}
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
* supply: source, 0.1 ohm, bench switch, 1 Mohm to ground at the pin
VSUP vsup 0 pwl(0 {vdd} 20u {vdd} 21u {vddend})
RSUP vsup vsw 0.1
SSUP vsw vdd ctl 0 supsw
VCTL ctl 0 pwl(0 1 20u 1 20.01u {1 - flt})
.model supsw sw vt=0.5 vh=0.1 ron=0.01 roff=1e12
RFLOAT vdd 0 1meg
V18 v18p 0 pwl(0 {vdd18} 20u {vdd18} 21u {v18end})
RV18 v18p vdd18 2
IREF 0 iref 10u
VREFN refn 0 1.0
RREFN refn iref 20meg
RCELL bat cell 1
VCELL cell 0 {vbat}
RTEST test testp 100
VTEST testp 0 1.0
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 en rsel charger_analog
.control
save i(vcell) i(vtest) v(vdd) v(xdut.xbody.xcore.vw) v(xdut.pg)
foreach fl 0 1
  foreach on 1 0
    alterparam flt = $fl
    alterparam v18on = $on
    reset
    tran 0.2u 1m 0 1u
    if $fl = 0
      set tag = vdd0
    else
      set tag = vddfl
    end
    if $on = 1
      set tag = {$tag}_v18on
    else
      set tag = {$tag}_v18off
    end
    * means over the last 100 us; currents out of the cell and into TEST are positive
    meas tran icell avg i(vcell) from=0.9m to=1m
    meas tran itest avg i(vtest) from=0.9m to=1m
    meas tran vddf find v(vdd) at=1m
    meas tran vwf find v(xdut.xbody.xcore.vw) at=1m
    meas tran pgf find v(xdut.pg) at=1m
    let rc = -1e6*icell
    let rt = -1e6*itest
    echo "rev_cell_{$tag}_ua = $&rc"
    echo "rev_test_{$tag}_ua = $&rt"
    echo "vdd_{$tag} = $&vddf"
    echo "vw_{$tag} = $&vwf"
    echo "pg_{$tag} = $&pgf"
  end
end
.endc
.end
