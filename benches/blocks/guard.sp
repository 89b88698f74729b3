guard block bench: VDD18-good and IREF-good gating of ENH and RSELH
* Architecture A3 (guard), DR4. One transient through eight cases, 4 us each, then two slow ramps
* that find where each detector trips:
*   case  t (us)  VDD18  IREF  ENIN RSELIN   expected ENH RSELH
*   1     0-4     on     on    0    0        0 0
*   2     4-8     on     on    1    0        1 0
*   3     8-12    on     on    1    1        1 1
*   4     12-16   on     on    0    1        0 0
*   5     16-20   off    on    1    1        0 0
*   6     20-24   on     off   1    1        0 0
*   7     24-28   off    off   1    1        0 0
*   8     28-32   on     on    1    1        1 1
*   ramp  33-43   VDD18 0 -> {vdd18} with IREF on, ENIN 1: VDD18 where ENH rises (vdd18_trip_v)
*   ramp  45-55   IRSNS sink 0 -> 2.5 uA with VDD18 on, ENIN 1: sink where ENH rises (iref_trip_ua)
* IRSNS is sunk by a copy of the DAC's sense leg: one g5v0d10v5 unit (W=8 L=20) mirrored from an
* equal diode fed by the reference (2.5 uA, on/off with 100 ns edges). ENIN and RSELIN are VDD-level
* pulses through 1 kohm with 1 ns edges (the level shifters' outputs). Loads: 0.5 pF on each output
* (DAC switch gates, OTA enable and pull-up, test switch, and wire).
* Figures: enh_ok (1 when ENH, ENHB, RSELH and RSELHB are within 10 % of the expected rail at the end
* of all eight cases, else 0), nbad (number of wrong output readings), istatic_ua (largest mean VDD
* current over the last 2 us of cases 1-8, from the transient), tpd_en_ns (slower of ENIN rise ->
* ENH rise and ENIN fall -> ENH fall, 50 % points), n18b_v and irsns_v (detector nodes in case 3),
* vdd18_trip_v, iref_trip_ua.

VDDS vdd 0 {vdd}
VSSS vss 0 0
* VDD18 supply: on, off 16-20 us, off 24-28 us, off at 32 us, slow ramp 33-43 us
VD18 vdd18 0 PWL(0 {vdd18} 16u {vdd18} 16.1u 0 20u 0 20.1u {vdd18} 24u {vdd18} 24.1u 0 28u 0 28.1u {vdd18}
+ 32u {vdd18} 32.1u 0 33u 0 43u {vdd18} 60u {vdd18})
* reference for the sense leg: 2.5 uA, off 20-28 us, off at 44 us, slow ramp 45-55 us
IREFU 0 dref PWL(0 2.5u 20u 2.5u 20.1u 0 28u 0 28.1u 2.5u 44u 2.5u 44.1u 0 45u 0 55u 2.5u 60u 2.5u)
* diode and output unit, the DAC's sense-leg sizes (W=8 L=20)
XMD dref dref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMS irsns dref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ENIN: 0, 1 at 4 us, 0 at 12 us, 1 at 16 us onward
VEN ensrc 0 PWL(0 0 4u 0 4.001u {vdd} 12u {vdd} 12.001u 0 16u 0 16.001u {vdd} 60u {vdd})
REN ensrc enin 1k
* RSELIN: 0, 1 at 8 us onward
VRS rssrc 0 PWL(0 0 8u 0 8.001u {vdd} 60u {vdd})
RRS rssrc rselin 1k

XDUT enin rselin vdd18 irsns vdd vss enh enhb rselh rselhb guard

CL1 enh 0 0.5p
CL2 enhb 0 0.5p
CL3 rselh 0 0.5p
CL4 rselhb 0 0.5p

.save v(enh) v(enhb) v(rselh) v(rselhb) v(enin) v(vdd) v(vdd18) v(irsns) v(xdut.n18b) i(VDDS) i(IREFU)

.control
tran 2n 57u
let vddv = v(vdd)[1]
let hv = vddv/2
let lo = 0.1*vddv
let hi = 0.9*vddv
* readings at the end of each case (3.9 us into it): expected ENH and RSELH per case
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
let enh_ok = 0
if nbad < 0.5
  let enh_ok = 1
end
* static VDD current: last 2 us of each case, largest mean (i() is negative when sourcing)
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
* ENIN -> ENH delay, both edges (ENIN rises at 4 us, falls at 12 us)
meas tran tpr trig v(enin) val=hv rise=1 targ v(enh) val=hv rise=1
meas tran tpf trig v(enin) val=hv fall=1 targ v(enh) val=hv fall=1
let tpd_en_ns = 1e9*max(tpr, tpf)
* detector nodes in case 3 (all present)
meas tran n18b_v find v(xdut.n18b) at=11.9u
meas tran irsns_v find v(irsns) at=11.9u
* trip points on the slow ramps
meas tran ttr18 when v(enh)=hv rise=1 from=33u
meas tran v18trip find v(vdd18) at=ttr18
let vdd18_trip_v = v18trip
meas tran ttri when v(enh)=hv rise=1 from=45u
let iref_trip_ua = 2.5*(ttri - 45u)/10u
echo "enh_ok = $&enh_ok"
echo "nbad = $&nbad"
echo "istatic_ua = $&istatic_ua"
echo "tpd_en_ns = $&tpd_en_ns"
echo "n18b_v = $&n18b_v"
echo "irsns_v = $&irsns_v"
echo "vdd18_trip_v = $&vdd18_trip_v"
echo "iref_trip_ua = $&iref_trip_ua"
.endc
.end
