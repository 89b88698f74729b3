model: guard's lockout and logic-supply levels
* As the guard's own bench, on its ramps alone: VDD18 from 0 over 5-105 us (0.018 V/us at 1.8 V),
* then VDD from {vdd} to 1.0 V over 110-210 us and back over 210-310 us. The enable input is
* high at the supply's level throughout, the reference present.
VDDS vdds 0 PWL(0 {vdd} 110u {vdd} 210u 1.0 310u {vdd})
RVDD vdds vdd 0.1
VSSS vss 0 0
VD18 vdd18 0 PWL(0 0 5u 0 105u {vdd18})
IREFU 0 vref 10u
XMD1 vref vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMD2 vref vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMD3 vref vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMD4 vref vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMS irsns vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
BEN ensrc 0 V = v(vdd)
REN ensrc enin 1k
RRS rselin 0 1k
XDUT enin rselin vdd18 irsns vref bat vdd vss enh enhb rselh rselhb guard
VBAT bat 0 0
CL1 enh 0 0.5p
CL2 enhb 0 0.5p
.control
save v(enh) v(vdd) v(vdd18)
tran 20n 310u
let enhv = v(enh)/v(vdd)
meas tran t18 when enhv=0.5 rise=1 from=5u to=105u
meas tran vdd18_trip_v find v(vdd18) at=t18
meas tran ttuv when enhv=0.5 fall=1 from=110u to=210u
meas tran uvlo_trip_v find v(vdd) at=ttuv
meas tran ttrl when enhv=0.5 rise=1 from=210u
meas tran uvlo_release_v find v(vdd) at=ttrl
echo "vdd18_trip_v = $&vdd18_trip_v"
echo "uvlo_trip_v = $&uvlo_trip_v"
echo "uvlo_release_v = $&uvlo_release_v"
.endc
.end
