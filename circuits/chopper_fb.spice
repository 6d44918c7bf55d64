* Feedback chopper between G2's outputs and the Cfb bottom plates
.subckt chopper_fb vdd vss outp outn fbp fbn cfa cfab cfb cfbb

* 4 um / 0.13 um (two fingers) a device keeps Ron*Cfb near 12 ns at ss, 1.08 V,
* -20 C, where both devices sit close to threshold around VDD/2. Injection lands
* on o2 inside the blank, so the width costs no offset.

* phase A: fbp to outn, fbn to outp
xn1 outn cfa fbp vss sg13_lv_nmos w=4u l=0.13u ng=2
xp1 outn cfab fbp vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn2 outp cfa fbn vss sg13_lv_nmos w=4u l=0.13u ng=2
xp2 outp cfab fbn vdd sg13_lv_pmos w=4u l=0.13u ng=2

* phase B: fbp to outp, fbn to outn
xn3 outp cfb fbp vss sg13_lv_nmos w=4u l=0.13u ng=2
xp3 outp cfbb fbp vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn4 outn cfb fbn vss sg13_lv_nmos w=4u l=0.13u ng=2
xp4 outn cfbb fbn vdd sg13_lv_pmos w=4u l=0.13u ng=2

.ends chopper_fb
