* cupchop reference mirrors, vcmi follower, vsg_ref replica and vocm divider
.subckt bias vdd vss iref bias_en bias_enb vcmi vsg_ref vocm ib_g1 ib_g2

* reference diode and standby clamp
xmn_ref iref iref vss vss sg13_lv_nmos w=2u l=2u ng=2
xmn_off iref bias_enb vss vss sg13_lv_nmos w=1u l=0.13u
xw_ref iref vss cparasitic c=10f

* 5 uA sinks to G1 and G2
xmn_g1 ib_g1 iref vss vss sg13_lv_nmos w=2u l=2u ng=2
xmn_g2 ib_g2 iref vss vss sg13_lv_nmos w=2u l=2u ng=2

* PMOS reference leg, 1.25 uA
xmn_p pref iref vss vss sg13_lv_nmos w=0.5u l=2u
xmp_p pref pref vdd vdd sg13_lv_pmos w=1u l=2u
xmp_off pref bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xw_p pref vss cparasitic c=5f

* vcmi replica
* The replica diode sits above its resistor so that it sees the follower's body effect.
xmp_r vrep pref vdd vdd sg13_lv_pmos w=1u l=2u
xmn_r vrep vrep vrs vss sg13_lv_nmos w=1u l=1u
xr_r vrs vss vss rhigh w=0.5u l=70u
xmn_roff vrep bias_enb vss vss sg13_lv_nmos w=1u l=0.13u
xw_r vrep vss cparasitic c=5f

* vcmi follower, 5 uA, four times the replica
xmn_f vdd vrep vcmi vss sg13_lv_nmos w=4u l=1u ng=4
xmn_fs vcmi iref vss vss sg13_lv_nmos w=2u l=2u ng=2
xw_f vcmi vss cparasitic c=20f

* vsg_ref replica, one 5 um finger of the G2 input device at 3.4 uA
* G2's Vsg is G1's headroom above o1; at 5 um fingers it leaves 0.45 V at ff, 110 C.
xmp_v vsg_ref vsg_ref vdd vdd sg13_lv_pmos w=5u l=2u ng=1
xmn_v vsg_ref iref vss vss sg13_lv_nmos w=1.35u l=2u
xmp_voff vsg_ref bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xw_v vsg_ref vss cparasitic c=20f

* vocm divider, 2 x 750 kohm
xmp_d vdt bias_enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xr_dt vdt vocm vss rhigh w=0.5u l=276u
xr_db vocm vdb vss rhigh w=0.5u l=276u
xmn_d vdb bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xw_d vocm vss cparasitic c=10f
.ends
