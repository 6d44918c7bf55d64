cupchop acquire bench: the ADC's sampling capacitors reset and reconnected at full scale
* The IP's blocks as in circuits/cupchop.spice, with a second core on the same controls and
* switched rail: xcore drives the ADC, whose 2 pF a side is reset to vdd/2 and reconnected
* through 200 ohm for 6 us every 6.75 us, and xcoreref keeps a static 2 pF a side. Without
* samples the two cores are the same circuit, so their difference is the load's alone. A second
* d_cosim of the controller stops ngspice, so the cores share one. Four acquisitions after
* ready start 0.04 to 0.79 us after a chopper edge.
* Figures come from benches/acquire_post.py.
.param vcm=0.6
.param vin1=25m
.include circuits/cupchop_logic.spice
.include circuits/core.spice
* no step over 4 ns while vdd_sw ramps (benches/gen_rail_steps.py)
.include benches/rail_steps_wake.spice
.model cupchop_ctrl_cosim d_cosim simulation="$ROOT/build/rtl/cupchop_cosim.so" delay=0.3n

* supplies; each copy has its own reference current
vdd vdd 0 pwl(0 0 1u {vdd})
vrefsup refsup 0 pwl(0 0 1u {vdd})
iiref refsup iref dc 5u
iirefr refsup irefr dc 5u

* full scale, each copy through its own 50 ohm
vsrcp srcp 0 {vcm+vin1/2}
vsrcn srcn 0 {vcm-vin1/2}
rsrcp srcp inp 50
rsrcn srcn inn 50
rsrcpr srcp inpr 50
rsrcnr srcn innr 50

* 8 MHz clock
.include benches/clock_8m.spice
ven ensrc 0 pwl(0 0 2u 0 2.001u {vdd})
ren ensrc en 50

xpsw vdd 0 en vdd_sw en_late en_lateb ready_sw t0 t1 t2 t3 t4 t5 ready trim0 trim1 trim2 trim3
+ trim4 trim5 power_switch
xlogic vdd_sw 0 clk en_late cmp ready_sw t0 t1 t2 t3 t4 t5 chop blank cal vg_rst o1_rst out_rst
+ bias_en cmp_clk cupchop_logic
xcore vdd 0 vdd_sw en_late en_lateb inp inn outp outn iref chop blank cal vg_rst o1_rst out_rst
+ bias_en cmp_clk t0 t1 t2 t3 t4 t5 cmp core
xcoreref vdd 0 vdd_sw en_late en_lateb inpr innr refp refn irefr chop blank cal vg_rst o1_rst
+ out_rst bias_en cmp_clk t0 t1 t2 t3 t4 t5 cmpref core

* ADC: sampling switches, capacitors and their reset to vdd/2
* The pins keep 0.1 pF of wiring to the ADC while the capacitors are away.
.model adc_switch sw vt=0.5 vh=0 ron=200 roff=1e12
vacq acq 0 pulse(0 1 26.2u 1n 1n 5.998u 6.75u)
vrst rst 0 pwl(0 1 26.15u 1 26.151u 0 32.25u 0 32.251u 1 32.9u 1 32.901u 0) r=26.151u
vmid mid 0 pwl(0 0 1u {vdd/2})
sacqp outp adcp acq 0 adc_switch
sacqn outn adcn acq 0 adc_switch
srstp adcp mid rst 0 adc_switch
srstn adcn mid rst 0 adc_switch
cadcp adcp 0 2p
cadcn adcn 0 2p
cwirep outp 0 0.1p
cwiren outn 0 0.1p

* static load of the reference core, with the same wiring
crefp refp 0 2p
crefn refn 0 2p
cwirerefp refp 0 0.1p
cwirerefn refn 0 0.1p

.control
save v(adcp) v(adcn) v(refp) v(refn) v(outp) v(outn) v(acq) v(en) v(ready) v(chop)
tran 5n 53.1u 0 20n uic
write acquire.raw
.endc
.end
