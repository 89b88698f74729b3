* Supply and reference guard
.subckt guard ENIN RSELIN VDD18 IRSNS VREF BAT VDD VSS ENH ENHB RSELH RSELHB

* comparator bias
* Tails are half units mirrored from the reference diode (VREF), so with the reference gone
* both comparators lose their bias and their outputs fall to "bad".
XTA TA VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
XTB TB VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2

* VDD18 divider, 16/19
* VDD18 good at 1.14 V x 19/16 = 1.35 V (1.31-1.40 V over the reference's 1.10-1.18 V), above
* the level shifters' slow region and below the supply's 1.62 V minimum.
XD18_17 VDD18 d18_17 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XD18_18 d18_17 d18_18 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XD18_19 d18_18 D18 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XD18_1 D18 d18_1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XD18_2 d18_1 d18_2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XD18_3 d18_2 d18_3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XD18_4 d18_3 d18_4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XD18_5 d18_4 d18_5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XD18_6 d18_5 d18_6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XD18_7 d18_6 d18_7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XD18_8 d18_7 d18_8 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XD18_9 d18_8 d18_9 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XD18_10 d18_9 d18_10 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XD18_11 d18_10 d18_11 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XD18_12 d18_11 d18_12 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XD18_13 d18_12 d18_13 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XD18_14 d18_13 d18_14 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XD18_15 d18_14 d18_15 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XD18_16 d18_15 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50

* VDD18 comparator
* G18 high (good) needs the PMOS mirror to pull it up, so an unbiased or starved comparator
* reads "bad"; the weak pull-down settles it there when both halves are off.
XA1 G18 VREF TA VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
XA2 PA D18 TA VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
XA3 PA PA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XA4 G18 PA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XA5 G18 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XCA G18 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* VDD divider, 13/28 rising and 13/25 falling
* Release at 1.14 V x 28/13 = 2.46 V; once good, XH shorts three top units and the lockout
* trips only below 1.14 V x 25/13 = 2.19 V.
* Units of L = 200 (about 200 kohm each at tt) hold the divider to 0.66 uA at 3.3 V, a small
* share of the disabled supply current; the levels depend on the ratio only. The node is slower
* for it: a step to 2.0 V trips the lockout in 0.4 us.
XDV_14 VDD dv_14 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_15 dv_14 dv_15 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_16 dv_15 DVH VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_17 DVH dv_17 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_18 dv_17 dv_18 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_19 dv_18 dv_19 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_20 dv_19 dv_20 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_21 dv_20 dv_21 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_22 dv_21 dv_22 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_23 dv_22 dv_23 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_24 dv_23 dv_24 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_25 dv_24 dv_25 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_26 dv_25 dv_26 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_27 dv_26 dv_27 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_28 dv_27 DV VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_1 DV dv_1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_2 dv_1 dv_2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_3 dv_2 dv_3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_4 dv_3 dv_4 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_5 dv_4 dv_5 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_6 dv_5 dv_6 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_7 dv_6 dv_7 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_8 dv_7 dv_8 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_9 dv_8 dv_9 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_10 dv_9 dv_10 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_11 dv_10 dv_11 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_12 dv_11 dv_12 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XDV_13 dv_12 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200
XH DVH BV VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* VDD comparator
XB1 GV VREF TB VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
XB2 PB DV TB VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
XB3 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XB4 GV PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XB5 GV VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XCB GV VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* comparator outputs to logic, high = bad
XIA1 B18 G18 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XIA2 B18 G18 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XIB1 BV GV VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XIB2 BV GV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* open-cell detector, CO high = cell present
* With the cell open the pass pulls BAT up to the supply, and its stored gate charge would come
* out as a surge at reconnection. The PMOS sees VDD - BAT (at least 1.8 V while charging, near 0
* with the cell open) against half a unit from the reference, and draws no current from the cell.
XCP CO BAT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
XCN CO VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
XIC1 BC CO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XIC2 BC CO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* IREF-good detector, IRSNS high = reference absent
* Weak pull-up of four long devices in series, 0.31-0.53 uA over the corners, against the DAC's
* 2.5 uA sense unit.
XPB1 IRS_1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPB2 IRS_2 VSS IRS_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPB3 IRS_3 VSS IRS_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPB4 IRSNS VSS IRS_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
* Holds IRSNS at "absent" while VDD ramps faster than the pull-up can follow.
XCR VDD IRSNS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* OK = NOR(B18, BV, BC, IRSNS)
XOP1 OK_1 B18 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XOP2 OK_2 BV OK_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XOP4 OK_3 BC OK_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XOP3 OK IRSNS OK_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XON1 OK B18 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XON2 OK BV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XON3 OK IRSNS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XON4 OK BC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* ENH = ENIN and OK
XEP1 ENP ENIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XEP2 ENP OK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XEN1 ENP ENIN EN_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XEN2 EN_M OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XDEP ENH ENP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
XDEN ENH ENP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XDBP ENHB ENH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
XDBN ENHB ENH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* RSELH = RSELIN and ENH
XRP1 RSP RSELIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XRP2 RSP ENH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XRN1 RSP RSELIN RS_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XRN2 RS_M ENH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XDRP RSELH RSP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
XDRN RSELH RSP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XDSP RSELHB RSELH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
XDSN RSELHB RSELH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* wire load estimates
CW1 D18 VSS 5f
CW2 DV VSS 5f
CW3 IRSNS VSS 20f
CW4 VREF VSS 20f
.ends guard
