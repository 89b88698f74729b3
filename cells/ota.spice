* ota: error amplifier of the charger, a single-stage NMOS-input folded cascode with its enable,
* its PG pull-up and a turn-on boost released by the detector finger
* (architecture A1, A3 ota, A5 loop / offset / supply current / enable budgets; DR1, DR2, DR4, DR8).
* Ports: INP INN OUT DET IB ENH ENHB VDD VSS
*   INP   non-inverting input: SET = K - Iset x Rset, 15.6-250 mV below VDD (A1)
*   INN   inverting input: SNSK, Ichg x 25 ohm below K (A1)
*   OUT   output to PG, the pass gate (~150-250 pF): OUT = +A (INP - INN); it keeps >= 70 dB of
*         gain from 0.33-0.43 V up to VDD - 0.40 V (ss_cold) .. VDD - 0.50 V (ff_hot), block bench;
*         pulled to VDD while disabled
*   DET   drain of the detector finger (pass block); the OTA holds it at a diode voltage (< ~1 V)
*         up to 1.25 uA of finger current, above which DET rises to the finger's source; the boost
*         is released when the finger passes more than ~0.2 uA (Iu/8 in DR1, see the detector)
*   IB    bias input: the current DAC sinks 10 uA from it while enabled (0 when disabled); it sits
*         ~1.4 V below VDD (tt; 1.27-1.55 V over the corners) and needs that much compliance
*   ENH, ENHB  VDD-level enable and its complement (ENH high = charge), from the guard (A3, DR4)
*   VDD, VSS   3.0-3.6 V supply and ground
* Supply current at the VDD pin, tt: 70.6 uA enabled, including the 10 uA that IB draws (A5 budget
* <= 75 uA); 0.1 uA disabled (blk_ota, tt, 2026-12-22, schematic). DET's current (<= 1.25 uA) comes from the detector finger, not VDD.
* Every bias comes from the 10 uA at IB through the PMOS diode MPD (A5).
* Junction areas: 0.6 um diffusions; nf = 1: ad = as = W x 0.6, pd = ps = 2 (W + 0.6); nf > 1
* (finger width Wf = W/nf, diffusions shared): ad = as = (nf + 1)/2 x Wf x 0.6,
* pd = ps = (nf + 1)(Wf + 0.6). Operating points quoted below: tt, 3.3 V, 27 C, full-scale set,
* from the block bench benches/blocks/ota.sp (schematic).

.subckt ota INP INN OUT DET IB ENH ENHB VW VDD VSS

