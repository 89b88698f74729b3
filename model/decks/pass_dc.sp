model: pass current against gate and cell voltage
* The source through the sense resistor, the replica's through Rrep, TEST at the tester's 1.0 V,
* the detector finger into a diode-level source, test switch off.
VDD vdd 0 {vdd}
RSNS vdd ps {rsense}
RREP vdd rs {rrep}
VPG pg 0 0
VBAT bat 0 0.6
VTEST test 0 1.0
VDET det 0 0.7
VENH enh 0 {vdd}
VRSH rselh 0 0
VRSHB rselhb 0 {vdd}
XP ps rs pg bat test det rselh rselhb enh vw vdd 0 pass
.control
dc vpg 3.6 0 -1m
wrdata pass_pg.dat i(vbat)
wrdata pass_det.dat i(vdet)
alter vpg dc = 0
dc vbat 0 3.6 1m
wrdata pass_head.dat i(vbat)
.endc
.end
