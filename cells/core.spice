* Charger core
.subckt core VDD VDDF SNSF PS BAT VSS SET TEST OTAOUT PG ENH ENHB RSELH RSELHB IBOTA

* resistor array
Xrnet VDDF SNSF K SNSK SET RS rnet

* error amplifier
* SET is the amplifier's positive input and SNSK its negative one, so it holds K - SNSK equal
* to the set resistor's drop.
Xota SET SNSK OTAOUT DET IBOTA ENH ENHB VW VDD VSS ota

* pass device and replica
Xpass PS RS PG BAT TEST DET RSELH RSELHB ENH VW VDD VSS pass
.ends core
