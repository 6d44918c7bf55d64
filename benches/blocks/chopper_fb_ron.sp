chopper_fb on-resistance testbench

* One copy of the chopper per phase, both outputs tied and swept over VDD/2 +- 250 mV,
* with 1 mV across each closed transmission gate.
vvdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsw out mid 0

* phase A: outn to fbp, outp to fbn
xa vdd 0 out out pa na vdd 0 0 vdd chopper_fb
vpa out pa 1m
vna out na 1m
* phase B: outp to fbp, outn to fbn
xb vdd 0 out out pb nb 0 vdd vdd 0 chopper_fb
vpb out pb 1m
vnb out nb 1m

.control
dc vsw -0.25 0.25 2m
let ra = max(vecmax(1m / abs(i(vpa))), vecmax(1m / abs(i(vna))))
let rb = max(vecmax(1m / abs(i(vpb))), vecmax(1m / abs(i(vnb))))
let ron_ohm = max(ra, rb)
* into one 0.5 pF feedback capacitor
let tau_ns = ron_ohm * 0.5p * 1e9
echo "ron_ohm = $&ron_ohm"
echo "tau_ns = $&tau_ns"
.endc
.end
