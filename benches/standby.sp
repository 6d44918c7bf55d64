cupchop standby bench: supply current with en low, the reference off and the clock running
* The controller is its gate-level netlist on kit standard cells (scripts/synth_ctrl.sh) on the
* switched rail, so its leakage and any clock current count; the pin buffers are those of
* circuits/cupchop_logic.spice.
* Current is taken from a transient, after the logic has settled into reset.
.param vcm=0.6
.include circuits/core.spice
.include build/rtl/cupchop_ctrl_gates.spice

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

* controller on the switched rail, reset by en_late
xctrl vdd_sw 0 clk en_late_b cmp bias_en_a cal_a vg_rst_a o1_rst_a out_rst_a cmp_clk_a chop_a blank_a
+ tr0_a tr1_a tr2_a tr3_a tr4_a tr5_a ready_a cupchop_ctrl

* pin and control buffers of circuits/cupchop_logic.spice
xien en_late_b en_late vdd_sw 0 sg13g2_buf_1
xoready ready_sw ready_a vdd_sw 0 sg13g2_buf_2
xot0 t0 tr0_a vdd_sw 0 sg13g2_buf_2
xot1 t1 tr1_a vdd_sw 0 sg13g2_buf_2
xot2 t2 tr2_a vdd_sw 0 sg13g2_buf_2
xot3 t3 tr3_a vdd_sw 0 sg13g2_buf_2
xot4 t4 tr4_a vdd_sw 0 sg13g2_buf_2
xot5 t5 tr5_a vdd_sw 0 sg13g2_buf_2
xochop chop chop_a vdd_sw 0 sg13g2_buf_2
xoblank blank blank_a vdd_sw 0 sg13g2_buf_2
xocal cal cal_a vdd_sw 0 sg13g2_buf_2
xovgr vg_rst vg_rst_a vdd_sw 0 sg13g2_buf_2
xoo1r o1_rst o1_rst_a vdd_sw 0 sg13g2_buf_2
xoout out_rst out_rst_a vdd_sw 0 sg13g2_buf_2
xoben bias_en bias_en_a vdd_sw 0 sg13g2_buf_2
xocclk cmp_clk cmp_clk_a vdd_sw 0 sg13g2_buf_2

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
