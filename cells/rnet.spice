* Sense, set and replica resistors

* one poly unit
* 625 ohm at tt. The widest standard width matches best (0.27 % a unit) and carries the 0.4 mA
* of a sense unit at full scale.
.subckt rnet_unit R0 R1 NW
XR R0 R1 NW sky130_fd_pr__res_high_po w=5.73 l=9.75
.ends rnet_unit

.subckt rnet VDDF SNSF K SNSK SET RS
* sense resistor, 25 units in parallel
XS1 t1 b1 VDDF rnet_unit
XS2 t2 b2 VDDF rnet_unit
XS3 t3 b3 VDDF rnet_unit
XS4 t4 b4 VDDF rnet_unit
XS5 t5 b5 VDDF rnet_unit
XS6 t6 b6 VDDF rnet_unit
XS7 t7 b7 VDDF rnet_unit
XS8 t8 b8 VDDF rnet_unit
XS9 t9 b9 VDDF rnet_unit
XS10 t10 b10 VDDF rnet_unit
XS11 t11 b11 VDDF rnet_unit
XS12 t12 b12 VDDF rnet_unit
XS13 t13 b13 VDDF rnet_unit
XS14 t14 b14 VDDF rnet_unit
XS15 t15 b15 VDDF rnet_unit
XS16 t16 b16 VDDF rnet_unit
XS17 t17 b17 VDDF rnet_unit
XS18 t18 b18 VDDF rnet_unit
XS19 t19 b19 VDDF rnet_unit
XS20 t20 b20 VDDF rnet_unit
XS21 t21 b21 VDDF rnet_unit
XS22 t22 b22 VDDF rnet_unit
XS23 t23 b23 VDDF rnet_unit
XS24 t24 b24 VDDF rnet_unit
XS25 t25 b25 VDDF rnet_unit
* top bus, fed at unit 1
RBT1 VDDF t1 sky130_fd_pr__res_generic_m4 w=30 l=3
RBT2 t1 t2 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT3 t2 t3 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT4 t3 t4 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT5 t4 t5 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT6 t5 t6 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT7 t6 t7 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT8 t7 t8 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT9 t8 t9 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT10 t9 t10 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT11 t10 t11 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT12 t11 t12 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT13 t12 t13 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT14 t13 t14 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT15 t14 t15 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT16 t15 t16 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT17 t16 t17 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT18 t17 t18 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT19 t18 t19 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT20 t19 t20 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT21 t20 t21 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT22 t21 t22 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT23 t22 t23 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT24 t23 t24 sky130_fd_pr__res_generic_m4 w=30 l=21
RBT25 t24 t25 sky130_fd_pr__res_generic_m4 w=30 l=21
* bottom bus, taken at unit 25
* Fed and taken at opposite ends, so every unit's path through the two buses is as long.
RBB1 b1 b2 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB2 b2 b3 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB3 b3 b4 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB4 b4 b5 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB5 b5 b6 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB6 b6 b7 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB7 b7 b8 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB8 b8 b9 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB9 b9 b10 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB10 b10 b11 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB11 b11 b12 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB12 b12 b13 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB13 b13 b14 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB14 b14 b15 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB15 b15 b16 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB16 b16 b17 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB17 b17 b18 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB18 b18 b19 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB19 b19 b20 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB20 b20 b21 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB21 b21 b22 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB22 b22 b23 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB23 b23 b24 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB24 b24 b25 sky130_fd_pr__res_generic_m4 w=30 l=21
RBB25 b25 SNSF sky130_fd_pr__res_generic_m4 w=30 l=3
* Kelvin taps
* A tap at both heads of every unit: the equal taps average the unit drops and carry almost no
* current, so K - SNSK leaves out the 10 mA buses.
RKT1 t1 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT2 t2 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT3 t3 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT4 t4 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT5 t5 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT6 t6 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT7 t7 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT8 t8 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT9 t9 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT10 t10 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT11 t11 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT12 t12 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT13 t13 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT14 t14 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT15 t15 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT16 t16 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT17 t17 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT18 t18 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT19 t19 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT20 t20 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT21 t21 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT22 t22 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT23 t23 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT24 t24 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKT25 t25 K sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB1 b1 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB2 b2 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB3 b3 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB4 b4 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB5 b5 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB6 b6 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB7 b7 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB8 b8 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB9 b9 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB10 b10 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB11 b11 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB12 b12 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB13 b13 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB14 b14 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB15 b15 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB16 b16 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB17 b17 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB18 b18 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB19 b19 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB20 b20 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB21 b21 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB22 b22 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB23 b23 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB24 b24 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
RKB25 b25 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=30
* set resistor, 10 units in series
XT1 K s1 VDDF rnet_unit
XT2 s1 s2 VDDF rnet_unit
XT3 s2 s3 VDDF rnet_unit
XT4 s3 s4 VDDF rnet_unit
XT5 s4 s5 VDDF rnet_unit
XT6 s5 s6 VDDF rnet_unit
XT7 s6 s7 VDDF rnet_unit
XT8 s7 s8 VDDF rnet_unit
XT9 s8 s9 VDDF rnet_unit
XT10 s9 SET VDDF rnet_unit
* replica resistor, 40 units in series
* 1000 x the sense resistor, so the replica (a thousandth of the pass) sees the same source drop.
XR1 K r1 VDDF rnet_unit
XR2 r1 r2 VDDF rnet_unit
XR3 r2 r3 VDDF rnet_unit
XR4 r3 r4 VDDF rnet_unit
XR5 r4 r5 VDDF rnet_unit
XR6 r5 r6 VDDF rnet_unit
XR7 r6 r7 VDDF rnet_unit
XR8 r7 r8 VDDF rnet_unit
XR9 r8 r9 VDDF rnet_unit
XR10 r9 r10 VDDF rnet_unit
XR11 r10 r11 VDDF rnet_unit
XR12 r11 r12 VDDF rnet_unit
XR13 r12 r13 VDDF rnet_unit
XR14 r13 r14 VDDF rnet_unit
XR15 r14 r15 VDDF rnet_unit
XR16 r15 r16 VDDF rnet_unit
XR17 r16 r17 VDDF rnet_unit
XR18 r17 r18 VDDF rnet_unit
XR19 r18 r19 VDDF rnet_unit
XR20 r19 r20 VDDF rnet_unit
XR21 r20 r21 VDDF rnet_unit
XR22 r21 r22 VDDF rnet_unit
XR23 r22 r23 VDDF rnet_unit
XR24 r23 r24 VDDF rnet_unit
XR25 r24 r25 VDDF rnet_unit
XR26 r25 r26 VDDF rnet_unit
XR27 r26 r27 VDDF rnet_unit
XR28 r27 r28 VDDF rnet_unit
XR29 r28 r29 VDDF rnet_unit
XR30 r29 r30 VDDF rnet_unit
XR31 r30 r31 VDDF rnet_unit
XR32 r31 r32 VDDF rnet_unit
XR33 r32 r33 VDDF rnet_unit
XR34 r33 r34 VDDF rnet_unit
XR35 r34 r35 VDDF rnet_unit
XR36 r35 r36 VDDF rnet_unit
XR37 r36 r37 VDDF rnet_unit
XR38 r37 r38 VDDF rnet_unit
XR39 r38 r39 VDDF rnet_unit
XR40 r39 RS VDDF rnet_unit
.ends rnet
