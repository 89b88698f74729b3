reverse: current drawn from the cell and the test pin with the supply gone
.param float=0 v18on=1
.param rvdd = {float > 0.5 ? 1meg : 0.1}
.param v18 = {v18on > 0.5 ? vdd18 : 0}
* supply driven to 0 V through 0.1 ohm, or floating on 1 Mohm (float = 1)
VVDD vddp 0 0
RVDD vddp vdd {rvdd}
VV18 v18p 0 {v18}
RV18 v18p vdd18 2
IREF 0 iref 10u
VREFN refn 0 1.0
RREFN refn iref 20meg
RCELL bat cell 1
VCELL cell 0 1.2
RTEST test testp 100
VTEST testp 0 1.0
* EN and the code pins high while VDD18 is on
VLOG logp 0 {v18}
RC0 logp c0 1k
RC1 logp c1 1k
RC2 logp c2 1k
RC3 logp c3 1k
REN logp en 1k
RRS rsel 0 1k
.include cells/core.spice
.include cells/charger_analog.spice
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 en rsel charger_analog
.control
save i(vcell) i(vtest) v(vdd)
* 100 ns operating-point steps: with 500 ns the floating supply settles elsewhere.
optran 0 0 0 100n 50u 0
tran 20n 50u
* largest current out of the cell and into TEST from 20 to 50 us
meas tran icmin min i(vcell) from=20u to=50u
meas tran itmin min i(vtest) from=20u to=50u
meas tran vdd_v find v(vdd) at=50u
let icell_ua = max(0, -icmin)*1e6
let itest_ua = max(0, -itmin)*1e6
echo "icell_ua = $&icell_ua"
echo "itest_ua = $&itest_ua"
.endc
.end
