* cupchop second stage (G2) with Miller compensation and resistive CMFB
.subckt stage2 vdd vss g2p g2n outp outn vsg_ref vocm ib outr outrb cms cmi en_late

* input pair, 15 uA a side; four fingers of the vsg_ref replica's density
xmp_a outn g2p vdd vdd sg13_lv_pmos w=20u l=2u ng=4
xmp_b outp g2n vdd vdd sg13_lv_pmos w=20u l=2u ng=4

* loads, 12 times the CMFB diode, short enough to hold saturation at 0.3 V
xmn_a outn ncm vss vss sg13_lv_nmos w=20u l=5u ng=4
xmn_b outp ncm vss vss sg13_lv_nmos w=20u l=5u ng=4
xw_op outp vss cparasitic c=20f
xw_on outn vss cparasitic c=20f

* Miller compensation, 8 pF with nulling resistor
xrz_a g2p za vss rppd w=1u l=31u
xcc_a za outn cap_cmim w=73u l=73u
xrz_b g2n zb vss rppd w=1u l=31u
xcc_b zb outp cap_cmim w=73u l=73u

* bias input
xmp_ib ib ib vdd vdd sg13_lv_pmos w=2u l=2u ng=2
xw_ib ib vss cparasitic c=5f

* common-mode sense
* The sense output (cms) and the CMFB input (cmi) are joined by the core; the loop bench opens them.
xrs_p outp cms vss rhigh w=0.5u l=735u
xrs_n outn cms vss rhigh w=0.5u l=735u
xcs_p outp cms cap_cmim w=8u l=8u
xcs_n outn cms cap_cmim w=8u l=8u
xw_cs cms vss cparasitic c=10f

* CMFB amplifier, 2.5 uA tail
* The vocm side drives the load diode, so a rising output common mode raises the load current.
xmp_t ct ib vdd vdd sg13_lv_pmos w=1u l=2u
xmp_c1 nd1 cmi ct vdd sg13_lv_pmos w=20u l=2u ng=4
xmp_c2 ncm vocm ct vdd sg13_lv_pmos w=20u l=2u ng=4
xmn_d1 nd1 nd1 vss vss sg13_lv_nmos w=1.67u l=5u
xmn_d2 ncm ncm vss vss sg13_lv_nmos w=1.67u l=5u
xw_ct ct vss cparasitic c=5f
xw_cm ncm vss cparasitic c=10f

* output reset
xmn_rp g2p outr vsg_ref vss sg13_lv_nmos w=2u l=0.13u
xmp_rp g2p outrb vsg_ref vdd sg13_lv_pmos w=2u l=0.13u
xmn_rn g2n outr vsg_ref vss sg13_lv_nmos w=2u l=0.13u
xmp_rn g2n outrb vsg_ref vdd sg13_lv_pmos w=2u l=0.13u
xmn_ro outp outr outn vss sg13_lv_nmos w=2u l=0.13u
xmp_ro outp outrb outn vdd sg13_lv_pmos w=2u l=0.13u

* standby: gates at vdd so the input pair is off; long and narrow for little leakage onto g2 when on
xmp_sp g2p en_late vdd vdd sg13_lv_pmos w=0.3u l=1u
xmp_sn g2n en_late vdd vdd sg13_lv_pmos w=0.3u l=1u
.ends
