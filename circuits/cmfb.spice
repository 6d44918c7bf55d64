* Continuous-time CMFB of G1, degenerated differential-difference pair
.subckt cmfb vdd vss o1p o1n vsg_ref vcmc vbn

* tails, 1.5 uA each
xnt1 s1 vbn vss vss sg13_lv_nmos w=3u l=5u
xnt2 s2 vbn vss vss sg13_lv_nmos w=3u l=5u
xnt3 s3 vbn vss vss sg13_lv_nmos w=3u l=5u
xnt4 s4 vbn vss vss sg13_lv_nmos w=3u l=5u

* sense pairs
xnm1 vdd o1p s1 vss sg13_lv_nmos w=10u l=0.5u ng=2
xnm2 vcmc vsg_ref s2 vss sg13_lv_nmos w=10u l=0.5u ng=2
xnm3 vdd o1n s3 vss sg13_lv_nmos w=10u l=0.5u ng=2
xnm4 vcmc vsg_ref s4 vss sg13_lv_nmos w=10u l=0.5u ng=2

* Degeneration sets the loop gain low enough for a 20 fF load on o1.
xr1 s1 s2 vss rhigh w=0.5u l=3.5u
xr2 s3 s4 vss rhigh w=0.5u l=3.5u

* vcmc diode, 10 fingers against 4 in each OTA source
xpd vcmc vcmc vdd vdd sg13_lv_pmos w=5u l=0.5u ng=10

.ends cmfb
