* Level shifter, 1.8 V to VDD

.subckt ls_up IN VDD18 VDD VSS OUT OUTB

* input complement on VDD18
* L=0.5 on the 1.8 V PMOS cuts its off leakage at ff, 85 C from ~50 nA.
XIP INB IN VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ratioed latch
* The short, wide pull-downs beat the narrow, long latch PMOS about 8:1 at VGS 1.5 V (sf,
* -20 C) against VSG 3.6 V, the weakest case of a cross-coupled shifter.
XMN1 XB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMN2 X INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMP1 XB X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMP2 X XB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2

* output inverters
XOP OUT XB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XON OUT XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XOBP OUTB X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XOBN OUTB X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* wire load estimates
CWX X VSS 5f
CWXB XB VSS 5f
.ends ls_up
