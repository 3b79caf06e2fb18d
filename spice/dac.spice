* kamphase trim DAC: I(ictl) = (48 + code) x 0.5 uA
* written by spice/dac_gen.py

.subckt dac vrefn ictl trim0 trim1 trim2 trim3 trim4 trim5 vdd vss

* TRIM INPUT BUFFERS
XIN0 trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ static input, so near minimum size
XIP0 trimb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ static input, so near minimum size
XBN0 gate0 trimb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBP0 gate0 trimb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIN1 trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP1 trimb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XBN1 gate1 trimb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBP1 gate1 trimb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIN2 trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP2 trimb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XBN2 gate2 trimb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBP2 gate2 trimb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIN3 trimb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP3 trimb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XBN3 gate3 trimb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBP3 gate3 trimb3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIN4 trimb4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP4 trimb4 trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XBN4 gate4 trimb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBP4 gate4 trimb4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIN5 trimb5 trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP5 trimb5 trim5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XBN5 gate5 trimb5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBP5 gate5 trimb5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* BASE UNITS
XUb0 sb0 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1   $ 8 um2 gives sigma(I) of 1.1 to 1.4%, and the long L holds 0.5 uA down to 0.43 V
XSb0 ictl vdd sb0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ drops 13 mV at 0.5 uA, ss, -20 C, and every unit has the same one
XUb1 sb1 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb1 ictl vdd sb1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb2 sb2 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb2 ictl vdd sb2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb3 sb3 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb3 ictl vdd sb3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb4 sb4 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb4 ictl vdd sb4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb5 sb5 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb5 ictl vdd sb5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb6 sb6 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb6 ictl vdd sb6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb7 sb7 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb7 ictl vdd sb7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb8 sb8 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb8 ictl vdd sb8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb9 sb9 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb9 ictl vdd sb9 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb10 sb10 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb10 ictl vdd sb10 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb11 sb11 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb11 ictl vdd sb11 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb12 sb12 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb12 ictl vdd sb12 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb13 sb13 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb13 ictl vdd sb13 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb14 sb14 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb14 ictl vdd sb14 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb15 sb15 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb15 ictl vdd sb15 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb16 sb16 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb16 ictl vdd sb16 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb17 sb17 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb17 ictl vdd sb17 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb18 sb18 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb18 ictl vdd sb18 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb19 sb19 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb19 ictl vdd sb19 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb20 sb20 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb20 ictl vdd sb20 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb21 sb21 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb21 ictl vdd sb21 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb22 sb22 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb22 ictl vdd sb22 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb23 sb23 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb23 ictl vdd sb23 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb24 sb24 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb24 ictl vdd sb24 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb25 sb25 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb25 ictl vdd sb25 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb26 sb26 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb26 ictl vdd sb26 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb27 sb27 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb27 ictl vdd sb27 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb28 sb28 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb28 ictl vdd sb28 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb29 sb29 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb29 ictl vdd sb29 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb30 sb30 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb30 ictl vdd sb30 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb31 sb31 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb31 ictl vdd sb31 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb32 sb32 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb32 ictl vdd sb32 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb33 sb33 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb33 ictl vdd sb33 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb34 sb34 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb34 ictl vdd sb34 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb35 sb35 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb35 ictl vdd sb35 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb36 sb36 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb36 ictl vdd sb36 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb37 sb37 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb37 ictl vdd sb37 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb38 sb38 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb38 ictl vdd sb38 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb39 sb39 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb39 ictl vdd sb39 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb40 sb40 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb40 ictl vdd sb40 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb41 sb41 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb41 ictl vdd sb41 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb42 sb42 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb42 ictl vdd sb42 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb43 sb43 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb43 ictl vdd sb43 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb44 sb44 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb44 ictl vdd sb44 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb45 sb45 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb45 ictl vdd sb45 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb46 sb46 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb46 ictl vdd sb46 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUb47 sb47 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSb47 ictl vdd sb47 vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* BIT 0
XU0_0 s0_0 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS0_0 ictl gate0 s0_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* BIT 1
XU1_0 s1_0 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS1_0 ictl gate1 s1_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU1_1 s1_1 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS1_1 ictl gate1 s1_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* BIT 2
XU2_0 s2_0 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS2_0 ictl gate2 s2_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU2_1 s2_1 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS2_1 ictl gate2 s2_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU2_2 s2_2 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS2_2 ictl gate2 s2_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU2_3 s2_3 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS2_3 ictl gate2 s2_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* BIT 3
XU3_0 s3_0 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS3_0 ictl gate3 s3_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_1 s3_1 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS3_1 ictl gate3 s3_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_2 s3_2 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS3_2 ictl gate3 s3_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_3 s3_3 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS3_3 ictl gate3 s3_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_4 s3_4 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS3_4 ictl gate3 s3_4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_5 s3_5 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS3_5 ictl gate3 s3_5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_6 s3_6 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS3_6 ictl gate3 s3_6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_7 s3_7 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS3_7 ictl gate3 s3_7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* BIT 4
XU4_0 s4_0 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS4_0 ictl gate4 s4_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU4_1 s4_1 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS4_1 ictl gate4 s4_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU4_2 s4_2 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS4_2 ictl gate4 s4_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU4_3 s4_3 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS4_3 ictl gate4 s4_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU4_4 s4_4 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS4_4 ictl gate4 s4_4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU4_5 s4_5 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS4_5 ictl gate4 s4_5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU4_6 s4_6 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS4_6 ictl gate4 s4_6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU4_7 s4_7 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS4_7 ictl gate4 s4_7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU4_8 s4_8 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS4_8 ictl gate4 s4_8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU4_9 s4_9 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS4_9 ictl gate4 s4_9 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU4_10 s4_10 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS4_10 ictl gate4 s4_10 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU4_11 s4_11 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS4_11 ictl gate4 s4_11 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU4_12 s4_12 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS4_12 ictl gate4 s4_12 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU4_13 s4_13 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS4_13 ictl gate4 s4_13 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU4_14 s4_14 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS4_14 ictl gate4 s4_14 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU4_15 s4_15 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS4_15 ictl gate4 s4_15 vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* BIT 5
XU5_0 s5_0 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_0 ictl gate5 s5_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_1 s5_1 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_1 ictl gate5 s5_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_2 s5_2 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_2 ictl gate5 s5_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_3 s5_3 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_3 ictl gate5 s5_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_4 s5_4 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_4 ictl gate5 s5_4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_5 s5_5 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_5 ictl gate5 s5_5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_6 s5_6 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_6 ictl gate5 s5_6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_7 s5_7 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_7 ictl gate5 s5_7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_8 s5_8 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_8 ictl gate5 s5_8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_9 s5_9 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_9 ictl gate5 s5_9 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_10 s5_10 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_10 ictl gate5 s5_10 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_11 s5_11 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_11 ictl gate5 s5_11 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_12 s5_12 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_12 ictl gate5 s5_12 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_13 s5_13 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_13 ictl gate5 s5_13 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_14 s5_14 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_14 ictl gate5 s5_14 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_15 s5_15 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_15 ictl gate5 s5_15 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_16 s5_16 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_16 ictl gate5 s5_16 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_17 s5_17 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_17 ictl gate5 s5_17 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_18 s5_18 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_18 ictl gate5 s5_18 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_19 s5_19 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_19 ictl gate5 s5_19 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_20 s5_20 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_20 ictl gate5 s5_20 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_21 s5_21 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_21 ictl gate5 s5_21 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_22 s5_22 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_22 ictl gate5 s5_22 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_23 s5_23 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_23 ictl gate5 s5_23 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_24 s5_24 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_24 ictl gate5 s5_24 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_25 s5_25 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_25 ictl gate5 s5_25 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_26 s5_26 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_26 ictl gate5 s5_26 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_27 s5_27 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_27 ictl gate5 s5_27 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_28 s5_28 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_28 ictl gate5 s5_28 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_29 s5_29 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_29 ictl gate5 s5_29 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_30 s5_30 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_30 ictl gate5 s5_30 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5_31 s5_31 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XS5_31 ictl gate5 s5_31 vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends dac
