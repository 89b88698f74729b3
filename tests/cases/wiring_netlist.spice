* a tiny extracted netlist for tools/wiring_estimate.py double
.subckt tiny A B C W
R1 A B sky130_fd_pr__res_generic_m3 w=5 l=11.09
R2 B C sky130_fd_pr__res_generic_m1 l=30 w=0.5
XM1 A C B W sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
C1 A B 1f
.ends tiny
