idac block bench: current DAC codes 0-15, INL, output resistance, bias legs, enable, settling

* tight relative tolerance: the output resistance figure rests on a ~1 nA change in 40 uA
.option reltol=1e-5

* supplies: loads (VDDL) and the DAC's own pin (VDDD) follow the same waveform, at 3.0 V over
* 66-70 us and 3.6 V over 70-74 us for the output resistance
VDDL vddl 0 PWL(0 {vdd} 66u {vdd} 66.1u 3.0 70u 3.0 70.1u 3.6 74u 3.6 74.1u {vdd} 82u {vdd})
VDDD vddd 0 PWL(0 {vdd} 66u {vdd} 66.1u 3.0 70u 3.0 70.1u 3.6 74u 3.6 74.1u {vdd} 82u {vdd})
VSSS vss 0 0

* reference: 10 uA in parallel with 20 Mohm to a 1.0 V node, through an ammeter into the pin
IREFS vddl irefa 10u
RREFS irefa vr1 20meg
VR1 vr1 0 1.0
VIREF irefa iref 0

* code bits and complements, VDD level, 1 ns edges, through 1 kohm: codes 0-15 for 4 us each
* from 2 us, then 15
VB0 b0s 0 PWL(0 0 6u 0 6.001u {vdd} 10u {vdd} 10.001u 0 14u 0 14.001u {vdd} 18u {vdd} 18.001u 0 22u 0 22.001u {vdd} 26u {vdd} 26.001u 0 30u 0 30.001u {vdd} 34u {vdd} 34.001u 0 38u 0 38.001u {vdd} 42u {vdd} 42.001u 0 46u 0 46.001u {vdd} 50u {vdd} 50.001u 0 54u 0 54.001u {vdd} 58u {vdd} 58.001u 0 62u 0 62.001u {vdd} 82u {vdd})
RB0 b0s b0 1k
VBB0 bb0s 0 PWL(0 {vdd} 6u {vdd} 6.001u 0 10u 0 10.001u {vdd} 14u {vdd} 14.001u 0 18u 0 18.001u {vdd} 22u {vdd} 22.001u 0 26u 0 26.001u {vdd} 30u {vdd} 30.001u 0 34u 0 34.001u {vdd} 38u {vdd} 38.001u 0 42u 0 42.001u {vdd} 46u {vdd} 46.001u 0 50u 0 50.001u {vdd} 54u {vdd} 54.001u 0 58u 0 58.001u {vdd} 62u {vdd} 62.001u 0 82u 0)
RBB0 bb0s bb0 1k
VB1 b1s 0 PWL(0 0 10u 0 10.001u {vdd} 18u {vdd} 18.001u 0 26u 0 26.001u {vdd} 34u {vdd} 34.001u 0 42u 0 42.001u {vdd} 50u {vdd} 50.001u 0 58u 0 58.001u {vdd} 82u {vdd})
RB1 b1s b1 1k
VBB1 bb1s 0 PWL(0 {vdd} 10u {vdd} 10.001u 0 18u 0 18.001u {vdd} 26u {vdd} 26.001u 0 34u 0 34.001u {vdd} 42u {vdd} 42.001u 0 50u 0 50.001u {vdd} 58u {vdd} 58.001u 0 82u 0)
RBB1 bb1s bb1 1k
VB2 b2s 0 PWL(0 0 18u 0 18.001u {vdd} 34u {vdd} 34.001u 0 50u 0 50.001u {vdd} 82u {vdd})
RB2 b2s b2 1k
VBB2 bb2s 0 PWL(0 {vdd} 18u {vdd} 18.001u 0 34u 0 34.001u {vdd} 50u {vdd} 50.001u 0 82u 0)
RBB2 bb2s bb2 1k
VB3 b3s 0 PWL(0 0 34u 0 34.001u {vdd} 82u {vdd})
RB3 b3s b3 1k
VBB3 bb3s 0 PWL(0 {vdd} 34u {vdd} 34.001u 0 82u 0)
RBB3 bb3s bb3 1k

* enable: low 0-2 us, high 2-74 us, low 74-78 us, high 78-82 us
VEN ens 0 PWL(0 0 2u 0 2.001u {vdd} 74u {vdd} 74.001u 0 78u 0 78.001u {vdd} 82u {vdd})
REN ens enh 1k
VENB enbs 0 PWL(0 {vdd} 2u {vdd} 2.001u 0 74u 0 74.001u {vdd} 78u {vdd} 78.001u 0 82u 0)
RENB enbs enhb 1k

XDUT iref b0 b1 b2 b3 bb0 bb1 bb2 bb3 enh enhb iset ibota irsns vddd vss idac

