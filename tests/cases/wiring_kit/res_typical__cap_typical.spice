* round sheet and via resistances for tools/wiring_estimate.py's tests
.param
+ rm1=0.1
+ rm2=0.1
+ rm3=0.05
+ rm4=0.05
+ rm5=0.025
+ rcvia=4
+ rcvia2=3
+ rcvia3=3
+ rcvia4=0.4
