* Input chopper with calibration shorting through the inn-side gates
* 20 um a device: (Ron + 50 ohm) * Cin stays under 40 ns at ss, -20 C, 1.08 V around mid-rail.
.subckt chopper_in vdd vss inp inn plp pln ci1 ci1b ci2 ci2b ci3 ci3b ci4 ci4b

* inp to plate p (phase A, not cal)
xn1 inp ci1 plp vss sg13_lv_nmos w=20u l=0.13u ng=4
xp1 inp ci1b plp vdd sg13_lv_pmos w=20u l=0.13u ng=4

* inn to plate n (phase A or cal)
xn2 inn ci2 pln vss sg13_lv_nmos w=20u l=0.13u ng=4
xp2 inn ci2b pln vdd sg13_lv_pmos w=20u l=0.13u ng=4

* inp to plate n (phase B, not cal)
xn3 inp ci3 pln vss sg13_lv_nmos w=20u l=0.13u ng=4
xp3 inp ci3b pln vdd sg13_lv_pmos w=20u l=0.13u ng=4

* inn to plate p (phase B or cal)
xn4 inn ci4 plp vss sg13_lv_nmos w=20u l=0.13u ng=4
xp4 inn ci4b plp vdd sg13_lv_pmos w=20u l=0.13u ng=4

.ends chopper_in
