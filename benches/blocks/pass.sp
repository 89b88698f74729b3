pass block bench: replica accuracy and pass headroom with an ideal stand-in for the OTA
* rnet + pass, with a bench-only VCVS (gain 1e5, 0-VDD clamp) in the OTA's place forcing
* V(K) - V(SNSK) = Iset x Rset; the set current is an ideal sink. The SNSF-PS wiring (0.041 ohm)
* is added as in charger_analog. Prints the replica error (1000 I(TEST) vs Ichg, %) at codes 0
* and 15 with the cell at 0 and 1.2 V, the full-scale current and the PG level at full scale.
.param iset=40u vbat=0
VDDF vddf 0 {vdd}
ISET set 0 {iset}
RWSNS snsf ps sky130_fd_pr__res_generic_m5 w=40 l=60
XR vddf snsf k snsk set rs rnet
XP ps rs pg bat test det rselh rselhb vw vddf 0 pass
* bench-only ideal amplifier: pg = clamp(1e5 (V(set) - V(snsk)) + vdd/2, 0, vdd)
BAMP pg 0 v = max(0, min({vdd}, 1e5*(v(set) - v(snsk)) + {vdd}/2))
VRH rselh 0 {vdd}
VRHB rselhb 0 0
RDET det 0 10meg
RCELL bat cell 1
VCELL cell 0 {vbat}
RTEST test testp 100
VTEST testp 0 1.0
.control
foreach vb 0 1.2
  foreach is 2.5e-6 40e-6
    alterparam vbat = $vb
    alterparam iset = $is
    reset
    op
    let ich = i(vcell)
    let err = 100*(1000*i(vtest) - ich)/ich
    let vsgp = v(ps) - v(pg)
    let ichm = ich*1e3
    echo "vbat $vb iset $is: ich_ma = $&ichm rep_err = $&err vsg = $&vsgp"
  end
end
.endc
.end
