steps: code, supply and cell steps while charging
* step at 5 us: 1 code 15 -> 0, 2 code 0 -> 15, 3 supply 3.0 -> 3.6 V, 4 supply 3.6 -> 3.0 V,
* 5 cell 0 -> 1.2 V, 6 cell 1.2 -> 0 V; supply and cell steps take 1 us
* Not earlier than 5 us: the first microseconds of a transient still move the operating point.
.param step=1
.param code_a = {step == 1 ? 15 : step == 2 ? 0 : 15}
.param code_b = {step == 1 ? 0 : step == 2 ? 15 : 15}
.param vsup = {vdd}
.param vdd_a = {step == 3 ? 3.0 : step == 4 ? 3.6 : vsup}
.param vdd_b = {step == 3 ? 3.6 : step == 4 ? 3.0 : vsup}
.param vbat_a = {step == 6 ? 1.2 : step == 5 ? 0 : 0.6}
.param vbat_b = {step == 5 ? 1.2 : step == 6 ? 0 : 0.6}
.param tr_s = {step >= 3 ? 1u : 2n}
VVDD vddp 0 PWL(0 {vdd_a} 5u {vdd_a} {5u + tr_s} {vdd_b})
RVDD vddp vdd 0.1
VV18 v18p 0 {vdd18}
RV18 v18p vdd18 2
IREF 0 iref 10u
VREFN refn 0 1.0
RREFN refn iref 20meg
RCELL bat cell 1
VCELL cell 0 PWL(0 {vbat_a} 5u {vbat_a} {5u + tr_s} {vbat_b})
RTEST test testp 100
VTEST testp 0 1.0
VEVT evt 0 PWL(0 0 5u 0 5.001u 1)
.param b0a = {code_a - 2*floor(code_a/2)}
.param b1a = {floor(code_a/2) - 2*floor(code_a/4)}
.param b2a = {floor(code_a/4) - 2*floor(code_a/8)}
.param b3a = {floor(code_a/8)}
.param b0b = {code_b - 2*floor(code_b/2)}
.param b1b = {floor(code_b/2) - 2*floor(code_b/4)}
.param b2b = {floor(code_b/4) - 2*floor(code_b/8)}
.param b3b = {floor(code_b/8)}
* code bits, 2 ns edges through 1 kohm
VC0 c0p 0 PWL(0 {vdd18*b0a} 5u {vdd18*b0a} 5.002u {vdd18*b0b})
VC1 c1p 0 PWL(0 {vdd18*b1a} 5u {vdd18*b1a} 5.002u {vdd18*b1b})
VC2 c2p 0 PWL(0 {vdd18*b2a} 5u {vdd18*b2a} 5.002u {vdd18*b2b})
VC3 c3p 0 PWL(0 {vdd18*b3a} 5u {vdd18*b3a} 5.002u {vdd18*b3b})
RC0 c0p c0 1k
RC1 c1p c1 1k
RC2 c2p c2 1k
RC3 c3p c3 1k
VEN enp 0 {vdd18}
REN enp en 1k
RRS rsel 0 1k
.include cells/core.spice
.include cells/charger_analog.spice
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 en rsel charger_analog
.control
save i(vcell) v(evt)
let stop = 55u
* Steps up to 50 ns read settling within 0.05 us of 20 ns steps at the four corners.
tran 20n $&stop 0 50n
* settle_us and overshoot_pct: tools/measure.py step, which fails a record short of stop_us
let stop_us = stop*1e6
echo "stop_us = $&stop_us"
wrdata step.dat i(vcell) v(evt)
.endc
.end
