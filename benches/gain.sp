cupchop gain bench: +25 mV from the wake, then -25, +2.5 and -2.5 mV
* Whole IP as transistors, with the calibration logic co-simulated (d_cosim).
* Each level is held 24 us after ready. Figures come from benches/gain_post.py.
.param vcm=0.6
.include circuits/cupchop_logic.spice
.include circuits/core.spice
.include circuits/cupchop.spice
.model cupchop_cosim d_cosim simulation="$ROOT/build/rtl/cupchop_cosim.so"

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
iiref refsup iref dc 5u

* levels change at ready + 24 us and every 24 us after; ready is 29.25 us after enable
vsrcp srcp 0 pwl(0 {vcm+12.5m} 54.5u {vcm+12.5m} 54.505u {vcm-12.5m} 78.5u {vcm-12.5m}
+ 78.505u {vcm+1.25m} 102.5u {vcm+1.25m} 102.505u {vcm-1.25m})
vsrcn srcn 0 pwl(0 {vcm-12.5m} 54.5u {vcm-12.5m} 54.505u {vcm+12.5m} 78.5u {vcm+12.5m}
+ 78.505u {vcm-1.25m} 102.5u {vcm-1.25m} 102.505u {vcm+1.25m})
rsrcp srcp inp 50
rsrcn srcn inn 50

vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 1u 0 1.001u {vdd})
ren ensrc en 50

xdut vdd 0 inp inn outp outn iref clk en ready trim0 trim1 trim2 trim3 trim4 trim5 cupchop

cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(outn) v(en) v(ready) v(xdut.chop) v(xdut.cal) v(srcp) v(srcn) i(vdd) v(xdut.xcore.o1p) v(xdut.xcore.o1n)
tran 5n 126.5u 0 10n
write gain.raw
.endc
.end
