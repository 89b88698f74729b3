* pass: PMOS pass device, replica, detector finger, TEST switch and well switch
* (architecture A1, A3 pass, A5 pass device / replica / pass gate capacitance, DR1, DR3, DR5).
* Ports: PS RS PG BAT TEST DET RSELH RSELHB VDD VSS
*   PS     pass source (from the sense resistor's bus SNSF through the strap wiring)
*   RS     replica source (bottom of Rrep)        PG     common gate, driven by the OTA
*   BAT    pass drain, to the cell                 TEST   test pin, held at 1.0 V by the tester
*   DET    detector finger's drain, to the OTA's boost detector (DR1)
*   RSELH, RSELHB  VDD-level test-switch select   VDD    supply        VSS    ground
* (A3 lists no VSS for this block; the TEST switch's NMOS body needs the substrate.)
*
* Unit finger: pfet_g5v0d10v5 W=10 L=10 (100 um2). A5 replica: the replica is one unit and its
* Vt mismatch enters almost undegenerated at code 0, dI/I = S dVt with S ~ 9/V in strong
* inversion; 12 mV.um / sqrt(100 um2) = 1.2 mV -> ~1 % a sigma, for the 16-sample run (DR3).
* W/L = 1 puts the unit at Vov ~ 0.2 V at code 0 (0.625 uA a unit) and ~0.8 V at full scale
* (10 uA a unit): VSG 1.20 V and 1.81 V at tt (unit DC sweep, tt, 27 C, schematic). L = 10 um
* keeps the drain term of TEST (1.0 V) against BAT (0-1.2 V) small (channel-length modulation).
* The pass is 1000 units: 10 instances of W=1000 nf=100 (fingers of 10 um), each its own
* mismatch draw; C_PG = 1002 x 100 um2 x 2.9 fF/um2 x 2/3 ~ 195 pF plus overlap (A5, DR2).
* Junction areas: 0.6 um diffusions, shared between fingers (51 strips a side for nf=100).
* Wells of the pass, replica and detector sit on VW = max(VDD, BAT) (DR5).

.subckt pass PS RS PG BAT TEST DET RSELH RSELHB VW VDD VSS
* ---- pass: 1000 unit fingers (A1: 1000 N, N = 1) ----
XP1  BAT PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=306 as=306 pd=81.2 ps=81.2
XP2  BAT PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=306 as=306 pd=81.2 ps=81.2
XP3  BAT PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=306 as=306 pd=81.2 ps=81.2
XP4  BAT PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=306 as=306 pd=81.2 ps=81.2
XP5  BAT PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=306 as=306 pd=81.2 ps=81.2
XP6  BAT PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=306 as=306 pd=81.2 ps=81.2
XP7  BAT PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=306 as=306 pd=81.2 ps=81.2
XP8  BAT PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=306 as=306 pd=81.2 ps=81.2
XP9  BAT PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=306 as=306 pd=81.2 ps=81.2
XP10 BAT PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=306 as=306 pd=81.2 ps=81.2
* ---- replica: one unit finger, source on Rrep (A5 replica); drain to TEST through the switch ----
XR1  RD PG RS VW sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10 ad=6 as=6 pd=21.2 ps=21.2
* ---- detector finger: one unit finger with the pass's source; it passes Ichg/1000 into DET,
* where the OTA's Iu/8 sink decides when the turn-on boost ends (DR1) ----
XD1  DET PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10 ad=6 as=6 pd=21.2 ps=21.2
* ---- TEST switch: NMOS, gate at VDD level, source near 1.0 V: VGS >= 2 V, Ron ~1 kohm, so
* 10 uA drops ~10 mV, well inside the replica's ~0.7 V of spare VSD (A5 replica) ----
XST  RD RSELH TEST VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=6 as=6 pd=21.2 ps=21.2
* ---- well switch VW = max(VDD, BAT) (DR5): two cross-coupled PMOS, bodies on VW; W=10 for a
* low-resistance well tie (only junction leakage and PG's pull-up flow through them) ----
XW1  VW BAT VDD VW sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=6 as=6 pd=21.2 ps=21.2
XW2  VW VDD BAT VW sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=6 as=6 pd=21.2 ps=21.2
* ---- PG to VW while VDD < BAT (DR5): on only when the supply has fallen below the cell;
* minimum size, it charges ~200 pF in microseconds ----
XPU  PG VDD VW VW sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
.ends pass
