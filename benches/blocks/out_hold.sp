cupchop out_hold testbench


vdd vdd 0 {vdd}

* Ron: 1 mV across each closed gate, both paths swept over VDD/2 +- 250 mV
vmid mid 0 {vdd/2}
vsw o2r mid 0
vrp outpr o2r 1m
vrn outnr o2r 1m
xron vdd 0 o2r o2r outpr outnr vdd 0 out_hold

* gate drivers: complementary inputs, two inverters a line
.subckt drv vdd in out
xn1 mid in 0 0 sg13_lv_nmos w=1u l=0.13u
xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 out mid 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xp2 out mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
.ends drv

* one hold with its drivers, pins on the ADC's 2 pF; hdb lags hd by skew
.subckt hold_case vdd o2p o2n outp outn hd hdb skew=0
vhd hdin 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 350n 0 350.1n {vdd})
vhdb hdbin 0 pwl(0 0 {100n + skew} 0 {100.1n + skew} {vdd} 350n {vdd} 350.1n 0)
xdhd vdd hdin hd drv
xdhdb vdd hdbin hdb drv
xdut vdd 0 o2p o2n outp outn hd hdb out_hold
cadp outp 0 2p
cadn outn 0 2p
.ends hold_case

* injection at full-scale output; opens at 100 ns, closes at 350 ns
vo2p o2p 0 {vdd/2 + 0.25}
vo2n o2n 0 {vdd/2 - 0.25}
xcase vdd o2p o2n outp outn hd hdb hold_case
vo2pl o2pl 0 {vdd/2 + 0.25}
vo2nl o2nl 0 {vdd/2 - 0.25}
xlate vdd o2pl o2nl outpl outnl hdl hdbl hold_case skew=25p
vo2pe o2pe 0 {vdd/2 + 0.25}
vo2ne o2ne 0 {vdd/2 - 0.25}
xearly vdd o2pe o2ne outpe outne hde hdbe hold_case skew=-25p

.control
dc vsw -0.25 0.25 2m
let ron = max(abs(1m / i(vrp)), abs(1m / i(vrn)))
meas dc ron_ohm_max max ron
let pole_mhz = 1 / (2 * pi * ron_ohm_max * 2p) / 1e6
echo "pole_mhz = $&pole_mhz"

tran 10p 450n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
let iq = -i(vo2p) + i(vo2n)
meas tran vd0 find vd at=99n
meas tran vd1 find vd at=130n
meas tran vc0 find vc at=99n
meas tran vc1 find vc at=130n
meas tran vd2 find vd at=349n
meas tran vd3 find vd at=440n
meas tran qo2 integ iq from=349n to=440n
let vdl = v(outpl) - v(outnl)
let vde = v(outpe) - v(outne)
meas tran vdl0 find vdl at=99n
meas tran vdl1 find vdl at=130n
meas tran vde0 find vde at=99n
meas tran vde1 find vde at=130n

* edges at the cell
meas tran thd when v(hd) = {vdd/2} fall=1
meas tran thdb when v(hdb) = {vdd/2} rise=1
meas tran hd90 when v(hd) = {0.9 * vdd} fall=1
meas tran hd10 when v(hd) = {0.1 * vdd} fall=1
meas tran tdn when v(xcase.xdut.dn) = {vdd/2} rise=1
meas tran tdp when v(xcase.xdut.dp) = {vdd/2} fall=1

* The close edge's charge comes from o2 and is shown on 2 pF beside the open edge.
let injection_open_mv = (vd1 - vd0) * 1e3
let injection_open_fc = injection_open_mv * 2
let injection_close_fc = (qo2 - 2p * (vd3 - vd2)) * 1e15
let injection_close_mv = injection_close_fc / 2
let injection_fc = max(abs(injection_open_fc), abs(injection_close_fc))
let injection_mv = injection_fc / 2
let injection_cm_mv = (vc1 - vc0) * 1e3
let injection_skew_mv = max(abs(vdl1 - vdl0), abs(vde1 - vde0)) * 1e3
let hd_fall_ns = (hd10 - hd90) * 1e9
let hdb_skew_ps = (thdb - thd) * 1e12
let dummy_delay_ps = max(tdn - thd, tdp - thdb) * 1e12
echo "injection_open_mv = $&injection_open_mv"
echo "injection_open_fc = $&injection_open_fc"
echo "injection_close_mv = $&injection_close_mv"
echo "injection_close_fc = $&injection_close_fc"
echo "injection_fc = $&injection_fc"
echo "injection_mv = $&injection_mv"
echo "injection_cm_mv = $&injection_cm_mv"
echo "injection_skew_mv = $&injection_skew_mv"
echo "hd_fall_ns = $&hd_fall_ns"
echo "hdb_skew_ps = $&hdb_skew_ps"
echo "dummy_delay_ps = $&dummy_delay_ps"
.endc
.end
