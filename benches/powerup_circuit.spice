* Power-up bench circuit, shared by the power-up decks: gate-level controller
* (scripts/synth_ctrl.sh), power switch, pin buffers and core at the corner under test, with bench
* resistors that hold ten flip-flops in harmful states while node force is high. Each deck brings
* its supplies (vdd, and refsup for the reference), clk, en and force, and sets vcm, vin and half.
* The d_cosim benches get trtol 1 from ngspice's XSPICE rule; the power-up decks have no XSPICE
* device, so this circuit asks for the same time-step control (doc/failures.rst, 'Stops on NaN').
.option trtol=1
.include circuits/core.spice
.include build/rtl/cupchop_ctrl_gates.spice

* reference on its own bench supply
iiref refsup iref dc 5u

* +25 mV through 50 ohm a side
vsrcp srcp 0 {vcm+vin/2}
vsrcn srcn 0 {vcm-vin/2}
rsrcp srcp inp 50
rsrcn srcn inn 50

* power switch and isolation
xpsw vdd 0 en vdd_sw en_late en_lateb ready_sw t0 t1 t2 t3 t4 t5 ready trim0 trim1 trim2 trim3
+ trim4 trim5 power_switch

* controller on the switched rail, reset by en_late
xctrl vdd_sw 0 clk en_late_b cmp bias_en_a cal_a vg_rst_a o1_rst_a out_rst_a cmp_clk_a chop_a blank_a
+ tr0_a tr1_a tr2_a tr3_a tr4_a tr5_a ready_a cupchop_ctrl

* pin and control buffers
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

* harmful start states
* Each bench resistor ties a flop's slave storage node (net5 of sg13g2_dfrbpq_1, which Q follows)
* to vdd_sw or ground through 500 ohm times 1/force, so it lets go as smoothly as force falls.
* An ideal switch that opened at once stopped the en-high bench on a NaN at ss_cold.
* step[2:0] is bit_cycle[2:0] in the netlist, since SAR_START is a multiple of 8.
bstep0 xctrl.x103.net5 0 i=v(force)*v(xctrl.x103.net5)/500
bstep1 xctrl.x104.net5 vdd_sw i=v(force)*(v(xctrl.x104.net5)-v(vdd_sw))/500
bstep2 xctrl.x105.net5 0 i=v(force)*v(xctrl.x105.net5)/500
bstep3 xctrl.x106.net5 vdd_sw i=v(force)*(v(xctrl.x106.net5)-v(vdd_sw))/500
bstep4 xctrl.x107.net5 vdd_sw i=v(force)*(v(xctrl.x107.net5)-v(vdd_sw))/500
bstep5 xctrl.x108.net5 vdd_sw i=v(force)*(v(xctrl.x108.net5)-v(vdd_sw))/500
bstep6 xctrl.x109.net5 0 i=v(force)*v(xctrl.x109.net5)/500
bstep7 xctrl.x110.net5 vdd_sw i=v(force)*(v(xctrl.x110.net5)-v(vdd_sw))/500
bsync0 xctrl.x111.net5 vdd_sw i=v(force)*(v(xctrl.x111.net5)-v(vdd_sw))/500
bsync1 xctrl.x112.net5 vdd_sw i=v(force)*(v(xctrl.x112.net5)-v(vdd_sw))/500
