cupchop comparator testbench

* The 1 mV decisions need a tighter tolerance than the whole-IP runs, so this bench sets its own.
.option reltol=1e-4

vdd vdd 0 {vdd}
vcm cm 0 0.55
* -10 mV, +1 mV, -1 mV, +10 mV, three clock cycles each
vd vd 0 pwl(0 -10m 750n -10m 751n 1m 1500n 1m 1501n -1m 2250n -1m 2251n 10m)
bp sp 0 v = v(cm) + v(vd) / 2
bn sn 0 v = v(cm) - v(vd) / 2

* G1 output impedance and o1 capacitance
rsp sp o1p 200k
rsn sn o1n 200k
cop o1p 0 100f
con o1n 0 100f

vclk clk 0 pulse(0 {vdd} 100n 1n 1n 124n 250n)
xdut vdd 0 o1p o1n clk cmp comparator
ccmp cmp 0 5f

.control
let err_total = 0
foreach cm 0.55 0.95
alter vcm dc = $cm
let cmtag = $cm * 100
tran 0.2n 3u

* decisions: two cycles per input value, read just before the next rising edge
let err = 0
meas tran d1 find v(cmp) at = 595n
meas tran d2 find v(cmp) at = 845n
meas tran d3 find v(cmp) at = 1345n
meas tran d4 find v(cmp) at = 1595n
meas tran d5 find v(cmp) at = 2095n
meas tran d6 find v(cmp) at = 2345n
meas tran d7 find v(cmp) at = 2845n
meas tran d8 find v(cmp) at = 2995n
let half = v(vdd)[0] / 2
let err = (d1 gt half) + (d2 gt half) + (d3 lt half) + (d4 lt half) + (d5 gt half) + (d6 gt half) + (d7 lt half) + (d8 lt half)
let err_total = err_total + err

* resolve delay at 1 mV, first edge of +1 mV and of -1 mV
meas tran tc_up when v(cmp) = $&half rise=1 from=850n
meas tran tc_dn when v(cmp) = $&half fall=1 from=1600n
let tres = (max(tc_up - 850.5n, tc_dn - 1600.5n)) * 1e9

* kickback seen on o1p, and its differential part
meas tran kmax max v(o1p) from=1.6u to=2.2u
meas tran kmin min v(o1p) from=1.6u to=2.2u
let kick = (kmax - kmin) * 1e3
let kdiff = v(o1p) - v(o1n) - v(vd)
meas tran kdmax max kdiff from=1.6u to=2.2u
meas tran kdmin min kdiff from=1.6u to=2.2u
let kick_diff = max(abs(kdmax), abs(kdmin)) * 1e3
echo "err_count_cm$&cmtag = $&err"
echo "tres_ns_cm$&cmtag = $&tres"
echo "kick_mv_cm$&cmtag = $&kick"
echo "kick_diff_mv_cm$&cmtag = $&kick_diff"
end
echo "err_count = $&err_total"
.endc
.end
