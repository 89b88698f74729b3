* Bench fixture

* supplies
VVDD vddp 0 {vdd}
RVDD vddp vdd 0.1
VV18 v18p 0 {vdd18}
RV18 v18p vdd18 2
* 10 uA reference, 20 Mohm about a 1.0 V pin
IREF 0 iref 10u
VREFN refn 0 1.0
RREFN refn iref 20meg
* cell; I(VCELL) is the charge current
RCELL bat cell 1
VCELL cell 0 {vbat}
* tester on TEST; I(VTEST) is the replica current
RTEST test testp 100
VTEST testp 0 1.0
