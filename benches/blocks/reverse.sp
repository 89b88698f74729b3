reverse: current drawn from the cell with the supply absent (VDD at 0 V or floating)
* Four copies of charger_analog, the cell at 1.2 V through 1 ohm, EN and the code inputs low
* through 1 kohm, the tester's 1.0 V on TEST through 100 ohm:
*   XA  VDD at 0 V through 0.1 ohm, VDD18 on      XB  the same, VDD18 off (0 V through 2 ohm)
*   XC  VDD floating (1 Mohm to ground), VDD18 on  XD  the same, VDD18 off
* Settled currents (mean over 180-200 us): icell_X_ua is the current out of the cell (positive =
* the cell discharges), vdd_X_v the supply node; icell_max_ua the largest of the four.
.param vbat=1.2 code=0 en=0 rsel=0
VV18 v18p 0 {vdd18}
RV18 v18p vdd18 2
VV18Z v18z 0 0
RV18Z v18z vdd18z 2
IREF 0 iref 10u
VREFN refn 0 1.0
RREFN refn iref 20meg
VZ vz 0 0
RCZ vz zero 1k
* supplies
VVA vdda_s 0 0
RVA vdda_s vdda 0.1
RVB vdda_s vddb 0.1
RVC vddc 0 1meg
RVD vddd 0 1meg
* cells
VCA cella 0 {vbat}
RCA bata cella 1
VCB cellb 0 {vbat}
RCB batb cellb 1
VCC cellc 0 {vbat}
RCC batc cellc 1
VCD celld 0 {vbat}
RCD batd celld 1
VTEST testp 0 1.0
RTA testa testp 100
RTB testb testp 100
RTC testc testp 100
RTD testd testp 100
.include cells/core.spice
.include cells/charger_analog.spice
XA vdda 0 vdd18 bata testa iref zero zero zero zero zero zero charger_analog
XB vddb 0 vdd18z batb testb iref zero zero zero zero zero zero charger_analog
XC vddc 0 vdd18 batc testc iref zero zero zero zero zero zero charger_analog
XD vddd 0 vdd18z batd testd iref zero zero zero zero zero zero charger_analog
.control
save i(vca) i(vcb) i(vcc) i(vcd) v(vddc) v(vddd) v(vdda) v(xa.pg) v(xc.pg)
tran 100n 200u
meas tran ia avg i(vca) from=180u to=200u
meas tran ib avg i(vcb) from=180u to=200u
meas tran ic avg i(vcc) from=180u to=200u
meas tran id avg i(vcd) from=180u to=200u
meas tran vc avg v(vddc) from=180u to=200u
meas tran vd avg v(vddd) from=180u to=200u
meas tran pga avg v(xa.pg) from=180u to=200u
let icell_a_ua = -ia*1e6
let icell_b_ua = -ib*1e6
let icell_c_ua = -ic*1e6
let icell_d_ua = -id*1e6
let iv = vector(4)
let iv[0] = icell_a_ua
let iv[1] = icell_b_ua
let iv[2] = icell_c_ua
let iv[3] = icell_d_ua
let icell_max_ua = vecmax(iv)
let vdd_c_v = vc
let vdd_d_v = vd
let pg_a_v = pga
echo "icell_a_ua = $&icell_a_ua"
echo "icell_b_ua = $&icell_b_ua"
echo "icell_c_ua = $&icell_c_ua"
echo "icell_d_ua = $&icell_d_ua"
echo "icell_max_ua = $&icell_max_ua"
echo "vdd_c_v = $&vdd_c_v"
echo "vdd_d_v = $&vdd_d_v"
echo "pg_a_v = $&pg_a_v"
.endc
.end
