# Synthesis of the test sequencer (A4) to sky130_fd_sc_hd, run as: yosys -c rtl/synth.tcl
# Environment: SEQ_RTL (rtl/test_seq.sv), SEQ_LIB (the kit's tt Liberty), SEQ_JSON (output),
# SEQ_VLOG (gate-level Verilog, output). Set TMPDIR=/tmp and TERM, or abc can hang.
yosys -import

set rtl  $::env(SEQ_RTL)
set lib  $::env(SEQ_LIB)
set json $::env(SEQ_JSON)
set vlog $::env(SEQ_VLOG)

read_verilog -sv $rtl
synth -top test_seq -flatten
# flip-flops (async reset and set) to kit cells, then the rest through abc; no power-domain
# (lpflow) or probe cells, as in the stock sky130hd flow's list of cells not to use
dfflibmap -dont_use *lpflow* -dont_use *probe* -liberty $lib
abc -dont_use *lpflow* -dont_use *probe* -liberty $lib
opt_clean -purge
# constants to tie cells
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
# the kit cells as blackboxes, so that write_json carries their pin directions
read_liberty -lib -ignore_miss_dir -setattr blackbox $lib
hierarchy -top test_seq
check -assert
stat -liberty $lib
write_json $json
write_verilog -noattr -noexpr $vlog
