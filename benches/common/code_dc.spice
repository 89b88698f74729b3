* Static logic inputs

* bits of code (0-15)
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
* code, en and rsel at 1.8 V through a driving cell's 1 kohm
VC0 c0p 0 {vdd18*bit0}
RC0 c0p c0 1k
VC1 c1p 0 {vdd18*bit1}
RC1 c1p c1 1k
VC2 c2p 0 {vdd18*bit2}
RC2 c2p c2 1k
VC3 c3p 0 {vdd18*bit3}
RC3 c3p c3 1k
VEN enp 0 {vdd18*en}
REN enp en 1k
VRS rselp 0 {vdd18*rsel}
RRS rselp rsel 1k
