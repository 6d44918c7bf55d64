* Power switch for the logic and drivers, with the always-on enable and output isolation

* Isolated output pin: 0 while en_late is low, else the switched-domain signal
.subckt power_switch_iso vdd vss en_late a y
xnand_pa yb en_late vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnand_pb yb a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnand_na yb en_late nand_m vss sg13_lv_nmos w=0.5u l=0.13u
xnand_nb nand_m a vss vss sg13_lv_nmos w=0.5u l=0.13u
* The stacked pull-up is the only path with the full supply across it while disabled, and
* still drives a 50 fF pin in about 1 ns.
xout_p1 out_m yb vdd vdd sg13_lv_pmos w=1u l=0.13u
xout_p2 y yb out_m vdd sg13_lv_pmos w=1u l=0.13u
xout_n y yb vss vss sg13_lv_nmos w=0.5u l=0.13u
xw_yb yb vss cparasitic c=2f
.ends power_switch_iso

.subckt power_switch vdd vss en vdd_sw en_late en_lateb ready_sw t0_sw t1_sw t2_sw t3_sw t4_sw t5_sw
+ ready trim0 trim1 trim2 trim3 trim4 trim5

* header
* 100 um at L = 0.5 um: about 0.07 uA off at ff, 110 C, 1.32 V and 70 ohm on at ss, -20 C.
* A longer L loses on-resistance faster than it saves leakage.
xhdr vdd_sw hdr_g vdd vdd sg13_lv_pmos w=100u l=0.5u ng=20
xw_hdr hdr_g vss cparasitic c=20f

* decoupling, 75 pF
* The header supplies the average current and this capacitor the 2 pC of each clock edge,
* which keeps the dip under 30 mV. cap_cmim sits above Metal5, so it can be placed over the logic.
xdec0 vdd_sw vss cap_cmim w=50u l=50u
xdec1 vdd_sw vss cap_cmim w=50u l=50u
xdec2 vdd_sw vss cap_cmim w=50u l=50u
xdec3 vdd_sw vss cap_cmim w=50u l=50u
xdec4 vdd_sw vss cap_cmim w=50u l=50u
xdec5 vdd_sw vss cap_cmim w=50u l=50u
xdec6 vdd_sw vss cap_cmim w=50u l=50u
xdec7 vdd_sw vss cap_cmim w=50u l=50u
xdec8 vdd_sw vss cap_cmim w=50u l=50u
xdec9 vdd_sw vss cap_cmim w=50u l=50u
xdec10 vdd_sw vss cap_cmim w=50u l=50u
xdec11 vdd_sw vss cap_cmim w=50u l=50u
xdec12 vdd_sw vss cap_cmim w=50u l=50u
xdec13 vdd_sw vss cap_cmim w=50u l=50u
xdec14 vdd_sw vss cap_cmim w=50u l=50u
xdec15 vdd_sw vss cap_cmim w=50u l=50u
xdec16 vdd_sw vss cap_cmim w=50u l=50u
xdec17 vdd_sw vss cap_cmim w=50u l=50u
xdec18 vdd_sw vss cap_cmim w=50u l=50u
xdec19 vdd_sw vss cap_cmim w=50u l=50u

* header gate
* The weak pull-down turns the header on slowly to limit the inrush into the decoupling.
* Once en_late is high the strong pull-down holds the header fully on.
xgoff hdr_g en vdd vdd sg13_lv_pmos w=1u l=0.13u
xgsoft_a hdr_g en gsoft vss sg13_lv_nmos w=0.3u l=2u
xgsoft_b gsoft en vss vss sg13_lv_nmos w=0.3u l=2u
xgfull_a hdr_g en_late gfull vss sg13_lv_nmos w=1u l=0.13u
xgfull_b gfull en vss vss sg13_lv_nmos w=1u l=0.13u

* enable inverse
xenb_p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xenb_na enb en enb_m vss sg13_lv_nmos w=0.5u l=0.13u
xenb_nb enb_m en vss vss sg13_lv_nmos w=0.5u l=0.13u
xw_enb enb vss cparasitic c=5f

