* Analog half of the charger
.include build/extracted/wiring.spice

.subckt charger_analog_body VDD VSS VDD18 BAT TEST IREF C0 C1 C2 C3 EN RSEL OTAOUT PG
* level shifters, 1.8 V to VDD
XL0 C0 VDD18 VDD VSS B0 BB0 ls_up
XL1 C1 VDD18 VDD VSS B1 BB1 ls_up
XL2 C2 VDD18 VDD VSS B2 BB2 ls_up
XL3 C3 VDD18 VDD VSS B3 BB3 ls_up
XLE EN VDD18 VDD VSS ENL ENLB ls_up
XLR RSEL VDD18 VDD VSS RSL RSLB ls_up

* guard: lockout, VDD18, reference and open-cell checks
Xguard ENL RSL VDD18 IRSNS IREF BAT VDD VSS ENH ENHB RSELH RSELHB guard

* current DAC
Xidac IREF B0 B1 B2 B3 BB0 BB1 BB2 BB3 ENH ENHB SET IBOTA IRSNS VDD VSS idac

* set node bypass
* SET follows the supply at high frequency: the amplifier's input and the DAC's output (about
* 0.8 pF) against Rset's 6.25 kohm otherwise leave part of a supply ripple between the amplifier's
* inputs. 29 pF puts Rset's corner well below 1 MHz, where the loop no longer corrects.
XCSET SET VDD sky130_fd_pr__cap_mim_m3_1 w=120 l=120

* core: OTA, resistor array, pass
Xcore VDD VDDF SNSF PS BATC VSS SET TEST OTAOUT PG ENH ENHB RSELH RSELHB IBOTA core

* 10 mA wiring of the drawn core and its routes to the pads
* Estimated from the drawn shapes by tools/wiring_estimate.py (make layout); the chains' links
* inside the core are marked metal resistors in the extracted netlist.
Xwiring VDD VDDF SNSF PS BATC BAT core_wiring

* wire load estimates, ~40 aF/um of met1 and met2
* code and enable buses, ~500 um each
CWB0 B0 VSS 20f
CWB1 B1 VSS 20f
CWB2 B2 VSS 20f
CWB3 B3 VSS 20f
CWBB0 BB0 VSS 20f
CWBB1 BB1 VSS 20f
CWBB2 BB2 VSS 20f
CWBB3 BB3 VSS 20f
CWENL ENL VSS 10f
CWRSL RSL VSS 10f

* guard outputs to the DAC and the core, ~1 mm each
CWENH ENH VSS 40f
CWENHB ENHB VSS 40f
CWRSH RSELH VSS 40f
CWRSHB RSELHB VSS 40f

* DAC to core, ~800 um; IRSNS ~300 um
CWSET SET VSS 30f
CWIB IBOTA VSS 30f
CWIRS IRSNS VSS 12f
.ends charger_analog_body

.subckt charger_analog VDD VSS VDD18 BAT TEST IREF C0 C1 C2 C3 EN RSEL
Xbody VDD VSS VDD18 BAT TEST IREF C0 C1 C2 C3 EN RSEL OTAOUT PG charger_analog_body

* OTAOUT-PG strap, met2 1 um x 10 um
* The loop bench opens the loop here, so OTAOUT and PG are ports of the body.
RSTRAP OTAOUT PG sky130_fd_pr__res_generic_m2 w=1 l=10
.ends charger_analog
