cupchop wake bench: a full-scale wake, sleep, then a zero-input wake
* Whole IP as transistors, with the calibration logic co-simulated (d_cosim).
* Figures come from benches/wake_post.py on wake.raw.
.param vcm=0.6
.param vin1=25m
.include circuits/cupchop_logic.spice
.include circuits/core.spice
.include circuits/cupchop.spice
.model cupchop_cosim d_cosim simulation="$ROOT/build/rtl/cupchop_cosim.so"

* supplies; the reference has its own bench supply so vdd carries the IP alone
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
iiref refsup iref dc 5u

* shunt through 50 ohm a side, 5 ns steps
vsrcp srcp 0 pwl(0 {vcm+vin1/2} 43u {vcm+vin1/2} 43.005u {vcm})
vsrcn srcn 0 pwl(0 {vcm-vin1/2} 43u {vcm-vin1/2} 43.005u {vcm})
rsrcp srcp inp 50
rsrcn srcn inn 50

* 8 MHz clock and enable, 1 ns edges through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 1u 0 1.001u {vdd} 41u {vdd} 41.001u 0 46u 0 46.001u {vdd})
ren ensrc en 50

xdut vdd 0 inp inn outp outn iref clk en ready trim0 trim1 trim2 trim3 trim4 trim5 cupchop

* ADC sampling capacitors
cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(outn) v(en) v(ready) v(xdut.chop) v(xdut.cal) v(srcp) v(srcn) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vdd)
tran 5n 93u 0 10n
write wake.raw
.endc
.end
