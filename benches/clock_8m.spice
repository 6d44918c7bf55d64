* 8 MHz bench clock on node clk: a digital oscillator, a bridge with 1 ns edges, then 50 ohm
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
