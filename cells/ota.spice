* Error amplifier
.subckt ota INP INN OUT DET IB ENH ENHB VW VDD VSS

* bias
XMPD pb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=80 L=4 nf=8 ad=27 as=27 pd=95.4 ps=95.4
* 75 squares under the diode: IB sits 0.25 V below pb and biases the PMOS cascodes
XR2 pb IB VSS sky130_fd_pr__res_high_po w=1 l=75
* NMOS reference: four PMOS units into four NMOS units. Both are large (160 and 64 um2) because
* their mismatch sets the tail against the fold sources; MPLC copies the fold sources' VSD.
XMPL1 nl1 pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 nf=4 ad=15 as=15 pd=53 ps=53
XMPLC vnb IB nl1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMND vnb vnb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 nf=4 ad=3 as=3 pd=13 ps=13
* NMOS cascode bias
XMPL2 vcn pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=6 as=6 pd=21.2 ps=21.2
XMNCB vcn vcn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* input pair and tail
* Tail: 48 NMOS units, 60 uA. W/L = 1/4 units keep the NMOS mirror's current mismatch low.
XMT tail vnb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=96 L=8 nf=48 ad=29.4 as=29.4 pd=127.4 ps=127.4
XMIP f1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=400 L=1.5 nf=4 ad=150 as=150 pd=503 ps=503
XMIN f2 INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=400 L=1.5 nf=4 ad=150 as=150 pd=503 ps=503

* folded cascode
* Fold sources: 27 PMOS units each, half the tail (24 units) plus 3 units for the output branch.
* The margin is ten times the branch current's spread from the mirrors' mismatch (0.35 uA at
* ss_cold), so no draw starves the output; grow the fold sources with the tail.
XMPS1 f1 pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=270 L=4 nf=27 ad=84 as=84 pd=296.8 ps=296.8
XMPS2 f2 pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=270 L=4 nf=27 ad=84 as=84 pd=296.8 ps=296.8
XMPC1 nb IB f1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=12 as=12 pd=41.2 ps=41.2
XMPC2 up IB f2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=12 as=12 pd=41.2 ps=41.2
XMNC1 nb vcn nc1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 ad=6 as=6 pd=21.2 ps=21.2
XMNC2 OUT vcn nc2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 ad=6 as=6 pd=21.2 ps=21.2
XMNB1 nc1 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 ad=6 as=6 pd=21.2 ps=21.2
XMNB2 nc2 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 ad=6 as=6 pd=21.2 ps=21.2

* output isolation
* Every PMOS path up to OUT passes MI, whose well is on VW and whose gate is driven from VW:
* with the supply below the cell, OUT sits at VW and nothing on it conducts into VDD.
XMI OUT iso up VW sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=12 as=12 pd=41.2 ps=41.2
XMIVP iso ENH VW VW sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMIVN iso ENH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* pull-up while disabled: from VDD, not VW, so PG's charge is not drawn through the well
* switch; MSU2 (well on VW) opens it when VDD falls below the cell, its gate on vdl
* Weak on purpose: as PG rises the pass's channel charge leaves through its drain into the cell,
* and a strong pull-up (W=20 L=0.5) gave +54 % of code 0's current for ~10 ns at every disable.
XMSU su ENH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMSU2 OUT vdl su VW sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=12 as=12 pd=41.2 ps=41.2
* vdl: VW when VDD is absent, 0 otherwise
XMVDP vdl VDD VW VW sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMVDN vdl VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* enable
XMSP pb ENH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMSN vnb ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMSB nb ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMSD DET ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMPF1 f1 ENH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMPF2 f2 ENH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* detector finger input
* DET takes the finger's whole current (Ichg/1000) into a diode, so the finger stays saturated
* and its current measures the pass's gate drive up to twice full scale.
* MDB: a few tens of nA keep DET on the diode's curve from the enable edge.
XMDB DET pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMDD DET DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 nf=4 ad=1.5 as=1.5 pd=8 ps=8

* boost release comparator
* x4 against 0.45 uA: trips when the finger passes ~0.1 uA, below where the boost's taper ends,
* so the trip's delay only decides how much of the taper is used.
XMDM dx DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=1 nf=16 ad=5.1 as=5.1 pd=27.2 ps=27.2
XMDP dx pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=3.5 L=4 ad=2.1 as=2.1 pd=8.2 ps=8.2
XMSX dx ENH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* strong P, weak N: trips early on dx's fall
XMX1N dxb dx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMX1P dxb dx VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* release latch
* arm is set while disabled and cleared by the comparator's first trip; the long-L inverter
* only holds it, so the set and clear devices overpower it.
XMLS arm ENH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMLC arm dxb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMLAN armb arm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMLAP armb arm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMLBN arm armb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMLBP arm armb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.6 as=0.6 pd=3.2 ps=3.2

* gate drive clamp
* The finger's current / 8 against 3 uA: above ~24 uA (about 2.4 x full scale) the excess,
* x256, pulls OUT up and bounds the pass's gate drive; x256 outweighs the amplifier's pull-down.
* At 1.2 x full scale the small mirror's mismatch clamped regulation (full scale 1.1 % low at
* sf_cold, 3.0 V); the open cell itself is handled by the guard.
XMCM cy DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMCR cy pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=2 ad=10.8 as=10.8 pd=37.8 ps=37.8
XMCY cy cy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMCP up cy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=256 L=1 nf=16 ad=81.6 as=81.6 pd=282.2 ps=282.2
XMSY cy ENH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* turn-on boost
* The taper's gate bg is a diode fed by 1.25 uA less eight times the detector finger's current:
* the boost tapers to nothing as the charge current nears 0.16 mA (0.31 mA at codes 0 and 1,
* where the bias is doubled), below every code's target, whatever the comparator's delay. MB1
* ends it at the latch's trip, and MBK then holds bg down against the trip edges' coupling.
XMBI bgs pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=6 as=6 pd=21.2 ps=21.2
XMBE bg armb bgs VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMBD bg bg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMBT bg DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 nf=32 ad=9.9 as=9.9 pd=52.8 ps=52.8
XMBK bg armb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMB2 OUT ENH nb1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=6 as=6 pd=21.2 ps=21.2
XMB1 nb1 arm nbg VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=6 as=6 pd=21.2 ps=21.2
* beside the taper's diode, so that bg stays short
XMBG nbg bg nb2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=6 as=6 pd=21.2 ps=21.2
* 80 NMOS units, 100 uA
XMBS nb2 vnb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=8 nf=80 ad=48.6 as=48.6 pd=210.6 ps=210.6
* holds the boost path at VDD while disabled, so MB2 takes no charge from PG at the enable edge
XMBP nb1 ENH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* slew enhancement
* Off in regulation (fold nodes ~0.3 V below VDD); a fold node collapsed by a large error turns
* on a pull-down (f2, x4 mirror, ~40 uA) or a pull-up (f1).
XMSR1 sr1 f2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMSR2 sr1 sr1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMSR3 sr3 sr1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 nf=2 ad=3.6 as=3.6 pd=13.8 ps=13.8
XMSR4 OUT ENH sr3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMSR5 up f1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 nf=2 ad=3.6 as=3.6 pd=13.8 ps=13.8
.ends ota
