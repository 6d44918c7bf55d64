* Stimulus of the power-up decks that raise en after the supply ramp: supplies, clock, en and
* force for benches/powerup_circuit.spice.
* no step over 4 ns while vdd_sw ramps (benches/gen_rail_steps.py)
.include benches/rail_steps_wake.spice

* supplies, ramped with en low
vdd vdd 0 pwl(0 0 1u {vdd})
vrefsup refsup 0 pwl(0 0 1u {vdd})

* 8 MHz clock as a sine through 50 ohm; the controller's own clock gate squares it
vclk clksrc 0 sin({vdd/2} {vdd/2} 8meg 0 0 -90)
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 2u 0 2.001u {vdd})
ren ensrc en 50

* forced states, let go at 2.065 us, about 24 ns before en_late rises at tt
vforce force 0 pwl(0 0 2u 0 2.001u 1 2.065u 1 2.066u 0)
