cupchop rewake bench: a full-scale wake, 5 us asleep, then a zero-input wake
* Whole IP as transistors, with the calibration logic co-simulated (d_cosim).
* The supply ramps from 0 V with no operating point. The second wake's offset and ripple are
* the figures, from benches/wake_post.py on rewake.raw.
.param vcm=0.6
.param vin1=25m
.include circuits/cupchop_logic.spice
.include circuits/core.spice
* no step over 4 ns while vdd_sw ramps (benches/gen_rail_steps.py)
.include benches/rail_steps_rewake.spice
.include circuits/cupchop.spice
.model cupchop_ctrl_cosim d_cosim simulation="$ROOT/build/rtl/cupchop_cosim.so" delay=0.3n

* supplies; the reference has its own bench supply so vdd carries the IP alone
vdd vdd 0 pwl(0 0 1u {vdd})
vrefsup refsup 0 pwl(0 0 1u {vdd})
iiref refsup iref dc 5u

* shunt through 50 ohm a side, 5 ns steps
vsrcp srcp 0 pwl(0 {vcm+vin1/2} 32.5u {vcm+vin1/2} 32.505u {vcm})
vsrcn srcn 0 pwl(0 {vcm-vin1/2} 32.5u {vcm-vin1/2} 32.505u {vcm})
rsrcp srcp inp 50
rsrcn srcn inn 50

* 8 MHz clock: a digital oscillator, a bridge with 1 ns edges, then 50 ohm
* The controller's adc_bridge reads its input only at accepted time points, so every clock edge
* must be one. The oscillator's transitions are event times that the simulator lands on. A sine
* left the chopper half periods 1000 ns -14.5 to +17.7 ns, and a pulse source took a third more
* time points and once lost an edge's end, which read that edge 1.3 ns late.
vclkf clkf 0 1
aclk clkf clkd clock_8m
.model clock_8m d_osc(cntl_array=[0 2] freq_array=[8e6 8e6] duty_cycle=0.5 init_phase=90
+ rise_delay=1p fall_delay=1p)
aclkout [clkd] [clksrc] clock_out
.model clock_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 2u 0 2.001u {vdd} 31u {vdd} 31.001u 0 36u 0 36.001u {vdd})
ren ensrc en 50

xdut vdd 0 inp inn outp outn iref clk en ready trim0 trim1 trim2 trim3 trim4 trim5 cupchop

* ADC sampling capacitors
cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(outn) v(en) v(ready) v(xdut.chop) v(xdut.cal) v(srcp) v(srcn) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 5n 78.5u 0 20n uic
write rewake.raw
.endc
.end
