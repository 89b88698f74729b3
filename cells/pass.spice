* pass: placeholder
.subckt pass A
.ends
