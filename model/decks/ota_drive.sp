model: error amplifier's drive of the pass gate
* OUT is held near the gate level at which the pass starts to conduct, the inputs at code 0's
* level with no error. The amplifier is enabled at 1 us and the detector current ramps from 0 to
* 0.5 uA over 2-52 us, so the boost is read as it runs at turn-on, its release latch included.
* Then, the boost released and OUT at the full-scale gate level {vq}, the inputs take the error
* of turn-on at full scale: the sense input at the supply (no current yet through Rsense), the
* set input {eslew} below it. At 60 us this gives the slew current; the sense input then falls
* slowly to the set input's level, which traces the output current against the input error.
VDD vdd 0 {vdd}
VENH enh 0 PWL(0 0 1u 0 1.01u {vdd})
VENHB enhb 0 PWL(0 {vdd} 1u {vdd} 1.01u 0)
IIB ib 0 {ibota}
IDET vdd detm PWL(0 0 2u 0 52u 0.5u)
VDETM detm det 0
VINP inp 0 PWL(0 {vdd - vset} 53u {vdd - vset} 53.1u {vdd - eslew})
VERR inn inp PWL(0 0 53u 0 53.1u {eslew} 60u {eslew} 110u 0)
VOUT out 0 PWL(0 {vdd - 1.2} 52.5u {vdd - 1.2} 52.6u {vq})
XA inp inn out det ib enh enhb vdd vdd 0 ota
.control
save i(vout) i(vdetm) v(inn) v(inp)
tran 10n 110u
wrdata ota_boost.dat i(vout) i(vdetm)
let err = v(inn) - v(inp)
wrdata ota_sweep.dat i(vout) err
meas tran islew find i(vout) at=60u
echo "islew = $&islew"
.endc
.end
