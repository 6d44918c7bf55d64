cupchop datasheet
=================

cupchop amplifies the drop across a package shunt by 20 V/V into the 2 pF sampling capacitor of
a telemetry ADC. It is a capacitively coupled chopper instrumentation amplifier on IHP SG13G2
sg13_lv devices, and runs from 1.08 to 1.32 V between -20 and 110 C. Each time ``en`` rises it
calibrates its first-stage offset, and it raises ``ready`` once its output has settled.

Block diagram
-------------

::

   inp ─50Ω─┐                                    ┌────────── CH_FB ◄──────────────┐ o2p/o2n
   inn ─50Ω─┤ CH_IN ── Cin 10p ──┬─ vg ─┬─ Cfb 0.5p                               │
            │                    │      │                                         │
            │           rhigh 1M + vg_rst to vcmi                                 │
            │                    └─► G1 folded cascode ─► CH_OUT ─► G2 PMOS CS ───┴─► HOLD ─► outp/outn
            │                        ▲  ▲  │ o1p/o1n (o1_rst)  (blank)  ▲ Cc, CMFB2   (blank)
            │          trim DAC (6b) ┘  │  └─► StrongARM ─► cmp ─┐
            │                      CMFB1│                        │
   clk, en ─┴─► cupchop_ctrl ◄──────────────────────────────────┘
                chop, blank ─► clock_driver ─► CH_IN, CH_FB, CH_OUT, HOLD gates
   en ─► power_switch: header to vdd_sw, en_late, always-on last stages, isolated ready and trim
   iref 5 µA ─► bias ─► every block

Ports
-----

==============  =========  ====================================================================
Port            Direction  Description
==============  =========  ====================================================================
vdd, vss        supply     1.08 to 1.32 V
inp, inn        in         shunt voltage, ±25 mV differential at 0.3 to 0.9 V common mode
outp, outn      out        20 x (inp - inn) around vdd/2, into 2 pF a side, held for the blank
                           after each chopper edge
iref            in         5 uA sunk into the IP, off in standby
clk             in         8 MHz
en              in         asynchronous enable, which also switches the logic's supply
ready           out        high once calibrated and settled, 0 while ``en`` is low
trim0 to trim5  out        calibrated code, valid while ``ready`` is high, 0 while disabled
==============  =========  ====================================================================

Operating conditions
--------------------

=====================  ===============================  =========================================
Condition              Range                            Corner that covers its end
=====================  ===============================  =========================================
Supply                 1.08 to 1.32 V                   ss_hot and ss_cold at 1.08, ff_hot at 1.32
Temperature            -20 to 110 C                     ss_cold at -20, ss_hot and ff_hot at 110
Input, differential    ±25 mV through 50 ohm a side     every whole-IP bench
Input common mode      0.3 to 0.9 V                     gain at 0.3, 0.6 and 0.9, wake at 0.3 and 0.9
Load                   2 pF a side                      every whole-IP bench
Clock                  8 MHz                            every whole-IP bench
Reference current      5 uA                             every whole-IP bench
=====================  ===============================  =========================================

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 110 C), ss_cold (1.08 V, -20 C) and ff_hot
(1.32 V, 110 C), with the kit's worst-case (slow) or best-case (fast) resistor, capacitor and
bipolar corners.

Design
------

The input chopper drives two 10 pF cap_cmim input capacitors, whose other plates are the
virtual grounds ``vgp`` and ``vgn``. A pair of 0.5 pF feedback capacitors closes the loop from
G2's internal outputs ``o2p``/``o2n`` through the feedback chopper, so the gain is the capacitor
ratio, 20 by unit count. The virtual grounds get their DC level from 1 Mohm rhigh resistors to
``vcmi`` (about 0.3 V).

G1 is a fully differential folded cascode with a PMOS input pair in weak inversion (24 uA tail)
and a continuous-time CMFB that holds its output common mode at ``vsg_ref``. The output chopper
demodulates G1's current into G2, a PMOS common-source pair with Miller capacitors of 8 pF and
a resistive CMFB to ``vocm`` = vdd/2. Two 40 um transmission gates, the output hold, connect
``o2p``/``o2n`` to the pins.

