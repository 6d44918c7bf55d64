* G1 offset trim: 6-bit binary-weighted sinks steered to fl or fr
.subckt trim_dac vdd vss fl fr t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b ibdac bias_enb

* reference, 26 units of 19 nA; l=4u keeps the units in saturation at fl
xnref ibdac ibdac vss vss sg13_lv_nmos w=0.5u l=4u m=26
xnoff ibdac bias_enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* A set bit sinks from fr, so raising the code lowers v(o1p) - v(o1n).
xns0 d0 ibdac vss vss sg13_lv_nmos w=0.5u l=4u m=1
xnr0 fr t0 d0 vss sg13_lv_nmos w=0.3u l=0.13u
xnl0 fl t0b d0 vss sg13_lv_nmos w=0.3u l=0.13u

xns1 d1 ibdac vss vss sg13_lv_nmos w=0.5u l=4u m=2
xnr1 fr t1 d1 vss sg13_lv_nmos w=0.3u l=0.13u
xnl1 fl t1b d1 vss sg13_lv_nmos w=0.3u l=0.13u

xns2 d2 ibdac vss vss sg13_lv_nmos w=0.5u l=4u m=4
xnr2 fr t2 d2 vss sg13_lv_nmos w=0.3u l=0.13u
xnl2 fl t2b d2 vss sg13_lv_nmos w=0.3u l=0.13u

xns3 d3 ibdac vss vss sg13_lv_nmos w=0.5u l=4u m=8
xnr3 fr t3 d3 vss sg13_lv_nmos w=0.3u l=0.13u
xnl3 fl t3b d3 vss sg13_lv_nmos w=0.3u l=0.13u

xns4 d4 ibdac vss vss sg13_lv_nmos w=0.5u l=4u m=16
xnr4 fr t4 d4 vss sg13_lv_nmos w=0.5u l=0.13u
xnl4 fl t4b d4 vss sg13_lv_nmos w=0.5u l=0.13u

xns5 d5 ibdac vss vss sg13_lv_nmos w=0.5u l=4u m=32
xnr5 fr t5 d5 vss sg13_lv_nmos w=0.5u l=0.13u
xnl5 fl t5b d5 vss sg13_lv_nmos w=0.5u l=0.13u

* wire loads
xw1 ibdac vss cparasitic c=3f
.ends trim_dac
