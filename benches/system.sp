system: the whole charger, sequencer included, in test mode over its first four codes
.param vbat=0.6
.include benches/common/fixture.spice
.include build/seq/test_seq.spice
.include cells/core.spice
.include cells/charger_analog.spice
.include cells/charger.spice
.include benches/common/clock_1mhz.spice
* tester: 1 MHz clock, RST_N released at 2 us, TM raised at 3 us
RCLK clks clk 100
VRST rstp 0 dc 0 pwl(0 0 2u 0 2.002u {vdd18})
RRST rstp rst_n 1k
VTM tmp 0 dc 0 pwl(0 0 3u 0 3.002u {vdd18})
RTM tmp tm 1k
* CODE and EN pins held low: the sequencer drives code, EN and RSEL in test mode
VPIN pinp 0 0
RP0 pinp code0 1k
RP1 pinp code1 1k
RP2 pinp code2 1k
RP3 pinp code3 1k
RPE pinp en 1k
CDONE done 0 20f
XDUT vdd 0 vdd18 bat test iref code0 code1 code2 code3 en tm clk rst_n done charger
.control
save i(vcell) i(vtest) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.ens)
let stop = 138u
* Steps up to 50 ns between the clock's edges, whose corners force fine steps through each edge
tran 5n $&stop 0 50n
* ichg_err_lsb and rep_err_pct at the end of each dwell: tools/measure.py system (record to stop_us)
let stop_us = stop*1e6
echo "stop_us = $&stop_us"
wrdata system.dat i(vcell) i(vtest) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.ens)
.endc
.end
