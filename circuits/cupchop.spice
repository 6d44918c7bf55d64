* cupchop top level: power switch, calibration logic and analog core
.subckt cupchop vdd vss inp inn outp outn iref clk en ready trim0 trim1 trim2 trim3 trim4 trim5
xpsw vdd vss en vdd_sw en_late en_lateb ready_sw t0 t1 t2 t3 t4 t5 ready trim0 trim1 trim2 trim3
+ trim4 trim5 power_switch
xlogic vdd_sw vss clk en_late cmp ready_sw t0 t1 t2 t3 t4 t5 chop blank cal vg_rst o1_rst out_rst
+ bias_en cmp_clk cupchop_logic
xcore vdd vss vdd_sw en_late en_lateb inp inn outp outn iref chop blank cal vg_rst o1_rst out_rst
+ bias_en cmp_clk t0 t1 t2 t3 t4 t5 cmp core
.ends cupchop
