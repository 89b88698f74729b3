model: error amplifier's drive of the pass gate
* OUT is held near the gate level at which the pass starts to conduct, the inputs at code 0's
* level. The boost is read as the output current against the detector current, with no input
* error; the slew current with a 0.2 V error and the boost released.
VDD vdd 0 {vdd}
VENH enh 0 {vdd}
VENHB enhb 0 0
IIB ib 0 {ibota}
IDET vdd det 0
VINP inp 0 {vdd - vset}
VERR inn inp 0
VOUT out 0 {vdd - 1.2}
XA inp inn out det ib enh enhb vdd vdd 0 ota
.control
dc idet 0 0.5u 10n
wrdata ota_boost.dat i(vout)
alter idet dc = 0.5u
alter verr dc = 0.2
op
let islew = i(vout)
echo "islew = $&islew"
.endc
.end
