* cupchop top level: analog core and the calibration logic
.subckt cupchop vdd vss inp inn outp outn iref clk en ready trim0 trim1 trim2 trim3 trim4 trim5
xlogic vdd vss clk en cmp ready trim0 trim1 trim2 trim3 trim4 trim5 chop blank cal vg_rst o1_rst out_rst
+ bias_en cmp_clk t0 t1 t2 t3 t4 t5 cupchop_logic
xcore vdd vss inp inn outp outn iref chop blank cal vg_rst o1_rst out_rst bias_en cmp_clk
+ t0 t1 t2 t3 t4 t5 cmp core
.ends cupchop
