* Pass device and replica
.subckt pass PS RS PG BAT TEST DET RSELH RSELHB ENH VW VDD VSS

* pass: 1000 unit fingers W=10 L=10
* Ten groups of 100 fingers, each its own mismatch draw.
XP1  inner PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XP2  inner PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XP3  inner PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XP4  inner PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XP5  inner PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XP6  inner PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XP7  inner PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XP8  inner PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XP9  inner PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XP10 inner PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6

* drain cascodes, pass and replica
* Gate on VSS, well on VW: the body effect alone lifts both inner drains to 1.3-1.8 V, above the
* cell and the test pin, so pass and replica see one drain voltage whatever the cell's level; the
* replica's cascode is one unit of the pass's, at the same current density.
XC1  BAT VSS inner VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=1 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XC2  BAT VSS inner VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=1 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XC3  BAT VSS inner VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=1 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XC4  BAT VSS inner VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=1 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XC5  BAT VSS inner VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=1 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XC6  BAT VSS inner VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=1 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XC7  BAT VSS inner VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=1 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XC8  BAT VSS inner VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=1 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XC9  BAT VSS inner VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=1 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XC10 BAT VSS inner VW sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=1 nf=100 ad=303 as=303 pd=1070.6 ps=1070.6
XRC  replica_out VSS replica_inner VW sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 ad=6 as=6 pd=21.2 ps=21.2

* replica
* Two fingers of W=10 L=20: the unit's W/L and finger width in four times its area, which halves
* the Vt mismatch that enters almost undegenerated at code 0.
XR1  replica_inner PG RS VW sky130_fd_pr__pfet_g5v0d10v5 W=20 L=20 nf=2 ad=9 as=9 pd=31.8 ps=31.8

* detector finger
XD1  DET PG PS VW sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10 ad=6 as=6 pd=21.2 ps=21.2

* test switch
XST  replica_out RSELH TEST VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=6 as=6 pd=21.2 ps=21.2

* well switch, VW = max(VDD, BAT)
* XW1 is wide so that VW, the pass's body, follows supply ripple: at W=10 VW kept 91 % of a
* 1 MHz ripple against the well's capacitance, and the body effect tripled the current's ripple.
XW1  VW BAT VDD VW sky130_fd_pr__pfet_g5v0d10v5 W=80 L=0.5 nf=8 ad=27 as=27 pd=95.4 ps=95.4
XW2  VW VDD BAT VW sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=6 as=6 pd=21.2 ps=21.2

* gate pull-up
* Gate on ENH, which is low whenever the supply is absent or the charger disabled, so PG sits at
* VW even with VDD floating near the cell's level, where a gate on VDD left it loose.
* Weak, as the amplifier's pull-up, so that the gate's rise at a disable stays slow.
XPU  PG ENH VW VW sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
.ends pass
