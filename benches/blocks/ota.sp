ota block bench: error amplifier into the pass gate; gain, UGF, PM, CMRR, PSRR, swing, Iq, enable and boost

* Ideal L, C and B-sources appear in this bench only, never in the cell.
.param rset=6.25k rsns=25 vbatd=1.0 vset0=0.015625 vsetfs=0.25
.param tw=5n ten=1u

* ---- common supplies and static enables (level-shifter outputs through 2 kohm) ----
VDDM  vddm 0 {vdd}
VENH  enh_s 0 {vdd}
VENHB enhb_s 0 0
RENH  enh_s enh 2k
RENHB enhb_s enhb 2k

* ---- XA: full-scale operating point (DC loop through the pass, open for AC) ----
VDDA  vdda vddm dc 0 ac 0
VINPA inpa_s vddm dc {-vsetfs} ac 0
RINPA inpa_s inpa {rset}
RSA   vddm psa {rsns}
LFA   psa inna 1e12
CFA   inna cma 1e6
VCMA  cma 0 dc 0 ac 0
* bias: a 10 uA sink with 30 Mohm across it
IBA   iba 0 10u
RIBA  iba 0 30meg
VBATA bata 0 {vbatd}
XA    inpa inna pga deta iba enh enhb vdda vdda 0 ota
* pass stand-in: 1000 unit fingers W=10 L=10, drain at the cell's 1.0 V; detector one more unit
XPA1  bata pga psa vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPA2  bata pga psa vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPA3  bata pga psa vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPA4  bata pga psa vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPA5  bata pga psa vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPA6  bata pga psa vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPA7  bata pga psa vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPA8  bata pga psa vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPA9  bata pga psa vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPA10 bata pga psa vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XDA   deta pga psa vddm sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10 ad=6 as=6 pd=21.2 ps=21.2

* ---- XB: code-0 operating point, same circuit ----
VINPB inpb_s vddm dc {-vset0} ac 0
RINPB inpb_s inpb {rset}
RSB   vddm psb {rsns}
LFB   psb innb 1e12
CFB   innb 0 1e6
IBB   ibb 0 10u
RIBB  ibb 0 30meg
VBATB batb 0 {vbatd}
XB    inpb innb pgb detb ibb enh enhb vddm vddm 0 ota
XPB1  batb pgb psb vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPB2  batb pgb psb vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPB3  batb pgb psb vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPB4  batb pgb psb vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPB5  batb pgb psb vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPB6  batb pgb psb vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPB7  batb pgb psb vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPB8  batb pgb psb vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPB9  batb pgb psb vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPB10 batb pgb psb vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XDB   detb pgb psb vddm sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10 ad=6 as=6 pd=21.2 ps=21.2

