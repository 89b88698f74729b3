model: pass gate capacitance at full scale
.param sw=0
VDD vdd 0 {vdd}
RSNS vdd ps {rsense}
RREP vdd rs {rrep}
VPG pg 0 dc {pgq} ac 1
VBAT bat 0 0.6
VTEST test 0 1.0
VDET det 0 0.7
VENH enh 0 {vdd}
VRSH rselh 0 {vdd * sw}
VRSHB rselhb 0 {vdd * (1 - sw)}
XP ps rs pg bat test det rselh rselhb enh vw vdd 0 pass
.control
ac lin 1 1k 1k
let cpg = -imag(i(vpg))/(2*pi*1k)
echo "cpg = $&cpg"
* pass, replica and detector at the same gate, test switch on
alterparam sw = 1
reset
op
let nrep = i(vbat) / i(vtest)
let ndet = i(vbat) / i(vdet)
echo "nrep = $&nrep"
echo "ndet = $&ndet"
.endc
.end