* ---- bias: PMOS diode at IB; every other bias is a copy of it (A5) ----
* MPD: the IB diode, 8 unit fingers (W=10 L=4) of the PMOS mirror family at 1.25 uA each; L=4 for
* low channel-length modulation in the ratios, VSG 1.17 V at 10 uA
XMPD pb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=80 L=4 nf=8 ad=27 as=27 pd=95.4 ps=95.4
* R2: 75 squares of high-res poly (~24 kohm) under the diode: IB = pb - 0.25 V is the cascode bias
* of MPC1/2 and MPLC, giving the fold sources ~0.27-0.3 V of VSD with no extra bias leg
XR2 pb IB VSS sky130_fd_pr__res_high_po w=1 l=75
* MPL1 + MPLC: 2 unit fingers (2.5 uA) into the NMOS diode; MPLC (gate on the cascode bias) gives
* MPL1 the same VSD as the fold sources so the tail and fold currents track over the corners
XMPL1 nl1 pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=2 ad=9 as=9 pd=31.8 ps=31.8
XMPLC vnb IB nl1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
* MPL2 + MNCB: the NMOS cascodes' gate bias vcn = 1.19 V (tt): one PMOS unit finger (1.25 uA) into a
* long NMOS diode (W=1 L=5), so MNB1/2 keep ~0.2 V of VDS (OUT swings to ~0.4 V). A fixed gate
* (not a resistor in the mirror's input) lets the mirror carry the whole fold current while the
* OUT side's fold node is collapsed in a large step.
XMPL2 vcn pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=6 as=6 pd=21.2 ps=21.2
XMNCB vcn vcn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* MND: NMOS diode, 2 unit fingers (W=4 L=2) of the NMOS bias family at 1.25 uA each; L=2 keeps the
* gate area on this line small, so the bias is up ~1 us after the enable edge (DR1)
XMND vnb vnb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 nf=2 ad=3.6 as=3.6 pd=13.8 ps=13.8

* ---- input stage: NMOS pair on an NMOS tail; inputs 0-0.25 V below VDD (A1) ----
* MT: tail, 40 unit fingers = 20 x MND -> 49 uA: 24.5 uA a side gives gm 498 uS (gm/Id 20 /V),
* above the 2 pi 46 kHz C_PG / k0 ~ 450 uS that the code-0 loop needs (A5, DR2)
XMT tail vnb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=2 nf=40 ad=49.2 as=49.2 pd=188.6 ps=188.6
* MIP/MIN: input pair in weak inversion for the most gm per uA; WL = 300 um2 each, so the kit's
* 8.2 mV.um gives 0.67 mV sigma for the pair, the largest share of the 1.5 mV offset budget (A5).
* INP drives the folded side that feeds the mirror, so OUT = +A (INP - INN)
XMIP f1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=200 L=1.5 nf=2 ad=90 as=90 pd=301.8 ps=301.8
XMIN f2 INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=200 L=1.5 nf=2 ad=90 as=90 pd=301.8 ps=301.8

* ---- folded cascode (single stage; the PG load is the dominant pole, A5) ----
* MPS1/2: fold sources, 23 unit fingers -> 28 uA (tail/2 + 3.5 uA into each output branch);
* WL = 920 um2 and Vdsat 0.15 V: their 12 mV.um mismatch enters scaled by gm_ps/gm_in = 0.63,
* ~0.35 mV sigma at the input (A5); the low Vdsat keeps OUT's upper swing at VDD - 0.43 V (tt)
XMPS1 f1 pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=230 L=4 nf=23 ad=72 as=72 pd=254.4 ps=254.4
XMPS2 f2 pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=230 L=4 nf=23 ad=72 as=72 pd=254.4 ps=254.4
* MPC1/2: PMOS cascodes at 3.5 uA, weak inversion (Vdsat 0.09 V) for swing; L=1 keeps the fold
* pole (gm 59 uS on ~0.3 pF, ~30 MHz by hand) far above the ~0.5 MHz unity-gain frequency into
* PG (bench: PM 87-88 deg)
XMPC1 nb IB f1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=12 as=12 pd=41.2 ps=41.2
XMPC2 OUT IB f2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=12 as=12 pd=41.2 ps=41.2
* MNC1/2: NMOS cascodes on a fixed gate bias vcn, Vdsat 0.1 V; L=2 for output resistance (gm ro ~ 1000): DC gain 90 dB
XMNC1 nb vcn nc1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 ad=6 as=6 pd=21.2 ps=21.2
XMNC2 OUT vcn nc2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 ad=6 as=6 pd=21.2 ps=21.2
* MNB1/2: mirror, L=4 and low gm/Id (gm 35 uS, 0.07 of the input's): ~0.13 mV sigma at the input
XMNB1 nc1 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 ad=6 as=6 pd=21.2 ps=21.2
XMNB2 nc2 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 ad=6 as=6 pd=21.2 ps=21.2

* ---- enable (A3, DR4): logic switches only, no bias current needed to hold the off state ----
* MSU: PG pull-up while ENH is low; W=20 gives ~mA at full gate drive, so ~200 pF returns to VDD
* in a fraction of a microsecond (hand estimate; the disable edge is not in the block bench)
XMSU OUT ENH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=12 as=12 pd=41.2 ps=41.2
* MSP: holds the PMOS bias at VDD while disabled (fold sources, leg, detector sources off); minimum
XMSP pb ENH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* MSN: holds the NMOS bias at VSS while disabled (tail, boost and detector sinks off); minimum
XMSN vnb ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* MSB: holds the output mirror's gate at VSS while disabled, so it draws nothing from OUT at VDD
XMSB nb ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* MSD: holds DET at VSS while disabled (the detector finger is off with PG at VDD); minimum
XMSD DET ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* ---- boost release detector (DR1): a current comparator on the detector finger's current ----
* DET is kept at a low-impedance diode voltage, so the ~40-60 fF of DET wiring and finger drain is
* not charged through a volt before the decision (a plain Iu/8 sink on DET released the boost only
* at ~0.68 mA of charge at tt, past code 0's 0.625 mA: 7-9 % overshoot). The finger current enters
* MDD and is mirrored x4 by MDM against MDP's ~0.9 uA: the boost stops when the finger passes ~0.2
* uA (0.17-0.24 uA over the four corners, static), which with the comparator's delay lands at
* 0.40-0.50 mA of charge current (0.35-0.52 mA over 16 mismatch samples at tt), below code 0's
* target, so the boost itself causes no overshoot.
* MDB: tens-of-nA pre-bias off the PMOS bias (W=1 L=20) holds DET on MDD's diode curve from the
* enable edge, so PG's fall does not leave DET below ground (without it DET sat at -0.1 V and the
* finger had to recharge it first); W=1 keeps the gate small (W=2 coupled pb's fall into DET)
XMDB DET pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
* MDD/MDM: diode and x4 mirror, W=1 L=1 fingers: small capacitance on the comparator node
XMDD DET DET ns1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMDM dx DET ns2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 nf=4 ad=1.5 as=1.5 pd=8 ps=8
* MDL: one NMOS bias finger (1.25 uA) under the diode: above that (full scale: ~10 uA) the finger
* is limited to 1.25 uA, DET rising to the finger's source (within VSS..VDD)
XMDL ns1 vnb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
* MDL2: 4 fingers under the mirror, matching MDL's drop so the x4 ratio holds near the threshold
XMDL2 ns2 vnb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 nf=4 ad=6 as=6 pd=23 ps=23
* MDP: comparator reference, 0.7 of a PMOS unit finger (~0.9 uA); sets the release threshold
XMDP dx pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=7 L=4 ad=4.2 as=4.2 pd=15.2 ps=15.2
* MSX: holds the comparator node high while disabled, so the boost is armed at the enable edge
XMSX dx ENH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* MX1: first inverter, strong P / weak N (threshold ~2 V) so it trips early on dx's fall
XMX1N dxb dx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMX1P dxb dx VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
* MX2: second inverter, minimum size: bst high = boost on
XMX2N bst dxb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMX2P bst dxb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* ---- turn-on boost (DR1): >= 50 uA from OUT to VSS until the detector releases it ----
* MB1/MB2: switches in series, gated by bst and by ENH (boost only while enabled); W=10 L=0.5
* drops < 0.1 V at 130 uA with a full logic gate drive
XMB1 nb1 bst nb2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=6 as=6 pd=21.2 ps=21.2
XMB2 OUT ENH nb1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=6 as=6 pd=21.2 ps=21.2
* MBS: boost current source, 80 fingers of the NMOS bias family = 40 x MND -> ~100 uA (94-99 uA
* over the four corners; an L=1 source gave 88-128 uA and a late release at sf_cold)
XMBS nb2 vnb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=320 L=2 nf=80 ad=97.2 as=97.2 pd=372.6 ps=372.6

* ---- slew enhancement: off in regulation, on in a large step ----
* With the tail (49 uA) above one fold source (28 uA), a large error collapses the fold node of
* the side that takes the tail, and OUT could sink only 2 x 28 - 49 = 7 uA: a 0.6 V slew of PG
* at full-scale enable took ~17 us (enable bench, tt, code 15: settle 21 us). A collapsed fold
* node (f2 or f1 ~1.5 V below VDD) turns on a PMOS that sees it; in regulation the fold nodes
* sit ~0.27 V below VDD, far under |Vt|, and these devices are off (no small-signal effect).
* MSR1-3: f2 collapsed (too little charge current) -> ~10 uA, mirrored x4 -> ~40 uA pulling OUT
* down; MSR4 keeps the output side off while disabled.
XMSR1 sr1 f2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMSR2 sr1 sr1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMSR3 sr3 sr1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 nf=2 ad=3.0 as=3.0 pd=10.4 ps=10.4
XMSR4 OUT ENH sr3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
* MSR5: f1 collapsed (too much charge current) -> pulls OUT up directly
XMSR5 OUT f1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 nf=2 ad=3.0 as=3.0 pd=10.4 ps=10.4
* MPF1/2: hold f1 and f2 at VDD while disabled (the fold sources are off and the nodes would
* float low): otherwise MSR1 draws ~60 uA from VDD while disabled (blk_ota, tt: ioff 61.6 uA)
* and MSR5 fights the boost at the enable edge; minimum size, off while enabled
XMPF1 f1 ENH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMPF2 f2 ENH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

.ends ota
