* tiny, extracted by Magic
.subckt tiny A B G W
X0 A G B W sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=10
X1 B G A W sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=10
X2 A G B W sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.5k ps=10.29 w=10 l=10
X3 A G B W sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=10 l=4
X4 A B W sky130_fd_pr__res_high_po_5p73 l=9.75
C0 A B 1e-15
Cw1 G W 2f
.ends tiny
