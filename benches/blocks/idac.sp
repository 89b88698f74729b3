idac block bench placeholder
V1 a 0 {vdd}
R1 a 0 1k
.control
op
echo "x = 1"
.endc
.end
