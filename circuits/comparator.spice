* cupchop calibration comparator: NMOS-input StrongARM with SR latch
.subckt comparator vdd vss o1p o1n clk cmp

* tail and input pair
xmn_t tail clk vss vss sg13_lv_nmos w=2u l=0.13u
xmn_ip dp o1p tail vss sg13_lv_nmos w=4u l=0.4u ng=2
xmn_in dn o1n tail vss sg13_lv_nmos w=4u l=0.4u ng=2
xw_t tail vss cparasitic c=2f
xw_dp dp vss cparasitic c=2f
xw_dn dn vss cparasitic c=2f

* cross-coupled latch, xl falls when o1p is above o1n
xmn_lp xl yl dp vss sg13_lv_nmos w=1u l=0.13u
xmn_ln yl xl dn vss sg13_lv_nmos w=1u l=0.13u
xmp_lp xl yl vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp_ln yl xl vdd vdd sg13_lv_pmos w=1u l=0.13u
xw_xl xl vss cparasitic c=2f
xw_yl yl vss cparasitic c=2f

* precharge
xmp_px xl clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_py yl clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_pp dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_pn dn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* SR latch holds the decision through precharge
* Inverters give xl and yl equal loads that do not depend on the stored state.
xinv_x xs xl vdd vss sg13g2_inv_1
xinv_y ys yl vdd vss sg13g2_inv_1
xsr_s qb xs q vdd vss sg13g2_nor2_1
xsr_r q ys qb vdd vss sg13g2_nor2_1
xbuf cmp q vdd vss sg13g2_buf_2
.ends
