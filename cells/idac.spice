* idac: placeholder
.subckt idac A
.ends
