guard block bench: supply, logic-supply and reference gating of ENH and RSELH

* supply: {vdd} -> 1.0 V -> {vdd} from 147 us, 100 us each way (uvlo_trip_v, uvlo_release_v)
VDDS vdds 0 PWL(0 {vdd} 147u {vdd} 247u 1.0 347u {vdd} 350u {vdd})
RVDD vdds vdd 0.1
VSSS vss 0 0
* VDD18: off in cases 5 and 7, then ramped from 0 over 33-133 us (vdd18_trip_v)
VD18 vdd18 0 PWL(0 {vdd18} 16u {vdd18} 16.1u 0 20u 0 20.1u {vdd18} 24u {vdd18} 24.1u 0 28u 0 28.1u {vdd18}
+ 32u {vdd18} 32.1u 0 33u 0 133u {vdd18} 350u {vdd18})
* reference, the DAC's: 10 uA into four diode units; off in cases 6 and 7, then ramped over
* 135-145 us (iref_trip_ua). The IREF-good sense is one unit mirrored from it.
IREFU 0 vref PWL(0 10u 20u 10u 20.1u 0 28u 0 28.1u 10u 134u 10u 134.1u 0 135u 0 145u 10u 350u 10u)
XMD1 vref vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMD2 vref vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMD3 vref vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMD4 vref vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMS irsns vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ENIN and RSELIN: eight static cases of 4 us, scaled to the supply as a level shifter's output
VENL enl 0 PWL(0 0 4u 0 4.001u 1 12u 1 12.001u 0 16u 0 16.001u 1 350u 1)
VRSL rsl 0 PWL(0 0 8u 0 8.001u 1 350u 1)
BEN ensrc 0 V = v(enl)*v(vdd)
BRS rssrc 0 V = v(rsl)*v(vdd)
REN ensrc enin 1k
RRS rssrc rselin 1k

XDUT enin rselin vdd18 irsns vref bat vdd vss enh enhb rselh rselhb guard
* a flat cell, so that the open-cell detector stays quiet while the supply ramps
VBAT bat 0 0

* loads
CL1 enh 0 0.5p
CL2 enhb 0 0.5p
CL3 rselh 0 0.5p
CL4 rselhb 0 0.5p

.save v(enh) v(enhb) v(rselh) v(rselhb) v(enin) v(vdd) v(vdd18) v(irsns) v(vref) i(VDDS) i(VD18)

.control
tran 2n 350u
let vddv = v(vdd)[1]
let hv = vddv/2
let lo = 0.1*vddv
let hi = 0.9*vddv
* expected ENH and RSELH at the end of cases 1-8
let texp = vector(8)*4u + 3.9u
compose enh_exp values 0 1 1 0 0 0 0 1
compose rs_exp values 0 0 1 0 0 0 0 1
let nbad = 0
let k = 0
while k < 8
  let tk = texp[k]
  meas tran e1 find v(enh) at=tk
  meas tran e2 find v(enhb) at=tk
  meas tran r1 find v(rselh) at=tk
  meas tran r2 find v(rselhb) at=tk
  if enh_exp[k] > 0.5
    if e1 < hi
      let nbad = nbad + 1
    end
    if e2 > lo
      let nbad = nbad + 1
    end
  else
    if e1 > lo
      let nbad = nbad + 1
    end
    if e2 < hi
      let nbad = nbad + 1
    end
  end
  if rs_exp[k] > 0.5
    if r1 < hi
      let nbad = nbad + 1
    end
    if r2 > lo
      let nbad = nbad + 1
    end
  else
    if r1 > lo
      let nbad = nbad + 1
    end
    if r2 < hi
      let nbad = nbad + 1
    end
  end
  let k = k + 1
end

* static supply currents, largest mean over the last 2 us of cases 1-8
let istatic = 0
let k = 0
while k < 8
  let t1 = k*4u + 1.9u
  let t2 = k*4u + 3.9u
  meas tran iavg avg i(VDDS) from=t1 to=t2
  let istatic = max(istatic, abs(iavg))
  let k = k + 1
end
let istatic_ua = istatic*1e6
meas tran i18avg avg i(VD18) from=9.9u to=11.9u
let i18_ua = abs(i18avg)*1e6

* enable delay, both edges
meas tran tpr trig v(enin) val=hv rise=1 targ v(enh) val=hv rise=1
meas tran tpf trig v(enin) val=hv fall=1 targ v(enh) val=hv fall=1
let tpd_en_ns = 1e9*max(tpr, tpf)
meas tran vref_v find v(vref) at=11.9u

* trip points on the ramps
meas tran ttr18 when v(enh)=hv rise=1 from=33u
meas tran v18trip find v(vdd18) at=ttr18
let vdd18_trip_v = v18trip
meas tran ttri when v(enh)=hv rise=1 from=135u
let iref_trip_ua = 10*(ttri - 135u)/10u
let enhv = v(enh)/v(vdd)
meas tran ttuv when enhv=0.5 fall=1 from=147u
meas tran uvlo_trip_v find v(vdd) at=ttuv
meas tran ttrl when enhv=0.5 rise=1 from=247u
meas tran uvlo_release_v find v(vdd) at=ttrl
meas tran enh_min_v max v(enh) from=235u to=255u

echo "nbad = $&nbad"
echo "istatic_ua = $&istatic_ua"
echo "i18_ua = $&i18_ua"
echo "tpd_en_ns = $&tpd_en_ns"
echo "vref_v = $&vref_v"
echo "vdd18_trip_v = $&vdd18_trip_v"
echo "iref_trip_ua = $&iref_trip_ua"
echo "uvlo_trip_v = $&uvlo_trip_v"
echo "uvlo_release_v = $&uvlo_release_v"
echo "enh_low_max_v = $&enh_min_v"
.endc
.end
