cupchop gain bench: +25 mV from the wake, then -25, +2.5 and -2.5 mV
* Whole IP as transistors, with the calibration logic co-simulated (d_cosim). The supply ramps
* from 0 V with no operating point, as at power-up, and en rises once it is up.
* The first level is held 9 us past ready and the others 16 us each. The loop settles with a
* time constant of up to 1.2 us (ss_hot), and each gain is the mean of the last four whole
* periods of its level, which start 8 us after the step.
* Figures come from benches/gain_post.py.
.param vcm=0.6
.include circuits/cupchop_logic.spice
.include circuits/core.spice
* no step over 4 ns while vdd_sw ramps (benches/gen_rail_steps.py)
.include benches/rail_steps_wake.spice
.include circuits/cupchop.spice
.model cupchop_ctrl_cosim d_cosim simulation="$ROOT/build/rtl/cupchop_cosim.so" delay=0.3n

vdd vdd 0 pwl(0 0 1u {vdd})
vrefsup refsup 0 pwl(0 0 1u {vdd})
iiref refsup iref dc 5u

* levels change at 34.6, 50.6 and 66.6 us, just after a rising chopper edge, so each level keeps
* every whole period; ready is about 23.6 us after enable
vsrcp srcp 0 pwl(0 {vcm+12.5m} 34.6u {vcm+12.5m} 34.605u {vcm-12.5m} 50.6u {vcm-12.5m}
+ 50.605u {vcm+1.25m} 66.6u {vcm+1.25m} 66.605u {vcm-1.25m})
vsrcn srcn 0 pwl(0 {vcm-12.5m} 34.6u {vcm-12.5m} 34.605u {vcm+12.5m} 50.6u {vcm+12.5m}
+ 50.605u {vcm-1.25m} 66.6u {vcm-1.25m} 66.605u {vcm+1.25m})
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
save v(outp) v(outn) v(en) v(ready) v(xdut.chop) v(xdut.cal) v(srcp) v(srcn) i(vdd) v(xdut.xcore.o1p) v(xdut.xcore.o1n)
save @n.xdut.xcore.xota.xptail.nsg13_lv_pmos[ids]
tran 5n 82.6u 0 20n uic
write gain.raw
.endc
.end