Every chopper edge starts a 250 ns blank. The output chopper opens and G1's outputs are
shorted, so the switching transients of the input and feedback choppers settle before they can
reach G2's integrator and the gain does not depend on the switch resistances. The hold opens
at the start of the blank, about 4 ns before the feedback chopper lets go of ``o2``, and closes
again 7 to 11 ns after the output chopper has closed. Each feedback capacitor recharges from
``o2`` (0.25 pC at full scale) while the pins hold their value on the ADC's capacitors.

The controller, its buffers, the switch drivers and the comparator run from ``vdd_sw``, which a
PMOS header switches on with ``en``. ``en_late`` rises once ``vdd_sw`` is within about 5 % of
vdd and releases the controller's reset. Every switch gate that must sit high while disabled is
driven by an always-on NAND of ``en_late``, the G2 gates are pulled to vdd, and ``ready`` and
``trim[5:0]`` are held at 0.

Calibration
-----------

Chopping turns G1's offset into a triangle at the output, so the offset is nulled at each wake.
With the inputs held, the virtual grounds reset and the output chopper open, G1 integrates its
own offset onto its small output capacitance, and a StrongARM comparator decides its sign. A
6-bit binary-weighted current DAC in G1's folding nodes is set by a SAR in the controller, one
bit every 1 us. In calibration both input capacitor plates are tied to ``inn`` through the input
chopper's inn-side switches, so no current flows in the shunt's source resistance. The pins
follow ``o2``, which ``out_rst`` shorts at ``vocm``, through the whole calibration.

The wake sequence, in 8 MHz clock cycles from the release of the controller's reset:

=============  ======  ==========================================================
Step           Cycles  State
=============  ======  ==========================================================
Start-up       32      bias on, resets held, trim at 32
Reset settle   8       virtual grounds, G1 outputs and outputs at their levels
SAR            48      six bits of 8 cycles: reset 2, integrate 4, compare 1, latch 1
Release        2       virtual-ground reset first, then calibration and output reset
Settle wait    144     choppers running
Ready          -       ``ready`` high, 29.5 us after ``en``
=============  ======  ==========================================================

Sampling the output
-------------------

The pins carry 20 x (inp - inn) around vdd/2. They hold for the blank after every chopper edge
(every 1 us) and reconnect to ``o2`` about 8 ns after it ends, so the ADC should sample at least
10 ns after the end of a blank, or anywhere in the second half of a chopper half-period. The
ripple figures below include every glitch at the hold's edges, the largest of which last under
1 ns.

Characteristics
---------------

Figures are from one clean-clone CI run (``bash .ci/run``, commit 41b2ed2): the whole IP as
transistors, with all five drawn blocks extracted (``cap_array``, and ``chopper_in``,
``chopper_fb``, ``ota`` and ``cmfb`` with their fingers merged) and the other blocks as
schematics, at four corners, with 4 fixed-seed mismatch samples where the specification asks
for them.

==========================================  =================  ==================================  ===========
Row                                         Limit              Result                              Status
==========================================  =================  ==================================  ===========
Closed-loop gain, ±25 and ±2.5 mV           19.6 to 20.4 V/V   19.945 to 20.017 V/V                met
Full-scale error                            ≤ 2 %              0.032 to 0.163 %                    met
Residual offset after calibration           ±20 uV             -3.8 to 2.9 uV                      met
Ripple, differential pp                     ≤ 20 mV            5.0 to 13.7 mV                      met
Settling to 0.1 % from en                   ≤ 40 us            16.4 to 20.6 us                     met
Ready after the end of calibration          ≥ 0 us             18.11 to 18.14 us                   met
Ready after settling                        ≥ 0 us             9.1 to 13.1 us                      met
Start-up (bias and common modes)            ≤ 10 us            1.09 to 2.36 us                     met
Noise 1 to 10 kHz, ss_hot                   ≤ 40 nV/rtHz       23.7 nV/rtHz (.noise estimate)      met
Power, tt                                   ≤ 200 uW           120.1 uW                            met
Standby current, ff_hot, reference off      ≤ 1 uA             0.54 uA                             met
Gain change over trim codes 0 to 63         ≤ 0.1 %            0.002 to 0.010 %                    met
Phase margin, signal loop                   ≥ 45 deg           93.3 to 96.4 deg                    met
Phase margin, common-mode and local loops   ≥ 45 deg           90.0 to 135.4 deg                   met
Closed-loop bandwidth, choppers held        reported           197 to 282 kHz
OTA offset at code 32, 8 samples, tt        reported           -0.68 to 0.37 mV
OTA offset at the best code, 8 samples, tt  reported           -58 to 62 uV
==========================================  =================  ==================================  ===========

