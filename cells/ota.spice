* ota: placeholder
.subckt ota A
.ends