* rail comparator
* Mb sources four times the reference current at vdd_sw = vdd and Nb sinks one eighth of it, so
* sense rises once vdd_sw is within about VT * ln(32) of vdd (89 to 95 % of vdd on a slow ramp).
* Mb has its n-well on vdd, so none of its junctions can forward-bias while vdd_sw is down.
xcmp_sa cmp_t enb vdd vdd sg13_lv_pmos w=0.5u l=0.3u
xcmp_sb cmp_s en_late cmp_t vdd sg13_lv_pmos w=0.5u l=0.3u
xcmp_r cmp_s nref vss rhigh w=0.5u l=368u
xcmp_na nref nref vss vss sg13_lv_nmos w=8u l=2u ng=8
xcmp_nc g nref cmp_n vss sg13_lv_nmos w=8u l=2u ng=8
xcmp_ne cmp_n en vss vss sg13_lv_nmos w=1u l=0.13u
xcmp_ma g g vdd vdd sg13_lv_pmos w=2u l=0.5u
xcmp_mb sense g vdd_sw vdd sg13_lv_pmos w=8u l=0.5u ng=4
xcmp_nb sense nref vss vss sg13_lv_nmos w=1u l=2u
xw_nref nref vss cparasitic c=5f
xw_g g vss cparasitic c=5f
xw_sense sense vss cparasitic c=5f

* sense latch and reset
* Once en_late is high the latch holds sense and the comparator is switched off, so the
* clock-edge dips on vdd_sw do not reset the controller. en low clears it, and so does lvl_hold
* if vdd falls below the supply level.
xlat_pa lat_m enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xlat_pb sense en_lateb lat_m vdd sg13_lv_pmos w=0.5u l=0.13u
xlat_n sense enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* en_late and en_lateb, sized for about 0.3 pF each
* Each last stage stacks the device that is off while disabled.
xlate_pa late_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xlate_pb late_b sense vdd vdd sg13_lv_pmos w=1u l=0.13u
xlate_na late_b en late_m vss sg13_lv_nmos w=1u l=0.13u
xlate_nb late_m sense vss vss sg13_lv_nmos w=1u l=0.13u
xw_late late_b vss cparasitic c=5f
xel_pa el_m late_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xel_pb en_late late_b el_m vdd sg13_lv_pmos w=4u l=0.13u ng=2
xel_n en_late late_b vss vss sg13_lv_nmos w=2u l=0.13u
xelb_p en_lateb en_late vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xelb_na en_lateb en_late elb_m vss sg13_lv_nmos w=2u l=0.13u
xelb_nb elb_m en_late vss vss sg13_lv_nmos w=2u l=0.13u

* output isolation
xiso_ready vdd vss en_late ready_sw ready power_switch_iso
xiso_trim0 vdd vss en_late t0_sw trim0 power_switch_iso
xiso_trim1 vdd vss en_late t1_sw trim1 power_switch_iso
xiso_trim2 vdd vss en_late t2_sw trim2 power_switch_iso
xiso_trim3 vdd vss en_late t3_sw trim3 power_switch_iso
xiso_trim4 vdd vss en_late t4_sw trim4 power_switch_iso
xiso_trim5 vdd vss en_late t5_sw trim5 power_switch_iso

* supply level
* The ratio alone lets sense float up at a few hundred mV of supply when en is already high, so
* lvl_hold keeps sense low while vdd is below a PMOS diode drop and an NMOS threshold, about
* 0.8 V at tt and 0.57 to 0.95 V over the corners. The pull-up on lvl_lo is always on and nothing
* else pulls that node low, so the hold is the default at any supply where a device conducts,
* and it does not wait for en_lateb, which sits mid-rail below about 0.6 V. The branch runs while
* en is high, about 2.6 uA at tt, and xlvl_ne stacks the leakage of xlvl_n while disabled.
xlvl_d lvl_x lvl_x cmp_t vdd sg13_lv_pmos w=0.5u l=4u
xlvl_r lvl_x vss vss rhigh w=0.5u l=368u
xlvl_n lvl_lo lvl_x lvl_s vss sg13_lv_nmos w=2u l=4u
xlvl_ne lvl_s en vss vss sg13_lv_nmos w=1u l=0.13u
xlvl_p lvl_lo vss vdd vdd sg13_lv_pmos w=0.3u l=5u
xlvl_ip lvl_ok lvl_lo vdd vdd sg13_lv_pmos w=0.3u l=2u
xlvl_in lvl_ok lvl_lo vss vss sg13_lv_nmos w=0.3u l=2u
xlvl_jp lvl_hold lvl_ok vdd vdd sg13_lv_pmos w=0.3u l=2u
xlvl_jn lvl_hold lvl_ok vss vss sg13_lv_nmos w=0.3u l=2u
xlvl_k sense lvl_hold vss vss sg13_lv_nmos w=2u l=0.13u
xw_lvl_x lvl_x vss cparasitic c=2f
xw_lvl_lo lvl_lo vss cparasitic c=2f

.ends power_switch
