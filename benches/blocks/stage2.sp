cupchop stage2 (G2) testbench

vdd vdd 0 {vdd}
vrf vrf 0 {vdd}
iref vrf irefp 5u
ven en 0 {vdd}
venb enb 0 0
vr outr 0 0
vrb outrb 0 {vdd}
xb vdd 0 irefp en enb vcmi vsg_ref vocm ibx1 ibx2 bias
vl1 ibx1 0 0.7
vl2 ibx2 0 0.7

* open-loop gain, swing and CMFB step
vs2 vs2 0 {vdd}
isk2 ib2 0 5u
vid vid 0 0
egp gpx vsg_ref vid 0 0.5
egn gnx vsg_ref vid 0 -0.5
rgp gpx g2p 2k
rgn gnx g2n 2k
x2 vs2 0 g2p g2n outp outn vsg_ref vocm ib2 outr outrb cms2 cms2 vdd stage2
cp outp 0 2.5p
cn outn 0 2.5p
icp 0 outp pwl(0 0 1u 0 1.001u 1u)
icn 0 outn pwl(0 0 1u 0 1.001u 1u)

* input offset, nulled by a bench loop
* The 16 Hz pole keeps the nulling loop well below G2's Miller pole.
vs3 vs3 0 {vdd}
isk3 ib3 0 5u
bvd vd3 0 v = v(outp3) - v(outn3)
rf3 vd3 vf3 1meg
cf3 vf3 0 10n
bgp gp3x 0 v = v(vsg_ref) - 50 * v(vf3)
bgn gn3x 0 v = v(vsg_ref) + 50 * v(vf3)
rgp3 gp3x g2p3 2k
rgn3 gn3x g2n3 2k
x3 vs3 0 g2p3 g2n3 outp3 outn3 vsg_ref vocm ib3 outr outrb cms3 cms3 vdd stage2
cp3 outp3 0 2.5p
cn3 outn3 0 2.5p

* amplifier loop with a single-pole G1, broken by voltage injection at the G1 input
vs4 vs4 0 {vdd}
isk4 ib4 0 5u
ecm cm1 0 vsg_ref 0 1
etp tp1 0 vgp 0 1
vtp tp tp1 dc 0 ac 0.5
etn tn1 0 vgn 0 1
vtn tn tn1 dc 0 ac -0.5
g1p 0 o1p tp tn 75u
g1n 0 o1n tn tp 75u
r1p o1p cm1 20meg
r1n o1n cm1 20meg
c1p o1p 0 100f
c1n o1n 0 100f
rchp o1p g2p4 2k
rchn o1n g2n4 2k
x4 vs4 0 g2p4 g2n4 outp4 outn4 vsg_ref vocm ib4 outr outrb cms4 cms4 vdd stage2
cl4p outp4 0 2p
cl4n outn4 0 2p
cfbp outn4 vgp 0.5p
cfbn outp4 vgn 0.5p
rfbp outn4 vgp 100meg
rfbn outp4 vgn 100meg
vcmi4 vcm4 0 0.3
rvgp vgp vcm4 1meg
rvgn vgn vcm4 1meg
cinp vgp 0 10p
cinn vgn 0 10p

.control
op
let vcm_out_v = (v(outp) + v(outn)) / 2
let idd_ua = -i(vs2) * 1e6
let vos2_mv = (v(g2p3) - v(g2n3)) * 1e3
let vsg_ref_v = v(vsg_ref)
echo "vcm_out_v = $&vcm_out_v"
echo "idd_ua = $&idd_ua"
echo "vos2_mv = $&vos2_mv"
echo "vsg_ref_v = $&vsg_ref_v"

dc vid -20m 20m 0.05m
let vod = v(outp) - v(outn)
let gain = deriv(vod)
meas dc gmax max gain
meas dc vid_hi when vod = 0.5
meas dc vid_lo when vod = -0.5
meas dc g_hi find gain at = vid_hi
meas dc g_lo find gain at = vid_lo
let gain_db = db(gmax)
let swing_gain_pct = min(g_hi, g_lo) / gmax * 100
echo "gain_db = $&gain_db"
echo "swing_gain_pct = $&swing_gain_pct"

ac dec 40 10 100meg
let tl = -(v(tp1) - v(tn1)) / (v(tp) - v(tn))
let tl_db = db(tl)
let tl_ph = 180 / pi * cph(tl)
meas ac ugf when tl_db = 0 cross=1
meas ac ph_ugf find tl_ph at = ugf
let pm_deg = 180 + ph_ugf
let ugf_khz = ugf / 1e3
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"

* CMFB2 step: phase margin from the overshoot of a second-order response
tran 2n 4u
let vcm = (v(outp) + v(outn)) / 2
meas tran vcm0 avg vcm from=0.8u to=1u
meas tran vcmf avg vcm from=3.5u to=4u
meas tran vcmpk max vcm from=1u to=4u
let ovs = (vcmpk - vcmf) / (vcmf - vcm0)
let ovs_pct = ovs * 100
let zeta = -ln(max(ovs, 1e-4)) / sqrt(pi^2 + ln(max(ovs, 1e-4))^2)
let cmfb_pm_deg = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
let cm_step_mv = (vcmf - vcm0) * 1e3
echo "cm_overshoot_pct = $&ovs_pct"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "cm_step_mv = $&cm_step_mv"
.endc
.end
