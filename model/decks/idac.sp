model: DAC set current at every code
* The set output is held at its full-scale level, one supply-drop of 0.25 V below VDD, and the
* amplifier's bias pin at the level it sits at at ss_cold.
.param code=0
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}

* supply and reference
VDD vdd 0 {vdd}
IREF 0 iref 10u
RREFN iref refn 20meg
VREFN refn 0 1.0

* code bits and enable at VDD level, from the level shifters
VB0 b0 0 {vdd*bit0}
VBB0 bb0 0 {vdd*(1-bit0)}
VB1 b1 0 {vdd*bit1}
VBB1 bb1 0 {vdd*(1-bit1)}
VB2 b2 0 {vdd*bit2}
VBB2 bb2 0 {vdd*(1-bit2)}
VB3 b3 0 {vdd*bit3}
VBB3 bb3 0 {vdd*(1-bit3)}
VENH enh 0 {vdd}
VENHB enhb 0 0

* loads
VSET iset 0 {vdd - 0.25}
VIB ibota 0 1.5
RIRS vdd irsns 1meg

XDAC iref b0 b1 b2 b3 bb0 bb1 bb2 bb3 enh enhb iset ibota irsns vdd 0 idac
.control
let k = 0
while k < 16
  alterparam code = $&k
  reset
  op
  let iset = -i(vset)
  let ibota = -i(vib)
  echo "iset_c$&k = $&iset"
  echo "ibota_c$&k = $&ibota"
  let k = k + 1
end
.endc
.end
