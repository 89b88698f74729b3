model: error amplifier at the full-scale operating point
* The inverting input is forced, through a DC-only path, so that OUT sits at the pass's
* full-scale gate voltage; its difference from INP is then the input error there. The output
* carries the pass's gate capacitance; the detector takes the finger's full-scale current.
VDD vdd 0 {vdd}
VENH enh 0 {vdd}
VENHB enhb 0 0
IIB ib 0 {ibota}
IDET vdd det {idet}
VINP inp 0 dc {vdd - vset} ac 1
BFOR innf 0 V = v(inp) + 10*(v(out) - {vq})
LFOR innf inn 1e12
CFOR inn 0 1e6
CPG out 0 {cpg}
XA inp inn out det ib enh enhb vdd vdd 0 ota
.control
op
let vos = v(inn) - v(inp)
let vout = v(out)
echo "vos = $&vos"
echo "vout = $&vout"
ac dec 20 0.01 100meg
meas ac a0_db find vdb(out) at=0.01
meas ac ugf when vdb(out)=0
echo "a0_db = $&a0_db"
echo "ugf = $&ugf"
.endc
.end
