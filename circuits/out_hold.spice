* Output hold between G2's outputs and the pins
.subckt out_hold vdd vss o2p o2n outp outn hd hdb

* pass gates
* 40 um a device holds Ron under 2 kohm at ss, 1.08 V, -20 C, where both devices
* are near threshold around VDD/2.
xn1 o2p hd outp vss sg13_lv_nmos w=40u l=0.13u ng=8
xp1 o2p hdb outp vdd sg13_lv_pmos w=40u l=0.13u ng=8
xn2 o2n hd outn vss sg13_lv_nmos w=40u l=0.13u ng=8
xp2 o2n hdb outn vdd sg13_lv_pmos w=40u l=0.13u ng=8

* dummy gate drivers
* Each dummy follows its own pass gate's line through a local inverter, within about
* 80 ps. hd and hdb must still reach the cell within about 25 ps of each other, because
* a pass gate that opens alone returns part of its charge to o2 through the other one.
* The strong devices make the open edge; the 0.5 um ones act on the close edge only
* and are the ones off while disabled, so they are kept small for leakage.
xdnn dn hd vss vss sg13_lv_nmos w=0.5u l=0.13u
xdnp dn hd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xdpn dp hdb vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xdpp dp hdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* half-size dummies on both sides of each pass gate
* The pin-side pair takes back the channel charge on the open edge. The o2-side pair
* returns it on the close edge, so G2 need not supply it with the pins connected.
xndp outp dn outp vss sg13_lv_nmos w=20u l=0.13u ng=4
xpdp outp dp outp vdd sg13_lv_pmos w=20u l=0.13u ng=4
xndn outn dn outn vss sg13_lv_nmos w=20u l=0.13u ng=4
xpdn outn dp outn vdd sg13_lv_pmos w=20u l=0.13u ng=4
xndop o2p dn o2p vss sg13_lv_nmos w=20u l=0.13u ng=4
xpdop o2p dp o2p vdd sg13_lv_pmos w=20u l=0.13u ng=4
xndon o2n dn o2n vss sg13_lv_nmos w=20u l=0.13u ng=4
xpdon o2n dp o2n vdd sg13_lv_pmos w=20u l=0.13u ng=4

* wire loads
xw1 outp vss cparasitic c=3f
xw2 outn vss cparasitic c=3f
xw3 dn vss cparasitic c=3f
xw4 dp vss cparasitic c=3f
.ends out_hold