* ---- XC: output swing with gain (OUT forced to VSET by an ideal DC loop) ----
VINPC inpc_s vddm dc -0.13 ac 0
RINPC inpc_s inpc {rset}
VSETC vsetc 0 1.5
BFC   nfc 0 v = v(inpc) + v(outc) - v(vsetc)
LFC   nfc innc 1e12
CFC   innc 0 1e6
CLC   outc 0 220p
IBC   ibc 0 10u
RIBC  ibc 0 30meg
* DET fed ~5 uA, a mid-code finger current (below the gate-drive clamp's threshold)
RDC   vddm detc 470k
XC    inpc innc outc detc ibc enh enhb vddm vddm 0 ota

* ---- XD: enable transient at code 0 with the loop closed through the pass stand-in ----
VDDD  vddd vddm 0
VINPD inpd_s vddm pwl(0 0 {ten} 0 {ten+50n} {-vset0})
RINPD inpd_s inpd {rset}
RSD   vddm psd {rsns}
RIND  psd innd 10
IBD   ibd 0 pwl(0 0 {ten} 0 {ten+50n} 10u)
RIBD  ibd 0 30meg
VENHD enhd_s 0 pwl(0 0 {ten} 0 {ten+tw} {vdd})
VENBD enhbd_s 0 pwl(0 {vdd} {ten} {vdd} {ten+tw} 0)
RENHD enhd_s enhd 2k
RENBD enhbd_s enhbd 2k
VBATD batd 0 {vbatd}
XD    inpd innd pgd detd ibd enhd enhbd vddd vddd 0 ota
XPD1  batd pgd psd vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPD2  batd pgd psd vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPD3  batd pgd psd vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPD4  batd pgd psd vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPD5  batd pgd psd vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPD6  batd pgd psd vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPD7  batd pgd psd vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPD8  batd pgd psd vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPD9  batd pgd psd vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XPD10 batd pgd psd vddm sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XDD   detd pgd psd vddm sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10 ad=6 as=6 pd=21.2 ps=21.2
* DET wiring across the pass array (as in the pass block's own estimate)
CDD   detd 0 10f

* ---- XE: OUT held at VDD - 1 V: gm (AC); boost current and release threshold (transient) ----
VINPE inpe_s vddm dc -0.13 ac 0
RINPE inpe_s inpe {rset}
VINNE inne vddm -0.13
VOE   oute vddm -1.0
IBE   ibe 0 10u
RIBE  ibe 0 30meg
* DET fed by a current (the detector finger's): 1 uA (boost off), 0 at 30 us (boost on), then a
* ramp of 0.1 uA/us from 33 us to read the release threshold (Iu/8 = 0.31 uA)
IDETE vddm dete pwl(0 1u 30u 1u {30u+tw} 0 33u 0 41u 0.8u)
XE    inpe inne oute dete ibe enh enhb vddm vddm 0 ota

.csparam vddc = {vdd}

.control
set num_threads=1
set vdd_v = "$&vddc"
* Each analysis opens a new plot, so figures are carried between analyses as shell variables.
* ---------------- operating point: output branch currents (XA full scale, XB code 0) ----------------
op
let ib_a1 = @m.xa.xmnb1.msky130_fd_pr__nfet_g5v0d10v5[id]
let ib_a2 = @m.xa.xmnb2.msky130_fd_pr__nfet_g5v0d10v5[id]
let ib_b1 = @m.xb.xmnb1.msky130_fd_pr__nfet_g5v0d10v5[id]
let ib_b2 = @m.xb.xmnb2.msky130_fd_pr__nfet_g5v0d10v5[id]
let it_a = @m.xa.xmt.msky130_fd_pr__nfet_g5v0d10v5[id]
let if_a1 = -@m.xa.xmps1.msky130_fd_pr__pfet_g5v0d10v5[id]
let ibr = vector(4)
let ibr[0] = ib_a1
let ibr[1] = ib_a2
let ibr[2] = ib_b1
let ibr[3] = ib_b2
* A starved amplifier (tail >= both fold sources) reads ~0 here while its loop still shows a
* fine phase margin.
let ibr_min_ua = vecmin(ibr)*1e6
let itail_ua = it_a*1e6
let ifold_ua = if_a1*1e6
echo "ibr_min_ua = $&ibr_min_ua"
echo "itail_ua = $&itail_ua"
echo "ifold_ua = $&ifold_ua"
* ---------------- AC, differential input (XA, XB, XE) ----------------
alter VINPA acmag = 1
alter VINPB acmag = 1
alter VINPE acmag = 1
save v(pga) v(pgb) i(VOE)
ac dec 20 1m 100meg
let ga = db(v(pga))
let gb = db(v(pgb))
let pha = 180/pi*cph(v(pga))
let phb = 180/pi*cph(v(pgb))
meas ac adc_db find ga at=1m
meas ac adc0_db find gb at=1m
meas ac ugf_fs when ga=0
meas ac ph_fs find pha when ga=0
meas ac ugf_0 when gb=0
meas ac ph_0 find phb when gb=0
let gmv = abs(i(VOE))
meas ac gm_s find gmv at=1k
let pm_fs = 180 + ph_fs
let pm_0 = 180 + ph_0
let ugf_khz = ugf_0/1000
let ugf_fs_khz = ugf_fs/1000
* the code-0 loop's UGF, estimated from the amplifier's at code 0
let ugf0_khz = ugf_khz*0.135
let gm_us = gm_s*1e6
echo "gm_us = $&gm_us"
echo "adc_db = $&adc_db"
echo "adc0_db = $&adc0_db"
echo "ugf_khz = $&ugf_khz"
echo "ugf0_khz = $&ugf0_khz"
echo "pm_deg = $&pm_0"
echo "ugf_fs_khz = $&ugf_fs_khz"
echo "pm_fs_deg = $&pm_fs"
set adm_v = "$&adc_db"
* ---------------- AC, common mode (XA) ----------------
alter VINPB acmag = 0
alter VINPE acmag = 0
alter VCMA acmag = 1
save v(pga)
ac dec 10 1m 1
let gca = db(v(pga))
meas ac acm_db find gca at=1m
let cmrr_db = $adm_v - acm_db
echo "cmrr_db = $&cmrr_db"
* ---------------- AC, supply (XA's VDD pin only, inputs held) ----------------
alter VINPA acmag = 0
alter VCMA acmag = 0
alter VDDA acmag = 1
save v(pga)
ac dec 10 1m 1
let gpa = db(v(pga))
meas ac aps_db find gpa at=1m
let psrr_db = $adm_v - aps_db
echo "psrr_db = $&psrr_db"
alter VDDA acmag = 0
* ---------------- swing with gain (XC) ----------------
alter VINPC acmag = 1
save v(outc)
set vmin_v = -1
set vmax_v = -1
set vs_v = 0.2
let vstop = $vdd_v - 0.1
set vstop_v = "$&vstop"
while $vs_v le $vstop_v
  alter VSETC dc = $vs_v
  ac lin 1 1m 1m
  let gc = db(v(outc))
  * the OUT range where the gain is at least 70 dB
  if gc ge 70
    if $vmin_v lt 0
      set vmin_v = $vs_v
    end
    set vmax_v = $vs_v
  end
  let vsn = $vs_v + 0.025
  set vs_v = "$&vsn"
end
alter VINPC acmag = 0
echo "vout_min = $vmin_v"
echo "vout_max = $vmax_v"
* ---------------- transient: enable at code 0 (XD), boost and DET sink (XE) ----------------
save v(pgd) v(psd) v(detd) v(xd.arm) v(xe.arm) i(VDDD) i(VOE) i(VDDA) v(inpa) v(inna)
tran 5n 41u 0 20n
let ich = ($vdd_v - v(psd))/25
let bston = v(xd.arm)
let vhalf = $vdd_v/2
meas tran t_rel when bston=vhalf fall=1
meas tran ich_rel find ich at=t_rel
meas tran ich_fin avg ich from=38u to=40u
meas tran ich_pk max ich from=t_rel to=40u
meas tran pg_end find v(pgd) at=40u
meas tran iq_avg avg i(VDDD) from=36u to=40u
meas tran iqfs_avg avg i(VDDA) from=36u to=40u
meas tran ioff_avg avg i(VDDD) from=0.5u to=0.95u
meas tran pg_off find v(pgd) at=0.95u
let vos = v(inpa) - v(inna)
meas tran vos_avg avg vos from=36u to=40u
meas tran ioe_off avg i(VOE) from=25u to=30u
meas tran ioe_on avg i(VOE) from=31u to=33u
let bste = v(xe.arm)
meas tran t_thr when bste=vhalf fall=1 from=33u
let err = abs(ich/ich_fin - 1)
meas tran t_set when err=0.01 cross=last
let t_rel_us = (t_rel - 1u)*1e6
let ich_rel_ma = ich_rel*1e3
let ich_fin_ma = ich_fin*1e3
let overshoot_pct = 100*(ich_pk/ich_fin - 1)
let settle_us = (t_set - 1u)*1e6
let out_drop_v = $vdd_v - pg_end
let iq_ua = -iq_avg*1e6
let iq_fs_ua = -iqfs_avg*1e6
let ioff_ua = -ioff_avg*1e6
let out_off_mv = ($vdd_v - pg_off)*1e3
let vos_mv = vos_avg*1e3
let boost_ua = abs(ioe_on - ioe_off)*1e6
let det_thr_ua = (t_thr - 33u)*0.1e6
echo "iq_ua = $&iq_ua"
echo "iq_fs_ua = $&iq_fs_ua"
echo "ioff_ua = $&ioff_ua"
echo "out_off_mv = $&out_off_mv"
echo "vos_mv = $&vos_mv"
echo "boost_ua = $&boost_ua"
echo "det_thr_ua = $&det_thr_ua"
echo "t_rel_us = $&t_rel_us"
echo "ich_rel_ma = $&ich_rel_ma"
echo "ich_fin_ma = $&ich_fin_ma"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_us = $&settle_us"
echo "out_drop_v = $&out_drop_v"
.endc
.end
