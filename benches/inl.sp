inl: charge current at all 16 codes
.param code=0 en=1 rsel=0 vbat=0
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 en rsel charger_analog
.control
* One run keeps its mismatch sample across alterparam, so every code sees the same draw.
* inl_lsb: tools/measure.py inl
let k = 0
while k < 16
  alterparam code = $&k
  reset
  op
  let ich = i(vcell)
  echo "ich_c$&k = $&ich"
  let k = k + 1
end
.endc
.end
