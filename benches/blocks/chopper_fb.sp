cupchop chopper_fb testbench

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsw out mid 0

* phase A closed: paths outn-fbp and outp-fbn
vpa fbpa out 1m
vna fbna out 1m
xa vdd 0 out out fbpa fbna vdd 0 0 vdd chopper_fb

* phase B closed: paths outp-fbp and outn-fbn
vpb fbpb out 1m
vnb fbnb out 1m
xb vdd 0 out out fbpb fbnb 0 vdd vdd 0 chopper_fb

.control
* Ron from 1 mV across each closed gate, both outputs swept over VDD/2 +- 250 mV
dc vsw -0.25 0.25 2m
let ra = max(abs(1m / i(vpa)), abs(1m / i(vna)))
let rb = max(abs(1m / i(vpb)), abs(1m / i(vnb)))
let ron = max(ra, rb)
meas dc ron_max max ron
meas dc ron_at max_at ron
let ron_kohm_max = ron_max / 1e3
let tau_ns = ron_max * 0.5p * 1e9
let ron_at_mv = ron_at * 1e3
echo "ron_kohm_max = $&ron_kohm_max"
echo "tau_ns = $&tau_ns"
echo "ron_offset_mv = $&ron_at_mv"
.endc
.end
