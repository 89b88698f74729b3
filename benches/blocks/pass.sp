pass block bench: replica accuracy, headroom and gate capacitance
.param iset=40u vbat=0
* rnet and pass, the set current an ideal sink
VVDD vdd 0 {vdd}
ISET set 0 {iset}
* wiring as in charger_analog
.include build/extracted/wiring.spice
Xwiring vdd vddf snsf ps batc bat core_wiring
XR vddf snsf k snsk set rs rnet
XP ps rs pg batc test det rselh rselhb enh vw vddf 0 pass
* bench-only ideal amplifier in the OTA's place
BAMP pg 0 v = max(0, min({vdd}, 1e5*(v(set) - v(snsk)) + {vdd}/2))
VRH rselh 0 {vdd}
VRHB rselhb 0 0
VENH enh 0 {vdd}
RDET det 0 10meg
* cell and tester
RCELL bat cell 1
VCELL cell 0 {vbat}
RTEST test testp 100
VTEST testp 0 1.0
.control
foreach vb 0 1.2
  foreach code 0 15
    if $code = 0
      alterparam iset = 2.5e-6
    else
      alterparam iset = 40e-6
    end
    alterparam vbat = $vb
    reset
    op
    let ich = i(vcell)
    let err = 100*(1000*i(vtest) - ich)/ich
    * pass inner drain less the replica's inner drain
    let dinner = 1000*(v(xp.inner) - v(xp.replica_inner))
    if $vb = 0
      set tag = v0
    else
      set tag = v12
    end
    echo "rep_c{$code}_{$tag} = $&err"
    echo "dinner_c{$code}_{$tag}_mv = $&dinner"
    if $vb = 1.2
      * gate capacitance on PG: pass, replica, detector, pull-up
      let cpg = 10*@m.xp.xp1.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xp.xr1.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xp.xd1.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xp.xpu.msky130_fd_pr__pfet_g5v0d10v5[cdd]
      let cpgp = cpg*1e12
      echo "cpg_c{$code}_pf = $&cpgp"
    end
    if $vb = 1.2
      if $code = 15
        let ichm = ich*1e3
        * VSD less vdsat of the pass and of its cascode (> 0: saturated)
        let vsdm = v(ps) - v(xp.inner) - @m.xp.xp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
        let casm = v(xp.inner) - v(batc) - @m.xp.xc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
        echo "ich_c15_v12_ma = $&ichm"
        echo "pg_c15_v12 = $&v(pg)"
        echo "vsd_margin_c15_v12 = $&vsdm"
        echo "cas_margin_c15_v12 = $&casm"
      end
    end
  end
end
.endc
.end
