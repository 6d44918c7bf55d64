* Gate-level controller with the en and output buffers of circuits/cupchop_logic.spice
* vctrl feeds the controller and vpins the buffers, so a bench can read the logic's current alone.
.include build/rtl/cupchop_ctrl_gates.spice

.subckt ctrl_gates vctrl vpins vss clk en cmp ready t0 t1 t2 t3 t4 t5
+ chop blank cal vg_rst o1_rst out_rst bias_en cmp_clk
xien en_b en vpins vss sg13g2_buf_1

xctrl vctrl vss clk en_b cmp bias_en_a cal_a vg_rst_a o1_rst_a out_rst_a cmp_clk_a chop_a blank_a
+ tr0_a tr1_a tr2_a tr3_a tr4_a tr5_a ready_a cupchop_ctrl

xoready ready ready_a vpins vss sg13g2_buf_2
xot0 t0 tr0_a vpins vss sg13g2_buf_2
xot1 t1 tr1_a vpins vss sg13g2_buf_2
xot2 t2 tr2_a vpins vss sg13g2_buf_2
xot3 t3 tr3_a vpins vss sg13g2_buf_2
xot4 t4 tr4_a vpins vss sg13g2_buf_2
xot5 t5 tr5_a vpins vss sg13g2_buf_2
xochop chop chop_a vpins vss sg13g2_buf_2
xoblank blank blank_a vpins vss sg13g2_buf_2
xocal cal cal_a vpins vss sg13g2_buf_2
xovgr vg_rst vg_rst_a vpins vss sg13g2_buf_2
xoo1r o1_rst o1_rst_a vpins vss sg13g2_buf_2
xoout out_rst out_rst_a vpins vss sg13g2_buf_2
xoben bias_en bias_en_a vpins vss sg13g2_buf_2
xocclk cmp_clk cmp_clk_a vpins vss sg13g2_buf_2
.ends ctrl_gates
