inl: charge current at all 16 codes
.param en=1 rsel=0 vbat=0
* each code held for one dwell, codes 0 to 15 in order; 20 us reads every code within
* 0.0003 LSB of its value after 60 us (worst at ff_hot, code 8, a slow tail)
.param dwell=20u
.csparam dwell={dwell}
.include benches/common/fixture.spice
.include cells/core.spice
.include cells/charger_analog.spice
* code bits stepping at each dwell's end, 2 ns edges through 1 kohm
VC0 c0p 0 pulse(0 {vdd18} {dwell} 2n 2n {dwell - 2n} {2*dwell})
RC0 c0p c0 1k
VC1 c1p 0 pulse(0 {vdd18} {2*dwell} 2n 2n {2*dwell - 2n} {4*dwell})
RC1 c1p c1 1k
VC2 c2p 0 pulse(0 {vdd18} {4*dwell} 2n 2n {4*dwell - 2n} {8*dwell})
RC2 c2p c2 1k
VC3 c3p 0 pulse(0 {vdd18} {8*dwell} 2n 2n {8*dwell - 2n} {16*dwell})
RC3 c3p c3 1k
VEN enp 0 {vdd18*en}
REN enp en 1k
VRS rselp 0 {vdd18*rsel}
RRS rselp rsel 1k
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 en rsel charger_analog
.control
save i(vcell)
* One transient from the code-0 operating point through all 16 codes: one mismatch draw, and
* each code's current read 0.1 us before its dwell ends.
let tstop = 16*dwell
* Steps up to 1 us read every code the same to six digits as 100 ns, in half the time.
tran 100n $&tstop 0 1u
* A transient cut short would leave the last reads on old values.
let tend = time[length(time) - 1]
if tend < tstop - 1n
  echo "inl: the transient ended at $&tend s, short of $&tstop s"
  quit 1
end
let k = 0
while k < 16
  let tq = (k + 1)*dwell - 0.1u
  unlet ich
  meas tran ich find i(vcell) at=$&tq
  echo "ich_c$&k = $&ich"
  let k = k + 1
end
* inl_lsb: tools/measure.py inl
.endc
.end
