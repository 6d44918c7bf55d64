cupchop standby bench: supply current with en low, the reference off and the clock running
* The controller is its gate-level netlist on kit standard cells (scripts/synth_ctrl.sh) on the
* switched rail, so its leakage and any clock current count; the pin buffers are those of
* circuits/cupchop_logic.spice (benches/ctrl_gates.spice).
* Current is taken from a transient, after the logic has settled into reset.
.param vcm=0.6
.include circuits/core.spice
.include benches/ctrl_gates.spice

vdd vdd 0 {vdd}
* bench reference off
iiref 0 iref dc 0

vsrcp srcp 0 {vcm}
vsrcn srcn 0 {vcm}
rsrcp srcp inp 50
rsrcn srcn inn 50

* 8 MHz clock with 1 ns edges: the gate-level controller's clock gate sees it as it is
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk clksrc clk 50
ven ensrc 0 0
ren ensrc en 50

* power switch and isolation, as in circuits/cupchop.spice
xpsw vdd 0 en vdd_sw en_late en_lateb ready_sw t0 t1 t2 t3 t4 t5 ready trim0 trim1 trim2 trim3
+ trim4 trim5 power_switch

* controller and pin buffers on the switched rail, reset by en_late
xlogic vdd_sw vdd_sw 0 clk en_late cmp ready_sw t0 t1 t2 t3 t4 t5 chop blank cal vg_rst o1_rst out_rst
+ bias_en cmp_clk ctrl_gates

xcore vdd 0 vdd_sw en_late en_lateb inp inn outp outn iref chop blank cal vg_rst o1_rst out_rst
+ bias_en cmp_clk t0 t1 t2 t3 t4 t5 cmp core
cloadp outp 0 2p
cloadn outn 0 2p

.control
save i(vdd) v(ready) v(trim5) v(vdd_sw)
tran 2n 6u 0 20n
meas tran idd avg i(vdd) from=2u to=6u
let idd_off_ua = -1e6 * idd
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
