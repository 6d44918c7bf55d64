cupchop model: G2 gain and transconductance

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

* open-loop DC transfer into the pins' load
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

* offset nulled by a slow bench loop, and a copy on the same gate voltages with its
* outputs shorted for AC, for gm and the gate capacitance (Cc included)
vs3 vs3 0 {vdd}
isk3 ib3 0 5u
bvd vd3 0 v = v(outp3) - v(outn3)
rf3 vd3 vf3 1meg
cf3 vf3 0 10n
bgp gp3 0 v = v(vsg_ref) - 50 * v(vf3)
bgn gn3 0 v = v(vsg_ref) + 50 * v(vf3)
x3 vs3 0 gp3 gn3 outp3 outn3 vsg_ref vocm ib3 outr outrb cms3 cms3 vdd stage2
cp3 outp3 0 2.5p
cn3 outn3 0 2.5p

vs4 vs4 0 {vdd}
isk4 ib4 0 5u
vtest vt 0 dc 0 ac 1
egp4 gp4 gp3 vt 0 0.5
egn4 gn4 gn3 vt 0 -0.5
vgsp gp4 gq4 0
vgsn gn4 gr4 0
x4 vs4 0 gq4 gr4 outp4 outn4 vsg_ref vocm ib4 outr outrb cms4 cms4 vdd stage2
vmp outp4 sp4 0
vmn outn4 sn4 0
csp sp4 0 1
csn sn4 0 1

.control
set noaskquit
op
let balance = abs(v(outp3) - v(outn3))
echo "g2_balance = $&balance"
ac lin 1 1k 1k
let gm2 = abs(real(i(vmp) - i(vmn)))
echo "gm2 = $&gm2"
let g2_gate_total = imag(i(vgsp)) / (2 * pi * 1e3) / 0.5
echo "g2_gate_total = $&g2_gate_total"
dc vid -20m 20m 0.05m
let vod = v(outp) - v(outn)
let slope = deriv(vod)
meas dc gmax max slope
meas dc vid_hi when vod = 0.5
meas dc vid_lo when vod = -0.5
meas dc g_hi find slope at = vid_hi
meas dc g_lo find slope at = vid_lo
let gain2_db = db(gmax)
let gain2_swing = min(g_hi, g_lo) / gmax
echo "gain2_db = $&gain2_db"
echo "gain2_swing = $&gain2_swing"
.endc
.end