The largest offset, -3.8 uV, is at ff_hot, vcm 0.3 V, sample 1, and is within the row but
above the hand estimate below.

Residual offset against a hand estimate
---------------------------------------

Calibration leaves G1 with up to half a trim step of offset, but the choppers turn that into
ripple, not offset. What reaches the output as a DC error is any charge that arrives outside
the blank with the same sign at every edge. We estimate each term for a 3-sigma sample at tt:

* G2's own offset, through the switched capacitance on o1. CH_OUT swaps about 100 fF on o1 at
  every edge, so G1 must deliver 2 x fchop x C_o1 x Vos2 on average. With Vos2 = 2 mV and gm1
  of about 290 uS this is 2 x 500 kHz x 100 fF x 2 mV / 290 uS = 0.7 uV at G1's input, or about
  0.8 uV at the shunt once the capacitive attenuation (Ctot/Cin = 1.1) is counted. At ss_hot,
  with gm1 near 220 uS, it is about 1 uV.
* Charge injection of the input chopper. A 20 um transmission gate carries about 16 fC of
  channel charge a device. Take a fifth of it left after the NMOS and PMOS cancel each other,
  and 10 % mismatch between the two plates, so 0.3 fC. That step settles with
  (Ron + 50 ohm) x Cin of at most 35 ns, inside the 250 ns blank, and what is left at its end
  (e^-7) is far below 0.01 uV.
* The feedback chopper's and the hold's injection lands on ``o2`` inside the blank and never
  reaches G1.
* CH_OUT's own injection into G2's gates: about 0.8 fC a 1 um gate, with a fifth left after
  cancellation and 10 % mismatch gives 16 aC an edge, or 16 pA at 1 MHz, which G1 cancels with
  16 pA / 290 uS = 0.06 uV.

The sum is about 1 uV at 3 sigma. The nominal runs read within ±0.7 uV (``signoff sim`` runs
of the wake bench without mismatch at tt, ss_cold, ss_hot and ff_hot, on the previous
revision with ``ota`` and ``cmfb`` as schematics), and the mismatch runs of the offset row -3.8
to 2.9 uV (8.1 uV on that previous revision). The nominal runs agree with the estimate; the
worst mismatch samples, at ff_hot, read up to four times more, and that term has not been
found yet. At this level the transient tolerance matters as well: with reltol 1e-3 the offset moved
by 0.03 to 0.49 uV against reltol 1e-4 at tt and ss_cold.

Model
-----

``model/cupchop_model.py`` is a behavioural model of the IP, written as its equations. Its
parameters come from block simulations that the model bench (``model/model_bench.py``) runs at
each corner on the same netlists as the whole-IP benches, the drawn blocks extracted. The
figures below are from ``signoff sim`` of the model bench at each corner on this revision.

================  ========================================  ============  ============  ============  ============
Figure            Source                                    tt            ss_hot        ss_cold       ff_hot
================  ========================================  ============  ============  ============  ============
Cu                drawn array, Cin couplings over 20 units  501.4 fF      551.2 fF      551.0 fF      451.8 fF
C_vg, parasitic   drawn array to ground, and G1's input     1.91 pF       1.73 pF       2.07 pF       1.41 pF
gm1               G1 deck, o1 shorted, 1 kHz                288 uS        225 uS        335 uS        220 uS
G1 gain           G1 deck, 1 Hz                             64.3 dB       58.2 dB       64.4 dB       60.2 dB
C_o1              G1 deck, test current at 1 MHz            43.0 fF       47.7 fF       43.4 fF       44.0 fF
trim step         G1 deck, codes 32 and 33                  132.1 uV      174.6 uV      104.7 uV      204.8 uV
G1 noise          G1 deck, .noise, 490 to 510 kHz           15.4 nV/rtHz  19.7 nV/rtHz  13.1 nV/rtHz  19.9 nV/rtHz
gm2               G2 deck, outputs shorted, 1 kHz           192 uS        157 uS        207 uS        168 uS
G2 gain           G2 deck, DC slope into 2.5 pF             32.6 dB       31.9 dB       32.4 dB       32.6 dB
G2 gain at 0.5 V  G2 deck, share of the peak slope          91.0 %        84.8 %        87.9 %        92.7 %
C_g2              G2 deck, gate capacitance less Cc         609 fF        574 fF        606 fF        603 fF
Cc                cap deck, stage2's Miller size            8.01 pF       8.81 pF       8.80 pF       7.21 pF
loop gain T       model, full scale                         2068          960           2019          1389
bandwidth         model                                     230 kHz       168 kHz       244 kHz       201 kHz
settling          model, from en                            16.1 us       17.9 us       15.9 us       16.8 us
noise             model, at the shunt                       19.2 nV/rtHz  23.8 nV/rtHz  16.3 nV/rtHz  24.1 nV/rtHz
gain              model, +25 mV                             19.988 V/V    19.977 V/V    19.988 V/V    19.983 V/V
gain              transistors, +25 mV                       19.992 V/V    19.990 V/V    20.019 V/V    19.971 V/V
gain error        model against transistors                 0.016 %       0.063 %       0.151 %       0.061 %
================  ========================================  ============  ============  ============  ============

