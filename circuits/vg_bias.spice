* Virtual-ground bias: rhigh to vcmi, and reset switches
.subckt vg_bias vss vgp vgn vcmi vgr

* 1 Mohm each: R*Ctot about 11 us
xr1 vgp vcmi vss rhigh w=0.5u l=308u
xr2 vgn vcmi vss rhigh w=0.5u l=308u

* Reset to vcmi. NMOS alone passes 0.3 V; kept small for low
* charge injection at release, 10 kohm against 10.5 pF still settles in 1 us
xn1 vgp vgr vcmi vss sg13_lv_nmos w=0.5u l=0.13u
xn2 vgn vgr vcmi vss sg13_lv_nmos w=0.5u l=0.13u

.ends vg_bias
