* Bench fixture shared by the charger's benches: the pins' sources with
* their source impedances. It defines no analysis and measures nothing.
*   vdd, vdd18   supplies from the corner ({vdd}, {vdd18}), each through a bench source impedance
*   iref         the chip's 10 uA reference: a Norton source, 20 Mohm about a 1.0 V pin
*   bat          the cell: 1 ohm in series with a source at {vbat}; I(VCELL) is the charge current
*   test         the tester's 1.0 V through 100 ohm; I(VTEST) is the replica current
VVDD vddp 0 {vdd}
RVDD vddp vdd 0.1
VV18 v18p 0 {vdd18}
RV18 v18p vdd18 2
IREF 0 iref 10u
VREFN refn 0 1.0
RREFN refn iref 20meg
RCELL bat cell 1
VCELL cell 0 {vbat}
RTEST test testp 100
VTEST testp 0 1.0
