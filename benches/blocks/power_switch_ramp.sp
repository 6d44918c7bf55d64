cupchop power_switch bench: en tied high while the supply ramps
.option reltol=1e-4

* vdd and the en driver's supply ramp together, and en comes from a kit buffer whose input is
* its own supply. Each row sets the ramp time (parameter ramp).
.csparam tstop={1.1*ramp}
* A 2 ns step limit: with 20 ns, ss_hot stopped on a too small timestep as en_late rose.
.csparam tmax=2n
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vtb tbsup 0 pwl(0 0 {ramp} {vdd})
xben en tbsup tbsup 0 sg13g2_buf_1

xps vdd 0 en vdd_sw en_late en_lateb ready_sw t0_sw t1_sw t2_sw t3_sw t4_sw t5_sw
+ ready trim0 trim1 trim2 trim3 trim4 trim5 power_switch

* enable loads: flip-flop resets, isolation and driver last stages
cel en_late 0 250f
celb en_lateb 0 300f

* switched-domain load: the controller's reset buffer and a flip-flop, and the rest of the
* logic and drivers as 20 kohm and 1 pF
xib en_b en_late vdd_sw 0 sg13g2_buf_1
xff q0 0 qb0 en_b vdd_sw 0 sg13g2_dfrbpq_1
cld vdd_sw 0 1p
rld vdd_sw 0 20k

.control
save v(vdd) v(vdd_sw) v(en_late)
tran 1n $&tstop 0 $&tmax uic

* vdd and vdd_sw as en_late reaches 80 % of vdd, once vdd is past 0.2 V
let late_x = v(en_late) - 0.8 * v(vdd)
meas tran t_vdd_low when v(vdd)=0.2 rise=1
meas tran t_late when late_x=0 rise=1 td=$&t_vdd_low
meas tran vdd_late find v(vdd) at=$&t_late
meas tran vsw_late find v(vdd_sw) at=$&t_late
let vdd_at_en_late = vdd_late
let vdd_sw_at_en_late = vsw_late / vdd_late

echo "vdd_at_en_late = $&vdd_at_en_late"
echo "vdd_sw_at_en_late = $&vdd_sw_at_en_late"
.endc
.end
