* rnet: placeholder
.subckt rnet A
.ends
