* idac: NMOS-mirror current DAC with cascoded unit currents, bit switches and bias legs.
* Ports: IREF B0 B1 B2 B3 BB0 BB1 BB2 BB3 ENH ENHB ISET IBOTA IRSNS VDD VSS
*   IREF      the bench's 10 uA reference flows into this pin: a diode of 4 units to VSS (pin
*             ~1.15 V at tt, 1.10-1.18 V over the corners).
*   B[3:0]    code bits, VDD-level logic, high = on; BB[3:0] their complements (level shifters).
*   ENH, ENHB enable from the guard, VDD-level, and its complement.
*   ISET      sinks (n+1) x Iu from the SET node (VDD - 15.6 mV to VDD - 250 mV through the
*             6.25 kohm Rset): an always-on unit plus binary units 1/2/4/8, Iu = Iref/4 = 2.5 uA,
*             so 2.5 uA at code 0 to 40 uA at code 15. No current while ENH is low.
*   IBOTA     sinks 4 x Iu = 10 uA from the OTA's bias diode (pin ~VDD - 1.2 V) while ENH is high.
*   IRSNS     sinks Iu = 2.5 uA from the guard's sense node (weak pull-up) whenever IREF is present,
*             whatever ENH holds (it tells the guard that the reference is there).
*   VDD, VSS  3.0-3.6 V supply and ground.
* Follows architecture A1 (ratio-metric set voltage: Iset = (n+1) Iref/4), A3 (idac), A5 (Iu against
* Iref mismatch <= 0.3 % at full scale, INL <= 0.25 LSB, DAC output resistance >= 30 Mohm at full
* scale, DAC's own supply current within the 20 uA bias and guard line), DR8 (cascode for line
* regulation: SET moves 0.6 V with the supply).
* Structure: every unit is a separate g5v0d10v5 instance W=8 L=20 (WL = 160 um2; sigma(Vt) =
* 8.2 mV um / sqrt(160) = 0.65 mV, gm/Id ~5.3/V at tt, 6.0/V at -20 C, so sigma(Iu) ~0.35-0.39 %
* per unit and sigma(16 units / 4 diode units) = 0.56 x that = 0.19-0.22 % at full scale, within
* the 0.3 % of A5, read as one sigma beside the OTA's 0.6 % sigma).
* Strong inversion (Vov ~0.3 V) keeps gm/Id low for matching. Each output unit has its own
* cascode (W=8 L=1, same current density in every branch, so every unit drain sits at the same
* voltage whatever the code). The cascode gate VCAS comes from a stacked-diode leg that copies a
* unit and a half-width cascode, so the unit drains sit at ~VG, the diode's own drain voltage:
* no systematic Iu/Iref error from the drain voltage. Bit switches and the enable switch are
* transmission gates (B/BB, ENH/ENHB) above the cascodes; an off branch carries no current (no
* steering, so no supply current for off units). The switches sit above the cascodes, so their
* resistance and charge injection do not reach the unit drains.
* Own supply current: the two bias legs, ~1.2 uA each, 2.4 uA in all (the guard's pull-up current
* through IRSNS, and ISET and IBOTA, are counted in the other blocks).
* Junction areas: g5v0d10v5 ad=as=W*0.6, pd=ps=2*(W+0.6).
.subckt idac IREF B0 B1 B2 B3 BB0 BB1 BB2 BB3 ENH ENHB ISET IBOTA IRSNS VDD VSS
* ==== reference diode: 4 units in parallel, each its own instance (A5 matching) ====
* reference diode unit 1 of 4: W=8 L=20, WL 160 um2 for 0.35 % unit sigma at Vov ~0.3 V (A5)
XRD0 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* reference diode unit 2 of 4: W=8 L=20, WL 160 um2 for 0.35 % unit sigma at Vov ~0.3 V (A5)
XRD1 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* reference diode unit 3 of 4: W=8 L=20, WL 160 um2 for 0.35 % unit sigma at Vov ~0.3 V (A5)
XRD2 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* reference diode unit 4 of 4: W=8 L=20, WL 160 um2 for 0.35 % unit sigma at Vov ~0.3 V (A5)
XRD3 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ==== ISET: always-on unit and binary units 1/2/4/8, each unit with its own cascode ====
* ISET unit 0: always-on unit (code 0 gives Iu); W=8 L=20 as the diode units, a separate instance so it mismatches (A5)
XU0 D0 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of unit 0: W=8 L=1, multiplies the unit's ~100 Mohm by its gm*ro; DAC Rout at 40 uA >= 0.5 Gohm against >= 30 Mohm (DR8)
XC0 ISUM VCAS D0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ISET unit 1: bit 0, weight 1; W=8 L=20 as the diode units, a separate instance so it mismatches (A5)
XU1 D1 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of unit 1: W=8 L=1, multiplies the unit's ~100 Mohm by its gm*ro; DAC Rout at 40 uA >= 0.5 Gohm against >= 30 Mohm (DR8)
XC1 A1 VCAS D1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ISET unit 2: bit 1, weight 2; W=8 L=20 as the diode units, a separate instance so it mismatches (A5)
XU2 D2 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of unit 2: W=8 L=1, multiplies the unit's ~100 Mohm by its gm*ro; DAC Rout at 40 uA >= 0.5 Gohm against >= 30 Mohm (DR8)
XC2 A2 VCAS D2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ISET unit 3: bit 1, weight 2; W=8 L=20 as the diode units, a separate instance so it mismatches (A5)
XU3 D3 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of unit 3: W=8 L=1, multiplies the unit's ~100 Mohm by its gm*ro; DAC Rout at 40 uA >= 0.5 Gohm against >= 30 Mohm (DR8)
XC3 A2 VCAS D3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ISET unit 4: bit 2, weight 4; W=8 L=20 as the diode units, a separate instance so it mismatches (A5)
XU4 D4 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of unit 4: W=8 L=1, multiplies the unit's ~100 Mohm by its gm*ro; DAC Rout at 40 uA >= 0.5 Gohm against >= 30 Mohm (DR8)
XC4 A3 VCAS D4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ISET unit 5: bit 2, weight 4; W=8 L=20 as the diode units, a separate instance so it mismatches (A5)
XU5 D5 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of unit 5: W=8 L=1, multiplies the unit's ~100 Mohm by its gm*ro; DAC Rout at 40 uA >= 0.5 Gohm against >= 30 Mohm (DR8)
XC5 A3 VCAS D5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ISET unit 6: bit 2, weight 4; W=8 L=20 as the diode units, a separate instance so it mismatches (A5)
XU6 D6 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of unit 6: W=8 L=1, multiplies the unit's ~100 Mohm by its gm*ro; DAC Rout at 40 uA >= 0.5 Gohm against >= 30 Mohm (DR8)
XC6 A3 VCAS D6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ISET unit 7: bit 2, weight 4; W=8 L=20 as the diode units, a separate instance so it mismatches (A5)
XU7 D7 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of unit 7: W=8 L=1, multiplies the unit's ~100 Mohm by its gm*ro; DAC Rout at 40 uA >= 0.5 Gohm against >= 30 Mohm (DR8)
XC7 A3 VCAS D7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ISET unit 8: bit 3, weight 8; W=8 L=20 as the diode units, a separate instance so it mismatches (A5)
XU8 D8 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of unit 8: W=8 L=1, multiplies the unit's ~100 Mohm by its gm*ro; DAC Rout at 40 uA >= 0.5 Gohm against >= 30 Mohm (DR8)
XC8 A4 VCAS D8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ISET unit 9: bit 3, weight 8; W=8 L=20 as the diode units, a separate instance so it mismatches (A5)
XU9 D9 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of unit 9: W=8 L=1, multiplies the unit's ~100 Mohm by its gm*ro; DAC Rout at 40 uA >= 0.5 Gohm against >= 30 Mohm (DR8)
XC9 A4 VCAS D9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ISET unit 10: bit 3, weight 8; W=8 L=20 as the diode units, a separate instance so it mismatches (A5)
XU10 D10 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of unit 10: W=8 L=1, multiplies the unit's ~100 Mohm by its gm*ro; DAC Rout at 40 uA >= 0.5 Gohm against >= 30 Mohm (DR8)
XC10 A4 VCAS D10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ISET unit 11: bit 3, weight 8; W=8 L=20 as the diode units, a separate instance so it mismatches (A5)
XU11 D11 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of unit 11: W=8 L=1, multiplies the unit's ~100 Mohm by its gm*ro; DAC Rout at 40 uA >= 0.5 Gohm against >= 30 Mohm (DR8)
XC11 A4 VCAS D11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ISET unit 12: bit 3, weight 8; W=8 L=20 as the diode units, a separate instance so it mismatches (A5)
XU12 D12 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of unit 12: W=8 L=1, multiplies the unit's ~100 Mohm by its gm*ro; DAC Rout at 40 uA >= 0.5 Gohm against >= 30 Mohm (DR8)
XC12 A4 VCAS D12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ISET unit 13: bit 3, weight 8; W=8 L=20 as the diode units, a separate instance so it mismatches (A5)
XU13 D13 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of unit 13: W=8 L=1, multiplies the unit's ~100 Mohm by its gm*ro; DAC Rout at 40 uA >= 0.5 Gohm against >= 30 Mohm (DR8)
XC13 A4 VCAS D13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ISET unit 14: bit 3, weight 8; W=8 L=20 as the diode units, a separate instance so it mismatches (A5)
XU14 D14 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of unit 14: W=8 L=1, multiplies the unit's ~100 Mohm by its gm*ro; DAC Rout at 40 uA >= 0.5 Gohm against >= 30 Mohm (DR8)
XC14 A4 VCAS D14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ISET unit 15: bit 3, weight 8; W=8 L=20 as the diode units, a separate instance so it mismatches (A5)
XU15 D15 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of unit 15: W=8 L=1, multiplies the unit's ~100 Mohm by its gm*ro; DAC Rout at 40 uA >= 0.5 Gohm against >= 30 Mohm (DR8)
XC15 A4 VCAS D15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* bit 0 switch N (gate B0): W=2 L=0.5, a few kohm on at 2.5 uA; minimum charge injection into SET
XSN0 A1 B0 ISUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* bit 0 switch P (gate BB0): W=2 L=0.5, conducts well at ISET ~VDD where the N half is weak
XSP0 A1 BB0 ISUM VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* bit 1 switch N (gate B1): W=2 L=0.5, a few kohm on at 5 uA; minimum charge injection into SET
XSN1 A2 B1 ISUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* bit 1 switch P (gate BB1): W=2 L=0.5, conducts well at ISET ~VDD where the N half is weak
XSP1 A2 BB1 ISUM VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* bit 2 switch N (gate B2): W=2 L=0.5, a few kohm on at 10 uA; minimum charge injection into SET
XSN2 A3 B2 ISUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* bit 2 switch P (gate BB2): W=2 L=0.5, conducts well at ISET ~VDD where the N half is weak
XSP2 A3 BB2 ISUM VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* bit 3 switch N (gate B3): W=2 L=0.5, a few kohm on at 20 uA; minimum charge injection into SET
XSN3 A4 B3 ISUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* bit 3 switch P (gate BB3): W=2 L=0.5, conducts well at ISET ~VDD where the N half is weak
XSP3 A4 BB3 ISUM VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* enable switch N (gate ENH): W=4 L=0.5, carries up to 40 uA with < 0.1 V drop
XEN ISUM ENH ISET VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
* enable switch P (gate ENHB): W=4 L=0.5, strong at ISET ~VDD
XEP ISUM ENHB ISET VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
* ==== IBOTA: 4 units with cascodes, switched by ENH (OTA bias, 10 uA) ====
* IBOTA unit 0: W=8 L=20 (same unit, so the OTA bias is 4 x Iu = Iref)
XUB0 DB0 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of IBOTA unit 0: W=8 L=1, as the ISET cascodes (OTA bias does not move with VDD)
XCB0 AB VCAS DB0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* IBOTA unit 1: W=8 L=20 (same unit, so the OTA bias is 4 x Iu = Iref)
XUB1 DB1 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of IBOTA unit 1: W=8 L=1, as the ISET cascodes (OTA bias does not move with VDD)
XCB1 AB VCAS DB1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* IBOTA unit 2: W=8 L=20 (same unit, so the OTA bias is 4 x Iu = Iref)
XUB2 DB2 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of IBOTA unit 2: W=8 L=1, as the ISET cascodes (OTA bias does not move with VDD)
XCB2 AB VCAS DB2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* IBOTA unit 3: W=8 L=20 (same unit, so the OTA bias is 4 x Iu = Iref)
XUB3 DB3 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* cascode of IBOTA unit 3: W=8 L=1, as the ISET cascodes (OTA bias does not move with VDD)
XCB3 AB VCAS DB3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* IBOTA enable switch N (gate ENH): W=2 L=0.5, 10 uA
XBN AB ENH IBOTA VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* IBOTA enable switch P (gate ENHB): W=2 L=0.5; the pin sits ~VDD - 1.2 V where both halves conduct
XBP AB ENHB IBOTA VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* ==== IRSNS: one unit, always on while IREF is present (guard's IREF-good sense, A3) ====
* IRSNS unit: W=8 L=20, 2.5 uA against the guard's < 1 uA pull-up (>= 3x margin); no cascode (a level, not a precise current)
XUS IRSNS IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
* ==== cascode bias: VCAS = VG + VGS(cascode), from two ~1.2 uA legs (A5 supply budget) ====
* leg A sink: half-width unit (W=4 L=20) on VG, ~1.2 uA; sets both legs' current
XBA PB IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
* leg A PMOS diode: W=2 L=4, VSG ~1.2 V at 1.2 uA
XBP1 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
* leg B PMOS source, mirror of XBP1 (1:1): needs VSD >= ~0.3 V, has >= 0.5 V (VCAS <= 2.5 V at VDD 3.0 V)
XBP2 VCAS PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
* leg B top diode: half-width cascode (W=4 L=1) at ~half Iu, so its VGS equals a cascode's
XBT VCAS VCAS BM VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
* leg B bottom diode: W=4 L=20 as XBA, so BM ~VG and every unit drain sits at ~VG
XBB BM BM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
* VCAS decoupling to VSS, 0.2 pF MIM (10x10 um): holds the cascode gates against switch kicks
XCV VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* ==== wire load estimates ====
* wire load estimate, ~50 fF: VG (IREF) runs along all 25 units and the bias leg
CW1 IREF VSS 50f
* wire load estimate, ~30 fF: VCAS runs along the 20 cascodes
CW2 VCAS VSS 30f
* wire load estimate, ~20 fF: ISUM collects the five branches
CW3 ISUM VSS 20f
.ends idac
