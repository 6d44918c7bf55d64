* Calibration logic: cupchop_ctrl in d_cosim between kit buffers, on the switched rail
* The deck that uses this cell defines the d_cosim model, since only the deck knows $ROOT:
*   .model cupchop_ctrl_cosim d_cosim simulation="$ROOT/build/rtl/cupchop_cosim.so" delay=0.3n
* en is en_late, which releases the controller's reset only once its rail is up.
.subckt cupchop_logic vdd vss clk en cmp ready t0 t1 t2 t3 t4 t5
+ chop blank cal vg_rst o1_rst out_rst bias_en cmp_clk

* input pins
* clk goes straight into its bridge: a buffer there switching at 8 MHz tripled the run time,
* and the bridge stands for the controller's own clock gate.
xien en_b en vdd vss sg13g2_buf_1
xicmp cmp_b cmp vdd vss sg13g2_buf_1
ain [clk en_b cmp_b] [dclk den dcmp] cupchop_logic_in

* controller, vector order as in rtl/cupchop_cosim.sv
actrl [dclk den dcmp] [dready dtr0 dtr1 dtr2 dtr3 dtr4 dtr5 dchop dblank dcal dvgr do1r doutr dben dcclk]
+ cupchop_ctrl_cosim
aout [dready dtr0 dtr1 dtr2 dtr3 dtr4 dtr5 dchop dblank dcal dvgr do1r doutr dben dcclk]
+ [ready_a tr0_a tr1_a tr2_a tr3_a tr4_a tr5_a chop_a blank_a cal_a vgr_a o1r_a outr_a ben_a cclk_a]
+ cupchop_logic_out

* output buffers; the trim lines feed both the DAC drivers and the isolated pins
xoready ready ready_a vdd vss sg13g2_buf_2
xot0 t0 tr0_a vdd vss sg13g2_buf_2
xot1 t1 tr1_a vdd vss sg13g2_buf_2
xot2 t2 tr2_a vdd vss sg13g2_buf_2
xot3 t3 tr3_a vdd vss sg13g2_buf_2
xot4 t4 tr4_a vdd vss sg13g2_buf_2
xot5 t5 tr5_a vdd vss sg13g2_buf_2
xochop chop chop_a vdd vss sg13g2_buf_2
xoblank blank blank_a vdd vss sg13g2_buf_2
xocal cal cal_a vdd vss sg13g2_buf_2
xovgr vg_rst vgr_a vdd vss sg13g2_buf_2
xoo1r o1_rst o1r_a vdd vss sg13g2_buf_2
xoout out_rst outr_a vdd vss sg13g2_buf_2
xoben bias_en ben_a vdd vss sg13g2_buf_2
xocclk cmp_clk cclk_a vdd vss sg13g2_buf_2

* Bridge thresholds sit at mid-supply after the input buffers, and every delay is set here
* because the XSPICE defaults are 1 ns.
.model cupchop_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model cupchop_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=1n t_fall=1n
.ends cupchop_logic
