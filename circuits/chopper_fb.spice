* Feedback chopper between the outputs and the Cfb bottom plates
.subckt chopper_fb vdd vss outp outn fbp fbn cfa cfab cfb cfbb

* Devices are 1/20 of the input chopper, so Ron*Cfb tracks (Ron+50)*Cin
* phase A: fbp to outn, fbn to outp
xn1 outn cfa fbp vss sg13_lv_nmos w=0.5u l=0.13u
xp1 outn cfab fbp vdd sg13_lv_pmos w=0.5u l=0.13u
xn2 outp cfa fbn vss sg13_lv_nmos w=0.5u l=0.13u
xp2 outp cfab fbn vdd sg13_lv_pmos w=0.5u l=0.13u

* phase B: fbp to outp, fbn to outn
xn3 outp cfb fbp vss sg13_lv_nmos w=0.5u l=0.13u
xp3 outp cfbb fbp vdd sg13_lv_pmos w=0.5u l=0.13u
xn4 outn cfb fbn vss sg13_lv_nmos w=0.5u l=0.13u
xp4 outn cfbb fbn vdd sg13_lv_pmos w=0.5u l=0.13u

* wire loads
xw1 fbp vss cparasitic c=3f
xw2 fbn vss cparasitic c=3f
.ends chopper_fb
