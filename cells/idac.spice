* Current DAC

.subckt idac IREF B0 B1 B2 B3 BB0 BB1 BB2 BB3 ENH ENHB ISET IBOTA IRSNS VDD VSS

* reference diode, four units
* Every unit is its own W=8 L=20 instance (160 um2, about 0.35 % of current a sigma) so that
* each one mismatches on its own draw.
XRD0 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XRD1 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XRD2 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XRD3 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2

* set current: always-on unit and binary units 1, 2, 4, 8, each with its own cascode
XU0 D0 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XC0 ISUM VCAS D0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
XU1 D1 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XC1 A1 VCAS D1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
XU2 D2 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XC2 A2 VCAS D2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
XU3 D3 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XC3 A2 VCAS D3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
XU4 D4 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XC4 A3 VCAS D4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
XU5 D5 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XC5 A3 VCAS D5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
XU6 D6 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XC6 A3 VCAS D6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
XU7 D7 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XC7 A3 VCAS D7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
XU8 D8 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XC8 A4 VCAS D8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
XU9 D9 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XC9 A4 VCAS D9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
XU10 D10 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XC10 A4 VCAS D10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
XU11 D11 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XC11 A4 VCAS D11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
XU12 D12 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XC12 A4 VCAS D12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
XU13 D13 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XC13 A4 VCAS D13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
XU14 D14 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XC14 A4 VCAS D14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
XU15 D15 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XC15 A4 VCAS D15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2

* bit switches above the cascodes
XSN0 A1 B0 ISUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XSP0 A1 BB0 ISUM VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XSN1 A2 B1 ISUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XSP1 A2 BB1 ISUM VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XSN2 A3 B2 ISUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XSP2 A3 BB2 ISUM VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XSN3 A4 B3 ISUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XSP3 A4 BB3 ISUM VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* set current enable
XEN ISUM ENH ISET VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XEP ISUM ENHB ISET VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* OTA bias, four units
* No cascodes here: the OTA bias pin sits only ~1.45 V above ground at ss_cold, which left a
* cascode 0.24 V of VDS. The bare L=20 units keep over 1.2 V and move < 1 % with the pin.
XUB0 AB IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XUB1 AB IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XUB2 AB IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XUB3 AB IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* four more units at codes 0 and 1, where the loop is slowest: twice the amplifier's gm there
XUB4 AX IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XUB5 AX IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XUB6 AX IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XUB7 AX IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XLB3 AB BB3 AX3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XLB2 AX3 BB2 AX2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XLB1 AX2 BB1 AX VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XBN AB ENH IBOTA VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XBP AB ENHB IBOTA VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* IREF-good sense unit, always on while the reference is present
XUS IRSNS IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2

* cascode bias
* The stacked diodes copy a unit and a half-width cascode, so every unit drain sits at the
* reference diode's own voltage and the mirror has no drain-voltage error.
XBA PB IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
XBP1 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XBP2 VCAS PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XBT VCAS VCAS BM VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
XBB BM BM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
XCV VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire load estimates
CW1 IREF VSS 50f
CW2 VCAS VSS 30f
CW3 ISUM VSS 20f
.ends idac
