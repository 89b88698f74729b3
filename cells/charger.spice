* Charger top
.subckt charger VDD VSS VDD18 BAT TEST IREF CODE0 CODE1 CODE2 CODE3 EN TM CLK RST_N DONE

* test sequencer, kit cells from synthesis
Xseq CLK RST_N TM EN CODE0 CODE1 CODE2 CODE3 C0 C1 C2 C3 ENS RSELS DONE VDD18 VSS seq

* analog half
Xana VDD VSS VDD18 BAT TEST IREF C0 C1 C2 C3 ENS RSELS charger_analog

* wire load estimates, ~300 um to the level shifters
CWC0 C0 VSS 12f
CWC1 C1 VSS 12f
CWC2 C2 VSS 12f
CWC3 C3 VSS 12f
CWEN ENS VSS 12f
CWRS RSELS VSS 12f
.ends charger
