* kamphase reference mirror: iref into 40 DAC units, never switched
* written by spice/dac_gen.py

.subckt bias iref vrefn vdd vss
XRpin iref vrefn vss rsil w=1u l=10u b=0 m=1   $ pin route, 78 ohm

* DIODE UNITS
XUd0 sd0 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1   $ 8 um2 gives sigma(I) of 1.1 to 1.4%, and the long L holds 0.5 uA down to 0.43 V
XSd0 vrefn vdd sd0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ drops 13 mV at 0.5 uA, ss, -20 C, and every unit has the same one
XUd1 sd1 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd1 vrefn vdd sd1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd2 sd2 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd2 vrefn vdd sd2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd3 sd3 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd3 vrefn vdd sd3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd4 sd4 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd4 vrefn vdd sd4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd5 sd5 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd5 vrefn vdd sd5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd6 sd6 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd6 vrefn vdd sd6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd7 sd7 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd7 vrefn vdd sd7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd8 sd8 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd8 vrefn vdd sd8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd9 sd9 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd9 vrefn vdd sd9 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd10 sd10 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd10 vrefn vdd sd10 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd11 sd11 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd11 vrefn vdd sd11 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd12 sd12 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd12 vrefn vdd sd12 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd13 sd13 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd13 vrefn vdd sd13 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd14 sd14 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd14 vrefn vdd sd14 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd15 sd15 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd15 vrefn vdd sd15 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd16 sd16 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd16 vrefn vdd sd16 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd17 sd17 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd17 vrefn vdd sd17 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd18 sd18 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd18 vrefn vdd sd18 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd19 sd19 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd19 vrefn vdd sd19 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd20 sd20 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd20 vrefn vdd sd20 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd21 sd21 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd21 vrefn vdd sd21 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd22 sd22 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd22 vrefn vdd sd22 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd23 sd23 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd23 vrefn vdd sd23 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd24 sd24 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd24 vrefn vdd sd24 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd25 sd25 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd25 vrefn vdd sd25 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd26 sd26 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd26 vrefn vdd sd26 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd27 sd27 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd27 vrefn vdd sd27 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd28 sd28 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd28 vrefn vdd sd28 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd29 sd29 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd29 vrefn vdd sd29 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd30 sd30 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd30 vrefn vdd sd30 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd31 sd31 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd31 vrefn vdd sd31 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd32 sd32 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd32 vrefn vdd sd32 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd33 sd33 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd33 vrefn vdd sd33 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd34 sd34 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd34 vrefn vdd sd34 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd35 sd35 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd35 vrefn vdd sd35 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd36 sd36 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd36 vrefn vdd sd36 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd37 sd37 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd37 vrefn vdd sd37 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd38 sd38 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd38 vrefn vdd sd38 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUd39 sd39 vrefn vss vss sg13_lv_nmos w=0.5u l=16u ng=1
XSd39 vrefn vdd sd39 vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends bias
