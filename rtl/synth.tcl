# Test sequencer synthesis
yosys -import

set rtl  $::env(SEQ_RTL)
set lib  $::env(SEQ_LIB)
set json $::env(SEQ_JSON)
set vlog $::env(SEQ_VLOG)

read_verilog -sv $rtl
synth -top test_seq -flatten

# mapping
# No lpflow cells (they need a second supply) and no probe cells. abc hangs where TERM is unset
# or TMPDIR is long.
dfflibmap -dont_use *lpflow* -dont_use *probe* -liberty $lib
abc -dont_use *lpflow* -dont_use *probe* -liberty $lib
opt_clean -purge

# tie cells
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Kit cells read as blackboxes, so that the JSON carries their pin directions.
read_liberty -lib -ignore_miss_dir -setattr blackbox $lib
hierarchy -top test_seq
check -assert
stat -liberty $lib
write_json $json
write_verilog -noattr -noexpr $vlog