The cross couplings of the drawn array are 7.9 fF (the other side's input plate) and 0.35 fF
(the other side's feedback plate) onto each virtual ground, at every corner.

The gain is the ratio of the unit counts, less the cross couplings, through the finite loop
gain of the chopped loop:

* G = (Cin/Cfb) / (1 + 1/T) x (1 - e_chop), with Cin = 20 Cu - C_x,in and Cfb = Cu - C_x,fb.
* T = beta x A1 x A2, with beta = Cfb/C_vg,total.
* A1 = gm1 / (g_o1 + 2 fchop C_o1), since the o1 reset after each chopper edge discharges C_o1
  twice a period and acts as a resistor of 1/(2 fchop C_o1).
* A2 is G2's gain, reduced with the output as a parabola through its value at 0.5 V.
* e_chop is what is left of the o2 dip when the hold closes, (2 Cfb/C_o2) x
  exp(-250 ns/tau_o2), averaged over the half period with the closed-loop time constant. With the
  output chopper open, G2's gate follows o2 through Cc, so o2 carries only Cfb and Cc in series
  with C_g2, and tau_o2 is about 6 ns. The term is below 1e-14 at every corner.

Because Cin and Cfb come from the unit counts of ``circuits/gen_cap_array.py`` and the unit
read off the drawn input plates, a unit count that differs between the schematic and the drawn
array moves the model's gain and not the transistors'. The planted fault ``cfb_unit_count``
(two feedback units a side in the generator) reads a model gain of 9.99 V/V against 19.99 V/V
(``signoff sim`` of the model bench at tt on a patched copy).

The other figures follow the same parameters:

* Offset. G2's offset Vos2 on the switched o1 capacitance asks G1 for 2 fchop C_o1 Vos2, which is
  2 fchop C_o1 Vos2/gm1 x C_vg,total/Cin at the shunt. The input chopper's charge mismatch left
  after the blank adds dQ/Cin x exp(-250 ns/tau_in) x tau_in/(T/2).
* Ripple. The residual G1 offset Vres after the SAR, chopped by CH_OUT, ramps the Miller
  integrator by gm1 x Vres x (T/2 - 250 ns)/Cc in each half period, flat through the blank.
* Noise. G1's input-referred density times C_vg,total/Cin, with the two 50 ohm source resistors.
* Settling. Release of the resets 91 clock cycles after ``en``, then ln(1000) closed-loop time
  constants of the bandwidth beta x gm1/(2 pi Cc).

The model bench then runs the whole IP as transistors at +25 mV, exactly as the gain bench does
up to 29.6 us, and takes the gain from the mean output over the last two whole chopper periods.
Note that a single level does not separate offset from gain: the offset row's 20 uV would be
0.08 % of full scale.

Calibration logic
-----------------

``rtl/cupchop_ctrl.sv`` is the wake sequencer, the SAR, the chopper divider and the blank
generator, all clocked by ``clk`` gated with ``en``. ``en`` low resets every flip-flop at once,
and a two-flop synchroniser times the release of that reset to ``clk``. The whole-IP benches
co-simulate it in ngspice through d_cosim and Verilator, and the standby and power-up benches
use its gate-level netlist on the kit's standard cells (``scripts/synth_ctrl.sh``).

``rtl/tb/cupchop_ctrl_tb.sv`` is a self-checking Verilator testbench around a behavioural G1 and
comparator: the comparator, clocked by ``cmp_clk``, reads the sign of the offset less (trim -
32) trim steps. A reference model counts gated clock edges from ``en`` and gives every output at
every edge, so the testbench compares all ten outputs at every falling clock edge. It covers:

* every trim code from 0 to 63, and offsets beyond each end of the range, which must give 0 and
  63;
* ``ready`` at exactly 237 clock edges after ``en``, never before the SAR ends, and a trim that
  does not change after the SAR;
* the blank, reset and comparator-clock windows of the sequence, six comparator clocks a wake;
* ``en`` dropped after every number of edges from 0 to 245, with ``clk`` low and with ``clk``
  high, each followed by a check that every output is at its reset value at once and a full wake;
* 300 toggles of ``en`` with high and low times of 1 to 100 cycles off the clock edges, during
  which ``ready`` must stay low, and a full wake after them.

``rtl/tb/cupchop_ctrl_reset_tb.sv`` runs in Icarus Verilog, where every register starts
unknown, and counts unknown output bits one nanosecond after every clock edge, from ``en``
low through a wake and back. ``sh rtl/tb/run_logic.sh`` builds and runs both.

``flow/run_flow.sh`` takes the controller through the kit's stock OpenROAD flow (platform
ihp-sg13g2) with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, a 125 ns
clock and a 5 % derate, and times the routed layout with its extracted parasitics at each corner
on its own. ``en`` is a false path, because it is asynchronous and only reaches the clock gate and
the synchroniser. ``cmp`` is timed as a two-cycle path, since the SAR reads it two edges after
the edge that clocks the comparator.

Drawn blocks
------------

``chopper_in``, ``chopper_fb``, ``cap_array``, ``ota`` and ``cmfb`` are drawn by
``layout/draw_core.py`` with IHP's PCells. Each passes the kit's KLayout DRC (zero errors) and
LVS, and the project's own check of the LU.b and wide-line spacing rules
(``layout/check_rules.py``). Each has its own sign-off configuration with one row on the block
alone, simulated from its extraction (capacitance only). The whole-IP benches simulate the
extractions of all five. Magic writes every finger as a device, which made the ota's 29
devices 160 and a wake three times slower, so ``make extracted`` merges the fingers of
``chopper_in``, ``chopper_fb``, ``ota`` and ``cmfb`` with the same nets and length into one
device with the summed width and junction areas, keeping every wiring capacitor
(``layout/merge_fingers.py``). The trim
DAC, G2, the comparator, the bias, the virtual-ground bias, the hold, the switch drivers and the
power switch are not drawn; the power switch's 75 pF of cap_cmim decoupling is meant to sit over
the logic.

============  ===================  ===========  ============================================
Block         Size (um)            Area (um2)   Own row, extracted (worst over corners)
============  ===================  ===========  ============================================
cap_array     189.6 x 193.0        36 593       Cin/Cfb within 1 % of 20: 0.036 %
ota           100.0 x 76.3         7 628        capacitance on o1 at most 60 fF: 28.0 fF
cmfb          24.8 x 23.4          579          common-mode gm 8.7 to 14.5 uS: 10.2 to 12.6 uS
chopper_in    17.6 x 19.8          348          (Ron + 50 ohm) x 10 pF at most 40 ns: 35.5 ns
chopper_fb    13.5 x 13.8          187          Ron x 0.5 pF at most 25 ns: 11.9 ns
============  ===================  ===========  ============================================

.. image:: plots/core_layout.png

The picture shows the five blocks side by side (cap_array and ota at scale, the choppers at 3x
and cmfb at 2x); it is drawn by ``make doc/plots/core_layout.png``.

Plots
-----

.. image:: plots/edge.png

The output hold around the first chopper edge after ``ready`` at +25 mV, vcm 0.9 V, at tt and
ss_cold. ``o2`` dips by up to 0.55 V while the feedback capacitors recharge and recovers within
40 to 60 ns, while the pins hold. The records are the wake bench with ``o2`` saved and cut at
34 us, from ``signoff sim`` runs of commit e7c0553 with all five drawn blocks extracted, drawn by
``scripts/plot_benches.py --edge``.

.. image:: plots/wake.png

.. image:: plots/gain.png

The wake plot is the wake bench at tt, vcm 0.3 V, mismatch sample 1, and the gain plot the gain
bench at tt, vcm 0.6 V, both from the CI run above (extracted core), drawn by
``scripts/plot_benches.py``.
