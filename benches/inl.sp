inl: charge current at all 16 codes
* charger_analog enabled, cell at {vbat}; code set by alterparam, one operating point a code
* (the run keeps its mismatch sample across alterparam). Prints ich_c0 ... ich_c15 (A); the
* endpoint-fit INL, inl_lsb, comes from tools/measure.py inl.
.param code=0 en=1 rsel=0 vbat=0
.include benches/common/fixture.spice
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 en rsel charger_analog
.control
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
