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
* bottom bus, taken at unit 25, 60 um wide
* The pass's source hangs on the bus's end and the replica on the units' average, so this bus's
* drop moves the replica: twice the top bus's width halves it.
* Fed and taken at opposite ends, so every unit's path through the two buses is as long.
RBB1 b1 b2 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB2 b2 b3 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB3 b3 b4 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB4 b4 b5 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB5 b5 b6 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB6 b6 b7 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB7 b7 b8 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB8 b8 b9 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB9 b9 b10 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB10 b10 b11 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB11 b11 b12 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB12 b12 b13 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB13 b13 b14 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB14 b14 b15 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB15 b15 b16 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB16 b16 b17 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB17 b17 b18 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB18 b18 b19 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB19 b19 b20 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB20 b20 b21 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB21 b21 b22 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB22 b22 b23 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB23 b23 b24 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB24 b24 b25 sky130_fd_pr__res_generic_m4 w=60 l=21
RBB25 b25 SNSF sky130_fd_pr__res_generic_m4 w=60 l=3
* Kelvin taps
* A tap at both heads of every unit: the equal taps average the unit drops and carry almost no
* current, so K - SNSK leaves out the 10 mA buses. The lower ones reach past the wider bus.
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
RKB1 b1 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB2 b2 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB3 b3 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB4 b4 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB5 b5 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB6 b6 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB7 b7 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB8 b8 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB9 b9 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB10 b10 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB11 b11 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB12 b12 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB13 b13 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB14 b14 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB15 b15 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB16 b16 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB17 b17 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB18 b18 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB19 b19 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB20 b20 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB21 b21 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB22 b22 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB23 b23 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB24 b24 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
RKB25 b25 SNSK sky130_fd_pr__res_generic_m1 w=0.5 l=60
* set resistor, 10 units in series
* Joined by met3 links in bands beyond the heads, marked as the kit's metal resistor so that
* the extraction carries them; 20 um wide, as the ten links' sum must stay far below 0.1 % of Rset.
XT1 K s1a VDDF rnet_unit
RLS1 s1a s1b sky130_fd_pr__res_generic_m3 w=20 l=54.49
XT2 s1b s2a VDDF rnet_unit
RLS2 s2a s2b sky130_fd_pr__res_generic_m3 w=20 l=46.49
XT3 s2b s3a VDDF rnet_unit
RLS3 s3a s3b sky130_fd_pr__res_generic_m3 w=20 l=54.49
XT4 s3b s4a VDDF rnet_unit
RLS4 s4a s4b sky130_fd_pr__res_generic_m3 w=20 l=46.49
XT5 s4b s5a VDDF rnet_unit
RLS5 s5a s5b sky130_fd_pr__res_generic_m3 w=20 l=54.49
XT6 s5b s6a VDDF rnet_unit
RLS6 s6a s6b sky130_fd_pr__res_generic_m3 w=20 l=46.49
XT7 s6b s7a VDDF rnet_unit
RLS7 s7a s7b sky130_fd_pr__res_generic_m3 w=20 l=54.49
XT8 s7b s8a VDDF rnet_unit
RLS8 s8a s8b sky130_fd_pr__res_generic_m3 w=20 l=46.49
XT9 s8b s9a VDDF rnet_unit
RLS9 s9a s9b sky130_fd_pr__res_generic_m3 w=20 l=54.49
XT10 s9b SET VDDF rnet_unit
* replica resistor, 40 units in series
* 1000 x the sense resistor, so the replica (a thousandth of the pass) sees the same source drop.
* Its links are met3 5 um wide, in the band nearest the heads.
XR1 K r1a VDDF rnet_unit
RLR1 r1a r1b sky130_fd_pr__res_generic_m3 w=5 l=11.09
XR2 r1b r2a VDDF rnet_unit
RLR2 r2a r2b sky130_fd_pr__res_generic_m3 w=5 l=19.09
XR3 r2b r3a VDDF rnet_unit
RLR3 r3a r3b sky130_fd_pr__res_generic_m3 w=5 l=3.09
XR4 r3b r4a VDDF rnet_unit
RLR4 r4a r4b sky130_fd_pr__res_generic_m3 w=5 l=11.09
XR5 r4b r5a VDDF rnet_unit
RLR5 r5a r5b sky130_fd_pr__res_generic_m3 w=5 l=3.09
XR6 r5b r6a VDDF rnet_unit
RLR6 r6a r6b sky130_fd_pr__res_generic_m3 w=5 l=19.09
XR7 r6b r7a VDDF rnet_unit
RLR7 r7a r7b sky130_fd_pr__res_generic_m3 w=5 l=11.09
XR8 r7b r8a VDDF rnet_unit
RLR8 r8a r8b sky130_fd_pr__res_generic_m3 w=5 l=3.09
XR9 r8b r9a VDDF rnet_unit
RLR9 r9a r9b sky130_fd_pr__res_generic_m3 w=5 l=11.09
XR10 r9b r10a VDDF rnet_unit
RLR10 r10a r10b sky130_fd_pr__res_generic_m3 w=5 l=19.09
XR11 r10b r11a VDDF rnet_unit
RLR11 r11a r11b sky130_fd_pr__res_generic_m3 w=5 l=3.09
XR12 r11b r12a VDDF rnet_unit
RLR12 r12a r12b sky130_fd_pr__res_generic_m3 w=5 l=11.09
XR13 r12b r13a VDDF rnet_unit
RLR13 r13a r13b sky130_fd_pr__res_generic_m3 w=5 l=3.09
XR14 r13b r14a VDDF rnet_unit
RLR14 r14a r14b sky130_fd_pr__res_generic_m3 w=5 l=19.09
XR15 r14b r15a VDDF rnet_unit
RLR15 r15a r15b sky130_fd_pr__res_generic_m3 w=5 l=11.09
XR16 r15b r16a VDDF rnet_unit
RLR16 r16a r16b sky130_fd_pr__res_generic_m3 w=5 l=3.09
XR17 r16b r17a VDDF rnet_unit
RLR17 r17a r17b sky130_fd_pr__res_generic_m3 w=5 l=11.09
XR18 r17b r18a VDDF rnet_unit
RLR18 r18a r18b sky130_fd_pr__res_generic_m3 w=5 l=19.09
XR19 r18b r19a VDDF rnet_unit
RLR19 r19a r19b sky130_fd_pr__res_generic_m3 w=5 l=3.09
XR20 r19b r20a VDDF rnet_unit
RLR20 r20a r20b sky130_fd_pr__res_generic_m3 w=5 l=11.09
XR21 r20b r21a VDDF rnet_unit
RLR21 r21a r21b sky130_fd_pr__res_generic_m3 w=5 l=3.09
XR22 r21b r22a VDDF rnet_unit
RLR22 r22a r22b sky130_fd_pr__res_generic_m3 w=5 l=19.09
XR23 r22b r23a VDDF rnet_unit
RLR23 r23a r23b sky130_fd_pr__res_generic_m3 w=5 l=11.09
XR24 r23b r24a VDDF rnet_unit
RLR24 r24a r24b sky130_fd_pr__res_generic_m3 w=5 l=3.09
XR25 r24b r25a VDDF rnet_unit
RLR25 r25a r25b sky130_fd_pr__res_generic_m3 w=5 l=11.09
XR26 r25b r26a VDDF rnet_unit
RLR26 r26a r26b sky130_fd_pr__res_generic_m3 w=5 l=19.09
XR27 r26b r27a VDDF rnet_unit
RLR27 r27a r27b sky130_fd_pr__res_generic_m3 w=5 l=3.09
XR28 r27b r28a VDDF rnet_unit
RLR28 r28a r28b sky130_fd_pr__res_generic_m3 w=5 l=11.09
XR29 r28b r29a VDDF rnet_unit
RLR29 r29a r29b sky130_fd_pr__res_generic_m3 w=5 l=3.09
XR30 r29b r30a VDDF rnet_unit
RLR30 r30a r30b sky130_fd_pr__res_generic_m3 w=5 l=19.09
XR31 r30b r31a VDDF rnet_unit
RLR31 r31a r31b sky130_fd_pr__res_generic_m3 w=5 l=11.09
XR32 r31b r32a VDDF rnet_unit
RLR32 r32a r32b sky130_fd_pr__res_generic_m3 w=5 l=3.09
XR33 r32b r33a VDDF rnet_unit
RLR33 r33a r33b sky130_fd_pr__res_generic_m3 w=5 l=11.09
XR34 r33b r34a VDDF rnet_unit
RLR34 r34a r34b sky130_fd_pr__res_generic_m3 w=5 l=19.09
XR35 r34b r35a VDDF rnet_unit
RLR35 r35a r35b sky130_fd_pr__res_generic_m3 w=5 l=3.09
XR36 r35b r36a VDDF rnet_unit
RLR36 r36a r36b sky130_fd_pr__res_generic_m3 w=5 l=11.09
XR37 r36b r37a VDDF rnet_unit
RLR37 r37a r37b sky130_fd_pr__res_generic_m3 w=5 l=3.09
XR38 r37b r38a VDDF rnet_unit
RLR38 r38a r38b sky130_fd_pr__res_generic_m3 w=5 l=19.09
XR39 r38b r39a VDDF rnet_unit
RLR39 r39a r39b sky130_fd_pr__res_generic_m3 w=5 l=11.09
XR40 r39b RS VDDF rnet_unit
.ends rnet
