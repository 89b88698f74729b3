seq block bench: test sequencer as synthesised kit cells, first three dwells and pass-through

* the synthesised netlist, from make seq
.include build/seq/test_seq.spice

* supplies
VDD18 vdd18 0 {vdd18}
VSS vss 0 0

* clock: 1 MHz, 2 ns linear edges, 100 ohm source. Each edge is written as 20 segments of 100 ps
* (the same ramp as PULSE 0.5u 2n 2n 498n 1u) so that ngspice puts time points across every edge:
* with a plain PULSE its step grew 0.2, 0.4, 0.8 ns through the edge and the kit flip-flops' master
* latch came out corrupted at ss_cold and sf_cold (missed and extra counts); with a 50 ps step limit,
* or these breakpoints, the same netlist counts correctly.
.include benches/common/clock_1mhz.spice
RCLK clks clk 100
* reset, test mode, code and enable pins: 2 ns edges, 1 kohm source
* RST_N rises at 1.2 us and TM at 3.2 us, so test mode starts at the 4.5 us clock edge and dwell
* k runs from 4.5 + 32k to 36.5 + 32k us; TM falls at 104 us, inside dwell 3.
VRST rsts 0 PWL(0 0 1.2u 0 1.202u {vdd18})
RRST rsts rst_n 1k
VTM tms 0 PWL(0 0 3.2u 0 3.202u {vdd18} 104u {vdd18} 104.002u 0)
RTM tms tm 1k
* CODE_IN: 10 (1010) until 3 us, 5 (0101) in test mode and after, 12 (1100) from 107 us
VCI0 ci0s 0 PWL(0 0 3u 0 3.002u {vdd18} 107u {vdd18} 107.002u 0)
VCI1 ci1s 0 PWL(0 {vdd18} 3u {vdd18} 3.002u 0)
VCI2 ci2s 0 PWL(0 0 3u 0 3.002u {vdd18})
VCI3 ci3s 0 PWL(0 {vdd18} 3u {vdd18} 3.002u 0 107u 0 107.002u {vdd18})
RCI0 ci0s code_in0 1k
RCI1 ci1s code_in1 1k
RCI2 ci2s code_in2 1k
RCI3 ci3s code_in3 1k
* EN_IN low (test mode must still give EN = 1), high from 107 us
VENI enis 0 PWL(0 0 107u 0 107.002u {vdd18})
RENI enis en_in 1k

XSEQ clk rst_n tm en_in code_in0 code_in1 code_in2 code_in3 code0 code1 code2 code3 en rsel done
+ vdd18 vss seq

* loads: level-shifter input and wire, ~20 fF each
CL0 code0 0 20f
CL1 code1 0 20f
CL2 code2 0 20f
CL3 code3 0 20f
CLE en 0 20f
CLR rsel 0 20f
CLD done 0 20f

.save v(clk) v(vdd18) v(code0) v(code1) v(code2) v(code3) v(en) v(rsel) v(done)

.control
tran 5n 110u
meas tran vh find v(vdd18) at=1u
let half = vh / 2
* code read at the end of dwells 0, 1 and 2, and in pass-through (TM = 0) at 106 and 109 us
let codes = vector(5)
let k = 0
foreach t 36u 68u 100u 106u 109u
  meas tran b0 find v(code0) at=$t
  meas tran b1 find v(code1) at=$t
  meas tran b2 find v(code2) at=$t
  meas tran b3 find v(code3) at=$t
  let codes[k] = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half)
  let k = k + 1
end
let code_d0 = codes[0]
let code_d1 = codes[1]
let code_d2 = codes[2]
let code_pass_a = codes[3]
let code_pass_b = codes[4]
meas tran e1 find v(en) at=20u
meas tran r1 find v(rsel) at=20u
meas tran d1 find v(done) at=100u
meas tran e2 find v(en) at=106u
meas tran e3 find v(en) at=109u
meas tran r3 find v(rsel) at=109u
let en_on = e1 gt half
let rsel_on = r1 gt half
let done_d2 = d1 gt half
let en_pass_a = e2 gt half
let en_pass_b = e3 gt half
let rsel_pass = r3 gt half
* dwell lengths from the output edges: EN rises at E0 (EN_IN is low), CODE0 rises at E32,
* CODE1 rises at E64, CODE0 rises again at E96; each must be 32.0 us
meas tran ten when v(en)=$&half rise=1 td=3.5u
meas tran tc1 when v(code0)=$&half rise=1 td=10u
meas tran tc2 when v(code1)=$&half rise=1 td=40u
meas tran tc3 when v(code0)=$&half rise=1 td=70u
let dwell0_us = (tc1 - ten) * 1e6
let dwell1_us = (tc2 - tc1) * 1e6
let dwell2_us = (tc3 - tc2) * 1e6
* clock to CODE0 delay at the end of dwell 0 (CODE0 rises at the 36.5 us edge), 20 fF load
meas tran tcq trig v(clk) val=$&half rise=1 td=36.2u targ v(code0) val=$&half rise=1 td=36.2u
let tcq_ns = tcq * 1e9
* expected: 0, 1, 2; en_on = rsel_on = 1, done_d2 = 0; pass-through: 5 with en 0, then 12 with
* en 1, rsel 0; dwells 32.0 us
echo "code_d0 = $&code_d0"
echo "code_d1 = $&code_d1"
echo "code_d2 = $&code_d2"
echo "en_on = $&en_on"
echo "rsel_on = $&rsel_on"
echo "done_d2 = $&done_d2"
echo "code_pass_a = $&code_pass_a"
echo "en_pass_a = $&en_pass_a"
echo "code_pass_b = $&code_pass_b"
echo "en_pass_b = $&en_pass_b"
echo "rsel_pass = $&rsel_pass"
echo "dwell0_us = $&dwell0_us"
echo "dwell1_us = $&dwell1_us"
echo "dwell2_us = $&dwell2_us"
echo "tcq_ns = $&tcq_ns"
.endc
.end