* ISET load: Rset, 10 poly units from the supply, ammeter, 0.5 pF (OTA input and wire)
XR0 vddl r1 0 sky130_fd_pr__res_high_po w=5.73 l=9.75
XR1 r1 r2 0 sky130_fd_pr__res_high_po w=5.73 l=9.75
XR2 r2 r3 0 sky130_fd_pr__res_high_po w=5.73 l=9.75
XR3 r3 r4 0 sky130_fd_pr__res_high_po w=5.73 l=9.75
XR4 r4 r5 0 sky130_fd_pr__res_high_po w=5.73 l=9.75
XR5 r5 r6 0 sky130_fd_pr__res_high_po w=5.73 l=9.75
XR6 r6 r7 0 sky130_fd_pr__res_high_po w=5.73 l=9.75
XR7 r7 r8 0 sky130_fd_pr__res_high_po w=5.73 l=9.75
XR8 r8 r9 0 sky130_fd_pr__res_high_po w=5.73 l=9.75
XR9 r9 setr 0 sky130_fd_pr__res_high_po w=5.73 l=9.75
VISET setr iset 0
CSET iset 0 0.5p
* IBOTA load: the OTA's PMOS bias diode, through an ammeter
XPB ibd ibd vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=6 as=6 pd=21.2 ps=21.2
VIBOTA ibd ibota 0
* IRSNS load: the guard's weak pull-up (4 x W=0.42 L=20 in series), through an ammeter
XPU1 pu1 0 vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPU2 pu2 0 pu1 vddl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPU3 pu3 0 pu2 vddl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPU4 pu4 0 pu3 vddl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
* strong pull-up (W=2 L=1), on only in 78-82 us, to read the sense leg's own current
XPS pu4 pgs vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
VPGS pgs 0 PWL(0 {vdd} 78u {vdd} 78.001u 0 82u 0)
VIRS pu4 irsns 0

.save i(VISET) i(VIBOTA) i(VIRS) i(VIREF) i(VDDD) v(iset) v(irsns) v(iref) v(xdut.vcas) v(b3)

.control
tran 5n 82u
* mean ISET over the last 1 us of each code's dwell
let icode = vector(16)
let k = 0
while k < 16
  let t1 = 2u + 4u*k + 3u
  let t2 = t1 + 1u
  meas tran ik avg i(VISET) from=t1 to=t2
  let icode[k] = ik
  let k = k + 1
end
let iset0_ua = icode[0]*1e6
let iset15_ua = icode[15]*1e6
* endpoint fit
let lsb = (icode[15] - icode[0])/15
let inl = (icode - icode[0] - vector(16)*lsb)/lsb
let inl_lsb = vecmax(abs(inl))
let dnl = vector(15)
let k = 0
while k < 15
  let dnl[k] = (icode[k+1] - icode[k])/lsb - 1
  let k = k + 1
end
let dnl_lsb = vecmax(abs(dnl))
meas tran irefin avg i(VIREF) from=65u to=66u
let fs_ratio_err_pct = 100*(icode[15]/(4*irefin) - 1)
* output resistance at code 15 from the supply step
meas tran ia avg i(VISET) from=69u to=70u
meas tran ib avg i(VISET) from=73u to=74u
meas tran va avg v(iset) from=69u to=70u
meas tran vb avg v(iset) from=73u to=74u
let rout_mohm = (vb - va)/(ib - ia)/1e6
* bias and sense legs at code 15, enabled
meas tran ibo avg i(VIBOTA) from=65u to=66u
let ibota_ua = ibo*1e6
meas tran irs avg i(VIRS) from=65u to=66u
let irsns_ua = irs*1e6
meas tran irsns_v avg v(irsns) from=65u to=66u
meas tran irc avg i(VIRS) from=81u to=82u
let irsns_cap_ua = irc*1e6
* enable low
meas tran isoff avg i(VISET) from=77u to=78u
let iset_off_ua = isoff*1e6
meas tran iboff avg i(VIBOTA) from=77u to=78u
let ibota_off_ua = iboff*1e6
* own supply current (the DAC pin: bias legs and leakage), code 15, enabled
meas tran idd avg i(VDDD) from=65u to=66u
let idd_dac_ua = abs(idd)*1e6
meas tran vcas_v avg v(xdut.vcas) from=65u to=66u
meas tran vref_v avg v(iref) from=65u to=66u
* settling of the 7 -> 8 step (bit 3 rises at 34 us): last time outside +-0.1 % of final
let ifin = icode[8]
let err = abs(i(VISET) - ifin)/ifin
meas tran tlast when err=0.001 cross=LAST from=34u to=38u
let settle_us = (tlast - 34u)*1e6
* settling after ENH rises at code 15 (78 us): all 16 units turn on at once
meas tran ienfin avg i(VISET) from=81u to=82u
let erre = abs(i(VISET) - ienfin)/ienfin
meas tran tlaste when erre=0.001 cross=LAST from=78u to=81u
let settle_en_us = (tlaste - 78u)*1e6
echo "iset0_ua = $&iset0_ua"
echo "iset15_ua = $&iset15_ua"
echo "inl_lsb = $&inl_lsb"
echo "dnl_lsb = $&dnl_lsb"
echo "fs_ratio_err_pct = $&fs_ratio_err_pct"
echo "rout_mohm = $&rout_mohm"
echo "ibota_ua = $&ibota_ua"
echo "irsns_ua = $&irsns_ua"
echo "irsns_cap_ua = $&irsns_cap_ua"
echo "iset_off_ua = $&iset_off_ua"
echo "ibota_off_ua = $&ibota_off_ua"
echo "idd_dac_ua = $&idd_dac_ua"
echo "settle_us = $&settle_us"
echo "settle_en_us = $&settle_en_us"
.endc
.end
