system: the whole charger, sequencer included, in test mode over its first four codes
* The charger with the synthesised sequencer as kit cells:
* CLK at 1 MHz (2 ns edges, 100 ohm), RST_N released at 2 us, TM raised at 3 us; CODE and EN
* pins held at 0 (the sequencer drives code, EN and RSEL in test mode); TEST held at 1.0 V.
* tools/measure.py system reads the charge current at the end of each dwell (0.5 us before the
* sequencer's code changes) and prints ichg_err_lsb = worst |I - (n+1) x 0.625 mA| / 0.625 mA
* over codes 0-3, and rep_err_pct, the replica's worst error in test mode.
.param vbat=0.6
.include benches/common/fixture.spice
.include build/seq/test_seq.spice
.include cells/core.spice
.include cells/charger_analog.spice
.include cells/charger.spice
.include benches/common/clock_1mhz.spice
RCLK clks clk 100
VRST rstp 0 dc 0 pwl(0 0 2u 0 2.002u {vdd18})
RRST rstp rst_n 1k
VTM tmp 0 dc 0 pwl(0 0 3u 0 3.002u {vdd18})
RTM tmp tm 1k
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
tran 5n 138u
wrdata system.dat i(vcell) i(vtest) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.ens)
.endc
.end
