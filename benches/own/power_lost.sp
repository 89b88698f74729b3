power_lost: logic supply or reference lost while charging
.param lost=1 vbat=0.6 code=15 en=1 rsel=0
.param v18_end = {lost == 1 ? 0 : vdd18}
.param iref_end = {lost == 2 ? 0 : 10u}
VVDD vddp 0 {vdd}
RVDD vddp vdd 0.1
* logic supply (lost = 1) or reference (lost = 2) falls to 0 in 100 ns at 40 us
VV18 v18p 0 PWL(0 {vdd18} 40u {vdd18} 40.1u {v18_end})
RV18 v18p vdd18 2
IREF 0 iref PWL(0 10u 40u 10u 40.1u {iref_end})
VREFN refn 0 1.0
RREFN refn iref 20meg
RCELL bat cell 1
VCELL cell 0 {vbat}
RTEST test testp 100
VTEST testp 0 1.0
.include benches/common/code_dc.spice
.include cells/core.spice
.include cells/charger_analog.spice
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 en rsel charger_analog
.control
save i(vcell)
tran 20n 70u
meas tran ion avg i(vcell) from=35u to=39u
* t_off_us: from the loss until the current last exceeds 10 uA
meas tran tlast when i(vcell)=10u fall=last
let t_off_us = (tlast - 40u)*1e6
let ion_ma = ion*1e3
echo "ion_ma = $&ion_ma"
echo "t_off_us = $&t_off_us"
.endc
.end
