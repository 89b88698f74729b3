* ls_up: placeholder
.subckt ls_up A
.ends
