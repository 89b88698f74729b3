* a MOS line without its length, and no .ends
.subckt tiny A B G W
X0 A G B W sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10
