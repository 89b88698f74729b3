* guard: placeholder
.subckt guard A
.ends
