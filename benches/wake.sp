cupchop wake bench: one wake at full scale, then zero input for the offset
* Whole IP as transistors, with the calibration logic co-simulated (d_cosim). The supply ramps
* from 0 V with no operating point, as at power-up, and en rises once it is up.
* +25 mV holds 4 periods past ready, then 0 mV settles for 12 us before the 8 offset periods.
* The step decays with the loop's time constant, up to 1.2 us at ss_hot, to well under 0.1 uV.
* Figures come from benches/wake_post.py on wake.raw.
.param vcm=0.6
.param vin1=25m
.include circuits/cupchop_logic.spice
.include circuits/core.spice
* no step over 4 ns while vdd_sw ramps (benches/gen_rail_steps.py)
.include benches/rail_steps_wake.spice
.include circuits/cupchop.spice
.model cupchop_ctrl_cosim d_cosim simulation="$ROOT/build/rtl/cupchop_cosim.so" delay=0.3n

* supplies; the reference has its own bench supply so vdd carries the IP alone
vdd vdd 0 pwl(0 0 1u {vdd})
vrefsup refsup 0 pwl(0 0 1u {vdd})
iiref refsup iref dc 5u

* shunt through 50 ohm a side, 5 ns steps
vsrcp srcp 0 pwl(0 {vcm+vin1/2} 34u {vcm+vin1/2} 34.005u {vcm})
vsrcn srcn 0 pwl(0 {vcm-vin1/2} 34u {vcm-vin1/2} 34.005u {vcm})
rsrcp srcp inp 50
rsrcn srcn inn 50

* 8 MHz clock
.include benches/clock_8m.spice
ven ensrc 0 pwl(0 0 2u 0 2.001u {vdd})
ren ensrc en 50

xdut vdd 0 inp inn outp outn iref clk en ready trim0 trim1 trim2 trim3 trim4 trim5 cupchop

* ADC sampling capacitors
cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(outn) v(en) v(ready) v(xdut.chop) v(xdut.cal) v(srcp) v(srcn) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 5n 62.5u 0 20n uic
write wake.raw
.endc
.end
