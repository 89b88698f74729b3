* ls_up: cross-coupled level shifter, 1.8 V logic (VDD18) up to the 3.0-3.6 V supply (VDD).
* Ports: IN VDD18 VDD VSS OUT OUTB
*   IN    1.8 V logic input (from a sky130_fd_sc_hd cell on VDD18); loads it with ~15 fF.
*   VDD18 1.8 V logic supply (+-10 %); feeds only the input inverter.
*   VDD   3.0-3.6 V supply; VSS ground.
*   OUT   IN at VDD level, OUTB its complement; full-swing CMOS, each drives ~50 fF with < 1 ns edges.
* Follows architecture A3 (ls_up), A5 (level shifter: flips at sf, -20 C, VDD18 1.5 V, VDD 3.6 V;
* full-swing edge < 100 ns; no static current), DR7 (the ratioed latch is weakest with slow N
* driven from a low VDD18 against fast P at VSG 3.6 V, cold).
* Form: the conventional cross-coupled shifter. Its weakness is a pull-down that is too weak
* against the latch PMOS; here the g5v0d10v5 pull-downs are short and wide and the latch PMOS
* narrow and long, so the pull-down wins ~8:1 at VGS 1.5 V (sf, -20 C) against VSG 3.6 V.
* The pull-down gates see only VDD18 levels (IN and its complement from an inverter on VDD18).
* Each latch node drives only one output inverter, so the latch is small and the outputs are
* buffered: the latch never sees the load, and each output is driven from the node that an NMOS
* pulls down (the fast edge of the latch).
* Junction areas: g5v0d10v5 ad=as=W*0.6, pd=ps=2*(W+0.6); 01v8 ad=as=W*0.29, pd=ps=2*(W+0.29).
.subckt ls_up IN VDD18 VDD VSS OUT OUTB
* -- input complement on VDD18 (1.8 V devices only on the 1.8 V supply) --
* 1.8 V inverter P: W=1 L=0.5 (not minimum L: cuts its off leakage at ff, 85 C from ~50 nA); drives one pull-down gate (~12 fF)
XIP INB IN VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* N half of the 1.8 V input inverter, W=0.5: sub-ns edge on a ~6 fF pull-down gate
XIN INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* -- ratioed latch on VDD --
* pull-down of XB when IN is high: W=8 L=0.5 gives ~0.6 mA at VGS 1.5 V (sf, -20 C), ~8x the latch PMOS (A5, DR7)
XMN1 XB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
* pull-down of X when IN is low (gate at INB): same size as XMN1 so both edges see the same ratio (A5, DR7)
XMN2 X INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
* latch PMOS: narrow and long (W=1 L=1, ~85 uA at VSG 3.6 V, fast P cold) so the pull-down wins; still sub-ns on ~15 fF
XMP1 XB X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
* latch PMOS, mirror of XMP1 (same ratio on both edges, A5)
XMP2 X XB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
* -- output inverters on VDD (isolate the latch from the ~50 fF loads) --
* OUT = not XB: P W=4 L=0.5 gives a < 1 ns rise into 50 fF at VDD 3.0 V, ss, -20 C
XOP OUT XB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
* N W=2 L=0.5: < 1 ns fall into 50 fF; 2:1 P:N keeps the trip point near VDD/2
XON OUT XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* OUTB = not X: same sizes as the OUT inverter, so the two outputs have matched edges
XOBP OUTB X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
* N half of the OUTB inverter, as XON
XOBN OUTB X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* -- wire load estimates of the latch nodes (the two cross wires and their gates) --
* wire load estimate, ~5 fF for each latch cross wire
CWX X VSS 5f
* wire load estimate, ~5 fF for each latch cross wire
CWXB XB VSS 5f
.ends ls_up
