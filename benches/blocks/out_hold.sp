cupchop out_hold testbench


vdd vdd 0 {vdd}

* hold gates from the switch driver, blank through the controller's pin buffer
* The hold opens on the blank at 20 ns and closes two delays after it ends at 60 ns.
vblank blank_s 0 pwl(0 0 20n 0 21n {vdd} 60n {vdd} 61n 0)
xbblank blank blank_s vdd 0 sg13g2_buf_2
xdrv vdd 0 vdd vdd 0 0 blank 0 0 0 0 vdd 0 0 0 0 0 0 0
+ ci1 ci1b ci2 ci2b ci3 ci3b ci4 ci4b cfa cfab cfb cfbb coa coab cob cobb hd hdb
+ vgr o1r o1rb outr outrb ben benb cclk dt0 dt1 dt2 dt3 dt4 dt5 dt0b dt1b dt2b dt3b dt4b dt5b
+ clock_driver

* device under test, pins on the ADC's 2 pF
* o2 sits at VDD/2 + vsw for the Ron sweep and at full scale, +-250 mV, for the transient.
vmid mid 0 {vdd/2}
vsw o2c mid 0
vo2p o2p o2c 0
vo2n o2n o2c 0
xdut vdd 0 o2p o2n outp outn hd hdb out_hold
cadp outp 0 2p
cadn outn 0 2p

* Ron: each pin held 1 mV above its o2 through a DC path that the transient removes
vrp outpr o2p 1m
vrn outnr o2n 1m
rdcp outpr outp 1m
rdcn outnr outn 1m

* skew: the driver's own hd and hdb, one of them 25 ps late
* The driver's skew is whatever its stages give, so these two copies move one line by a fixed
* step to show how the injection moves with skew. The copies draw no current from the driver.
.subckt late a y
ein in 0 a 0 2
rin in x 50
tline x 0 z 0 z0=50 td=25p
rend z 0 50
eout y 0 z 0 1
.ends late
ehdl hdl 0 hd 0 1
xhdbl hdb hdbl late
xhde hd hde late
ehdbe hdbe 0 hdb 0 1
vo2pl o2pl 0 {vdd/2 + 0.25}
vo2nl o2nl 0 {vdd/2 - 0.25}
xlate vdd 0 o2pl o2nl outpl outnl hdl hdbl out_hold
cadpl outpl 0 2p
cadnl outnl 0 2p
vo2pe o2pe 0 {vdd/2 + 0.25}
vo2ne o2ne 0 {vdd/2 - 0.25}
xearly vdd 0 o2pe o2ne outpe outne hde hdbe out_hold
cadpe outpe 0 2p
cadne outne 0 2p

.control
dc vsw -0.25 0.25 2m
let ron = max(abs(1m / i(vrp)), abs(1m / i(vrn)))
meas dc ron_ohm_max max ron
let pole_mhz = 1 / (2 * pi * ron_ohm_max * 2p) / 1e6
echo "pole_mhz = $&pole_mhz"

* injection at full-scale output
alter vo2p dc = 0.25
alter vo2n dc = -0.25
alter rdcp resistance = 1e15
alter rdcn resistance = 1e15
tran 10p 160n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
let iq = -i(vo2p) + i(vo2n)
meas tran vd0 find vd at=19n
meas tran vd1 find vd at=50n
meas tran vc0 find vc at=19n
meas tran vc1 find vc at=50n
meas tran vd2 find vd at=59n
meas tran vd3 find vd at=150n
meas tran qo2 integ iq from=59n to=150n
let vdl = v(outpl) - v(outnl)
let vde = v(outpe) - v(outne)
meas tran vdl0 find vdl at=19n
meas tran vdl1 find vdl at=50n
meas tran vde0 find vde at=19n
meas tran vde1 find vde at=50n

* edges at the cell
meas tran thd when v(hd) = {vdd/2} fall=1
meas tran thdb when v(hdb) = {vdd/2} rise=1
meas tran hd90 when v(hd) = {0.9 * vdd} fall=1
meas tran hd10 when v(hd) = {0.1 * vdd} fall=1
meas tran tdn when v(xdut.dn) = {vdd/2} rise=1
meas tran tdp when v(xdut.dp) = {vdd/2} fall=1
meas tran thdc when v(hd) = {vdd/2} rise=1
meas tran thdbc when v(hdb) = {vdd/2} fall=1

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
let hdb_skew_close_ps = (thdbc - thdc) * 1e12
let dummy_delay_ps = max(tdn - thd, tdp - thdb) * 1e12
let hold_open_ns = (thdc - thd) * 1e9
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
echo "hdb_skew_close_ps = $&hdb_skew_close_ps"
echo "dummy_delay_ps = $&dummy_delay_ps"
echo "hold_open_ns = $&hold_open_ns"
.endc
.end
