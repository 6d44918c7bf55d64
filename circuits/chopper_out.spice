* Output chopper between G1 and the G2 gates, open during blank and calibration
.subckt chopper_out vdd vss o1p o1n g2p g2n coa coab cob cobb

* Small devices keep the switched load on o1 low; Ron of a few kohm is
* far below the G2 gate node's impedance
* phase A: o1p to g2p, o1n to g2n
xn1 o1p coa g2p vss sg13_lv_nmos w=1u l=0.13u
xp1 o1p coab g2p vdd sg13_lv_pmos w=1u l=0.13u
xn2 o1n coa g2n vss sg13_lv_nmos w=1u l=0.13u
xp2 o1n coab g2n vdd sg13_lv_pmos w=1u l=0.13u

* phase B: o1p to g2n, o1n to g2p
xn3 o1p cob g2n vss sg13_lv_nmos w=1u l=0.13u
xp3 o1p cobb g2n vdd sg13_lv_pmos w=1u l=0.13u
xn4 o1n cob g2p vss sg13_lv_nmos w=1u l=0.13u
xp4 o1n cobb g2p vdd sg13_lv_pmos w=1u l=0.13u

* wire loads
xw1 g2p vss cparasitic c=5f
xw2 g2n vss cparasitic c=5f
.ends chopper_out
