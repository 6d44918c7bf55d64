chopper_in on-resistance testbench

* Four copies of the chopper, each with one transmission gate closed (gates at vdd and 0)
* and 1 mV across it, swept over the input common-mode range.
vvdd vdd 0 {vdd}
vin in 0 dc 0.6

* inp to plp
x1 vdd 0 in in p1 n1 vdd 0 0 vdd 0 vdd 0 vdd chopper_in
v1p in p1 1m
v1n in n1 1m
* inn to pln
x2 vdd 0 in in p2 n2 0 vdd vdd 0 0 vdd 0 vdd chopper_in
v2p in p2 1m
v2n in n2 1m
* inp to pln
x3 vdd 0 in in p3 n3 0 vdd 0 vdd vdd 0 0 vdd chopper_in
v3p in p3 1m
v3n in n3 1m
* inn to plp
x4 vdd 0 in in p4 n4 0 vdd 0 vdd 0 vdd vdd 0 chopper_in
v4p in p4 1m
v4n in n4 1m

.control
dc vin 0.3 0.9 0.005
let r1 = 1m / abs(i(v1p))
let r2 = 1m / abs(i(v2n))
let r3 = 1m / abs(i(v3n))
let r4 = 1m / abs(i(v4p))
let ron_ohm = max(max(vecmax(r1), vecmax(r2)), max(vecmax(r3), vecmax(r4)))
let ron_spread_pct = (ron_ohm / min(min(vecmax(r1), vecmax(r2)), min(vecmax(r3), vecmax(r4))) - 1) * 100
* series with the 50 ohm source into the 10 pF input capacitor
let tau_ns = (ron_ohm + 50) * 10p * 1e9
echo "ron_ohm = $&ron_ohm"
echo "ron_spread_pct = $&ron_spread_pct"
echo "tau_ns = $&tau_ns"
.endc
.end
