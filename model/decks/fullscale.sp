cupchop model: transistor gain at +25 mV after a wake
* The whole IP as in the gain bench, with the input at +25 mV from the start. The gain is the
* mean over the last two whole chopper periods before 29.6 us, 16 us after the resets release.
.param vcm=0.6
.include circuits/cupchop_logic.spice
.include circuits/core.spice
.include benches/rail_steps_wake.spice
.include circuits/cupchop.spice
.model cupchop_ctrl_cosim d_cosim simulation="@ROOT@/build/rtl/cupchop_cosim.so" delay=0.3n

vdd vdd 0 pwl(0 0 1u {vdd})
vrefsup refsup 0 pwl(0 0 1u {vdd})
iiref refsup iref dc 5u

vsrcp srcp 0 {vcm+12.5m}
vsrcn srcn 0 {vcm-12.5m}
rsrcp srcp inp 50
rsrcn srcn inn 50

* 8 MHz clock
.include benches/clock_8m.spice
ven ensrc 0 pwl(0 0 2u 0 2.001u {vdd})
ren ensrc en 50

xdut vdd 0 inp inn outp outn iref clk en ready trim0 trim1 trim2 trim3 trim4 trim5 cupchop

cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(outn) v(xdut.chop) v(srcp) v(srcn)
tran 5n 29.6u 0 20n uic
write fullscale.raw
.endc
.end
