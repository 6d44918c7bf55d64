cupchop switch driver testbench: dead time, hold lead and calibration steering

* controls through kit buffers, as the logic drives them
vdd vdd 0 {vdd}
ven_late en_late 0 {vdd}
ven_lateb en_lateb 0 0
vcal cal_s 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
vchop chop_s 0 pulse(0 {vdd} 0.8u 1n 1n 0.499u 1u)
vblank blank_s 0 pwl(0 {vdd} 0.55u {vdd} 0.551u 0 0.8u 0 0.801u {vdd} 1.05u {vdd} 1.051u 0
+ 1.3u 0 1.301u {vdd} 1.55u {vdd} 1.551u 0)
xbcal cal cal_s vdd 0 sg13g2_buf_2
xbchop chop chop_s vdd 0 sg13g2_buf_2
xbblank blank blank_s vdd 0 sg13g2_buf_2

xdut vdd 0 vdd en_late en_lateb chop blank cal 0 0 0 vdd 0 0 0 0 0 0 0
+ ci1 ci1b ci2 ci2b ci3 ci3b ci4 ci4b cfa cfab cfb cfbb coa coab cob cobb hd hdb
+ vgr o1r o1rb outr outrb ben benb cclk dt0 dt1 dt2 dt3 dt4 dt5 dt0b dt1b dt2b dt3b dt4b dt5b
+ clock_driver

* the switches as loads, signal sides at mid-rail
vmid mid 0 {vdd/2}
xchin vdd 0 mid mid plp pln ci1 ci1b ci2 ci2b ci3 ci3b ci4 ci4b chopper_in
cplp plp 0 10p
cpln pln 0 10p
xchfb vdd 0 mid mid fbp fbn cfa cfab cfb cfbb chopper_fb
cfbp fbp 0 0.5p
cfbn fbn 0 0.5p
xchout vdd 0 mid mid g2p g2n coa coab cob cobb chopper_out
xhold vdd 0 mid mid outp outn hd hdb out_hold
cop outp 0 2p
con outn 0 2p
cl1 vgr 0 5f
cl2 o1r 0 5f
cl3 o1rb 0 5f
cl4 outr 0 20f
cl5 outrb 0 20f
cl6 cclk 0 20f

.tran 0.1n 1.7u

* dead time between the feedback phases, both edges
.meas tran dab trig v(cfa) val={vdd/2} fall=1 targ v(cfb) val={vdd/2} rise=1
.meas tran dba trig v(cfb) val={vdd/2} fall=1 targ v(cfa) val={vdd/2} rise=1
.meas tran dead_ns param='min(dab, dba)*1e9'
.meas tran dead_max_ns param='max(dab, dba)*1e9'

* hold opens before the old feedback phase opens and the new one closes, and recloses after
* the output chopper has closed
.meas tran hfirst trig v(hd) val={vdd/2} fall=2 targ v(cfa) val={vdd/2} fall=1
.meas tran hold_first_ns param='hfirst*1e9'
.meas tran hlast trig v(coa) val={vdd/2} rise=2 targ v(hd) val={vdd/2} rise=3
.meas tran hold_after_ns param='hlast*1e9'
.meas tran hab trig v(hd) val={vdd/2} fall=2 targ v(cfb) val={vdd/2} rise=1
.meas tran hba trig v(hd) val={vdd/2} fall=3 targ v(cfa) val={vdd/2} rise=1
.meas tran hold_lead_ns param='min(hab, hba)*1e9'

* hold closed through calibration, open on the release blank
.meas tran hcal min v(hd) from=0.05u to=0.29u
.meas tran hold_closed_cal param='hcal/vdd'

* plate p: its inn-side gate opens before its inp-side gate closes at release
.meas tran ci4off when v(ci4)={vdd/2} fall=1
.meas tran ci1on when v(ci1)={vdd/2} rise=1
.meas tran cal_bbm_ns param='(ci1on - ci4off)*1e9'

* edges into the largest switch loads
.meas tran ci_rise trig v(ci3) val={0.1*vdd} rise=1 targ v(ci3) val={0.9*vdd} rise=1
.meas tran ci_rise_ns param='ci_rise*1e9'
.meas tran skew_open trig v(hd) val={vdd/2} fall=2 targ v(hdb) val={vdd/2} rise=2
.meas tran skew_close trig v(hd) val={vdd/2} rise=2 targ v(hdb) val={vdd/2} fall=2
.meas tran hold_skew_ps param='max(abs(skew_open), abs(skew_close))*1e12'
.meas tran hd_fall trig v(hd) val={0.9*vdd} fall=2 targ v(hd) val={0.1*vdd} fall=2
.meas tran hd_fall_ns param='hd_fall*1e9'
.meas tran hd_rise trig v(hd) val={0.1*vdd} rise=2 targ v(hd) val={0.9*vdd} rise=2
.meas tran hd_rise_ns param='hd_rise*1e9'
.end
