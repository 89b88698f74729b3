* guard: VDD18-good and IREF-good detectors that gate the enable and the test select.
* Ports: ENIN RSELIN VDD18 IRSNS VDD VSS ENH ENHB RSELH RSELHB
*   ENIN, RSELIN  VDD-level logic from the level shifters (their latches power up at random).
*   VDD18         the 1.8 V logic supply, sensed only (one NMOS gate).
*   IRSNS         sense node: the DAC sinks Iu = 2.5 uA from it while the 10 uA reference is
*                 present; a weak pull-up here (< 1 uA) takes it high when the reference is absent.
*   VDD, VSS      3.0-3.6 V supply and ground.
*   ENH   = ENIN & vdd18_good & iref_good;   ENHB its complement.
*   RSELH = RSELIN & ENH;                     RSELHB its complement.
*   Outputs: full-swing VDD logic, each sized to drive 0.2-0.5 pF (DAC switches, OTA enable and
*   pull-up, test switch) with ~1-2 ns edges.
* Follows architecture A3 (guard; protection: with VDD18 or IREF absent, ENH and RSELH low whatever
* the latches hold), A5 (supply budget: bias and guard), DR4.
* No loop and no bias of its own: each detector is a weak always-on PMOS pull-up (a series stack of
* long devices, gates at VSS) against a pull-down that exists only when the supply or the
* reference does. Static current: the two pull-ups, ~0.3 + ~0.4 uA at tt (<= ~3 uA budget).
* A MIM capacitor from VDD to each detector node holds the node at "bad" while VDD ramps up
* faster than the weak pull-ups could follow; the pull-downs discharge it within ~10-50 ns.
* Junction areas: g5v0d10v5 ad=as=W*0.6, pd=ps=2*(W+0.6).
.subckt guard ENIN RSELIN VDD18 IRSNS VDD VSS ENH ENHB RSELH RSELHB
* ---- VDD18-good detector: N18B high = VDD18 absent ----
* weak pull-up: 5 x (W=0.42 L=20) in series, 0.24-0.42 uA over the corners (< 0.5 uA, A3 guard)
XPA1 N18B_1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
* pull-up stack, device 2 of 5 (long L: sets the weak current, see XPA1)
XPA2 N18B_2 VSS N18B_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
* pull-up stack, device 3 of 5 (see XPA1)
XPA3 N18B_3 VSS N18B_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
* pull-up stack, device 4 of 5 (see XPA1)
XPA4 N18B_4 VSS N18B_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
* pull-up stack, device 5 of 5 (see XPA1)
XPA5 N18B VSS N18B_4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
* VDD18 sense: W=1 L=2 sinks > 10 uA at VDD18 1.62 V (ss, -20 C), > 20x the pull-up; ENH trips at VDD18 0.88-1.03 V over the corners, >= 0.59 V below 1.62 V
XND N18B VDD18 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
* VDD coupling, 50 fF MIM (5x5 um): keeps N18B at ~80 % of VDD during a fast VDD ramp (DR4 power-up)
XCA VDD N18B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* ---- IREF-good detector: IRSNS high = reference absent ----
* weak pull-up: 4 x (W=0.42 L=20) in series, 0.31-0.53 uA over the corners: < 1 uA and <= 1/4.7 of the 2.5 uA sink (A3 guard)
XPB1 IRS_1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
* pull-up stack, device 2 of 4 (see XPB1)
XPB2 IRS_2 VSS IRS_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
* pull-up stack, device 3 of 4 (see XPB1)
XPB3 IRS_3 VSS IRS_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
* pull-up stack, device 4 of 4 (see XPB1)
XPB4 IRSNS VSS IRS_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
* VDD coupling, 50 fF MIM (5x5 um): IRSNS reads "absent" during a fast VDD ramp; the 2.5 uA sink clears it in ~60 ns
XCB VDD IRSNS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* ---- OK = NOR(N18B, IRSNS): high when both VDD18 and IREF are present ----
* NOR P, series pair: W=2 L=0.5 each; OK drives one NAND gate pair (~10 fF), speed is not critical
XOP1 OK_M N18B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* NOR P, second of the series pair (see XOP1)
XOP2 OK IRSNS OK_M VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* NOR N on N18B: W=1 L=0.5; its gate is the only load on N18B besides the detector (~2 fF)
XON1 OK N18B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* NOR N on IRSNS: W=1 L=0.5, ~2 fF on the sense node (see XON1)
XON2 OK IRSNS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* ---- ENH = ENIN & OK ----
* NAND P on ENIN: W=2 L=0.5, drives the ENH inverter gate (~20 fF) in ~1 ns
XEP1 ENP ENIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* NAND P on OK (see XEP1)
XEP2 ENP OK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* NAND N series pair, W=2 L=0.5 each: ~1 ns fall on ~20 fF
XEN1 ENP ENIN EN_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* NAND N, second of the series pair (see XEN1)
XEN2 EN_M OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* ENH driver P: W=8 L=0.5, ~1.5 ns rise into 0.5 pF at VDD 3.0 V, ss, -20 C
XDEP ENH ENP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ENH driver N: W=4 L=0.5, ~1 ns fall into 0.5 pF
XDEN ENH ENP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
* ENHB driver P (ENHB = not ENH): as XDEP, for 0.5 pF
XDBP ENHB ENH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ENHB driver N: as XDEN
XDBN ENHB ENH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
* ---- RSELH = RSELIN & ENH ----
* NAND P on RSELIN: W=2 L=0.5 (as XEP1)
XRP1 RSP RSELIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* NAND P on ENH (as XEP1)
XRP2 RSP ENH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* NAND N series pair, W=2 L=0.5 each (as XEN1)
XRN1 RSP RSELIN RS_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* NAND N, second of the series pair (as XEN1)
XRN2 RS_M ENH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* RSELH driver P: W=8 L=0.5 for up to 0.5 pF (as XDEP)
XDRP RSELH RSP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
* RSELH driver N (as XDEN)
XDRN RSELH RSP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
* RSELHB driver P (RSELHB = not RSELH), for up to 0.5 pF (as XDEP)
XDSP RSELHB RSELH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
* RSELHB driver N (as XDEN)
XDSN RSELHB RSELH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
* ---- wire load estimates ----
* wire load estimate, ~10 fF: N18B runs from the detector to the NOR
CW1 N18B VSS 10f
* wire load estimate, ~20 fF: IRSNS arrives from the DAC, across the block
CW2 IRSNS VSS 20f
.ends guard
