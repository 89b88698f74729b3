* core: the error amplifier, the resistor array and the pass block, drawn as one cell in the
* second stage (architecture A3 core, A8). Until then this schematic is simulated, with wire
* load estimates on its inner nets (they go once the core is drawn and extracted).
* Ports: VDD VDDF SNSF PS BAT VSS SET TEST OTAOUT PG ENH ENHB RSELH RSELHB IBOTA
*   VDDF, SNSF, PS, BAT  the 10 mA path leaves the core here, so that its wiring resistance is
*                        added by hand between the ports in charger_analog (A8, DR9)
*   SET                  Rset's bottom, sunk by the DAC       IBOTA  the OTA's bias pin
*   OTAOUT, PG           joined by a strap in charger_analog (the loop bench opens it there)
.subckt core VDD VDDF SNSF PS BAT VSS SET TEST OTAOUT PG ENH ENHB RSELH RSELHB IBOTA
Xrnet VDDF SNSF K SNSK SET RS rnet
* INP = SET, INN = SNSK: the OTA forces V(K) - V(SNSK) = Iset x Rset (A1)
Xota SET SNSK OTAOUT DET IBOTA ENH ENHB VW VDD VSS ota
Xpass PS RS PG BAT TEST DET RSELH RSELHB VW VDD VSS pass
.ends core
