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
en              in         asynchronous enable, which also switches the logic's supply; may be
                           high while the supply ramps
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
and a continuous-time CMFB that holds its output common mode at ``vsg_ref``, a replica of G2's
input device, so o1 sits one G2 Vsg below vdd (0.49 to 0.86 V over the corners and samples).
Every device of G1's output stacks keeps at least 50 mV above its Vdsat there, at every corner
and sample (``g1_headroom`` row), which keeps G1 at 60 dB or more. The output chopper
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
PMOS header switches on with ``en``. ``en_late`` rises once vdd has passed a supply level of
about 0.8 V (0.57 to 0.95 V over the corners, a DC sweep of the level's branch alone,
schematic) and ``vdd_sw`` is within about 10 % of vdd, and releases the controller's reset.
Below that level the reset is held whatever ``en`` does, so ``en`` may be tied high or be high
while the supply comes up. With ``en`` tied high, ``en_late`` rises at vdd = 0.73 to 1.06 V on a
1 us ramp and 0.62 to 0.97 V on a 20 us ramp (rows ``powerup_en_high_vdd`` and
``powerup_slow_ramp_vdd``, every corner, in the clean-clone CI run of commit 4c70bd5: the whole
IP with the drawn blocks extracted, and the power switch's schematic alone). The level's branch
draws about 2.6 uA while enabled. Every switch gate that must sit high while disabled is driven
by an always-on NAND of ``en_late``, the G2 gates are pulled to vdd, and ``ready`` and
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
Settle wait    96      choppers running
Ready          -       ``ready`` high, 23.5 to 23.7 us after ``en``
=============  ======  ==========================================================

Sampling the output
-------------------

The pins carry 20 x (inp - inn) around vdd/2. They hold for the 250 ns blank after every
chopper edge (every 1 us) and reconnect to ``o2`` about 8 ns after it ends, so the ADC should
sample at least 10 ns after the end of a blank, or anywhere in the second half of a chopper
half-period. The ripple figures below include every glitch at the hold's edges, the largest of
which last under 1 ns.

The output carries a triangle at 500 kHz from the G1 offset that calibration leaves, 7.5 to
14.2 mV pp over the corners and samples (``ripple`` row), or 0.38 to 0.71 mV at the input.
A reading that must hold the offset row's 20 uV should be the mean of samples spread evenly
over whole chopper periods (2 us), or of two samples 1 us apart: the triangle changes sign
every half period and has no mean. The model's records below put a single sample at a random
phase up to 119 uV off at the input, and a reading averaged over one period 45.0 uV off at
worst, mostly from noise.

The 2 pF a side of the row benches is a static load. A sampling ADC resets its capacitor and
reconnects it for each acquisition, and the output then takes time to recover. The ``acquire``
bench measures it at full scale (+25 mV, vcm 0.6 V): the IP's controller and power switch with
two cores on the same controls, one driving the ADC (2 pF a side reset to vdd/2 and reconnected
through 200 ohm, four acquisitions of 6 us that start 0.04 to 0.79 us after a chopper edge,
0.1 pF of wiring on each pin) and one with the static 2 pF. At connection the sampled output
drops by the charge it shares, overshoots the static one by 7 to 11 mV 0.3 us later, and is
within 0.7 to 1.7 mV of it 2 us after connection, decaying with the closed loop's time constant
(0.74 us at tt, 1.09 us at ss_hot). Below that a small term that changes sign at each chopper
edge decays more slowly.

============================================  =========  =========  =========  =========
Acquisition (``acquisition`` row, reported)   tt         ss_hot     ss_cold    ff_hot
============================================  =========  =========  =========  =========
to 0.1 % of full scale, worst of four phases  5.39 us    3.76 us    3.42 us    5.39 us
============================================  =========  =========  =========  =========

The acquisition time is taken from connection until the sampled less the static output stays
within 0.5 mV, at every instant except from 5 ns before a chopper edge to 300 ns after it, where
the hold is open or its pins settle after reconnecting with the ADC on them. So the ADC's rule
at full scale is: keep the capacitor connected for at least 5.4 us before it samples, and
sample more than 50 ns after the end of a blank. A shorter acquisition is off by 3.9 to 5.0 mV
after 1 us (``error_1us_mv`` of the bench) and by up to 1.7 mV after 2 us. The figures are from
the CI run of the Characteristics table, with the drawn blocks extracted. The recovery is the
closed loop's
response to the charge the ADC takes, and a faster one needs more G1 transconductance at the
same phase margin; a 4 times faster virtual-ground bias was tried and did not shorten it
(``doc/failures.rst``, 'Recovery from the ADC's acquisitions').

.. image:: plots/acquire.png

Characteristics
---------------

Every figure in this table is from one clean-clone CI run (``bash .ci/run``, commit 4c70bd5):
the IP's sign-off, ``signoff run signoff/cupchop.toml``, with the five drawn blocks simulated
from their extraction (``cap_array``, and ``chopper_in``, ``chopper_fb``, ``ota`` and ``cmfb``
with their fingers merged) and the other blocks as schematics. Rows with mismatch use 4
fixed-seed samples (the OTA offset rows 8), and the whole-IP rows span vcm 0.3 and 0.9 V (wake)
or 0.3, 0.6 and 0.9 V (gain). "From" says what the bench simulates: "extracted + schematic" is a
SPICE circuit that holds at least one drawn block, taken from its extraction, with every other
block as its schematic and, in the whole-IP benches, the controller co-simulated from its RTL;
"gates" is the controller as its synthesised netlist on the kit's cells; "model vs" the model's
gain against a whole-IP run at the same corner; "RTL" the controller's own testbenches; "routed
layout" the controller through the stock flow, timed at its own slow and fast Liberty corners. A
row's limit is the specification's; rows with no limit are reported. ``offset_stretch`` and
``noise_stretch`` are the specification's stretch goals, and ``noise_stretch`` is missed (24.7
against 20 nV/rtHz). The rows from ``ready_settled`` down are the project's own.

.. include:: characteristics.rst

Every part of the specification is built. The transistor-level power-up wake
(``benches/powerup.sp``) stops on 'timestep too small' at the first clock edge after
``en_late`` rises, so its forced start is read twice in other ways: as transistors until
``en_late`` has risen (``powerup_forced`` and ``powerup_reset``), and through a whole wake at gate
level in Icarus (``powerup_gates`` and ``powerup_ready_order``, under Calibration logic). With
``en`` tied high while the supply ramps over 1 us, the same ten flip-flops are held until
``vdd_sw`` passes 0.5 V and let go before ``en_late`` rises. At every corner they read 0 as
``en_late`` rises, ``ready`` stays low and calibration is running 0.6 us after the ramp, where
that record ends (rows from ``powerup_en_high_forced`` to ``powerup_en_high_cal``). The
IP's sign-off in that run ended SIGNOFF PASS; ``signoff/pending`` lists only the missed
stretch goal ``noise_stretch``.

Power and standby
-----------------

The IP draws 133.6 uW at tt: 125.1 uW in the analog part and 8.5 uW in the controller (both
rows from the CI run of the Characteristics table, commit 4c70bd5).

* The ``power`` row, 125.1 uW (gain bench, vcm 0.3, 0.6 and 0.9 V), is the mean current from
  ``vdd`` times vdd over the whole chopper periods after ``ready``, with the bench's reference
  current on its own supply. It counts the analog blocks, the switch drivers, the comparator,
  the power switch and the controller's pin buffers as transistors, but not the controller,
  which runs in d_cosim and draws nothing there. The power switch's supply-level branch draws
  about 2.6 uA of it; in the clean-clone CI run of commit 8d524b5, before that branch, the row
  read 121.9 uW.
* The ``logic_power`` row, 8.5 uW, is the controller's own supply current at tt: its gate-level
  netlist on the kit's cells, clocked at 8 MHz and averaged over two chopper periods after
  ``ready``. The bench starts it from the register state that the wake reaches ten cycles
  before ``ready``, which it loads and reads back, so it does not read the wake itself (9.2 uW
  in an earlier whole-wake run of the same netlist). The netlist has no clock tree and no
  wiring, which the routed block adds.

With ``en`` low the IP draws 0.695 uA from ``vdd`` at ff_hot (``standby`` row, 1.32 V, 110 C),
with the reference off, the clock running, and the controller as its gate-level netlist on the
kit's cells behind the power switch.

OTA offset before and after calibration
---------------------------------------

The ``ota_offset`` bench holds G1 (the drawn ``ota`` and ``cmfb``, extracted) with its trim DAC
in DC feedback, with its bias and ``vsg_ref`` from the bias block, and sweeps the trim code. It
then runs the SAR as the controller does, with the comparator and the open output chopper on
o1, on the same mismatch samples. The figures are from its runs in the CI run of the
Characteristics table (commit 4c70bd5), and read as in that of commit 8d524b5.

==========================================  ======================  =========================
Figure (G1 input offset)                    tt, 8 samples           four corners, 32 samples
==========================================  ======================  =========================
at the reset code 32                        -0.56 to 1.02 mV        -0.58 to 1.10 mV
at the best of the 64 codes                 -61 to 20 uV            -88 to 96 uV
at the code the SAR finds                   20 to 139 uV            5 to 209 uV
SAR code less the best code                 -2 to 0                 -2 to 0
==========================================  ======================  =========================

The SAR keeps the highest code that leaves a positive residual, so it ends on the best code
or one below it, and the comparator's offset and the integration move it by one more code in
some samples. What it leaves is G1's residual, which the choppers turn into the output's
triangle (``ripple`` row) rather than offset.

Residual offset against a hand estimate
---------------------------------------

Calibration leaves G1 with up to about a trim step of offset (209 uV at worst, at ff_hot), but
the choppers turn that into ripple, not offset. What reaches the output as a DC error is any
charge that arrives outside the blank with the same sign at every edge. Each term is estimated
for a 3-sigma sample at tt:

* G2's own offset, through the switched capacitance on o1. CH_OUT swaps about 100 fF on o1 at
  every edge, so G1 must deliver 2 x fchop x C_o1 x Vos2 on average. With Vos2 = 2 mV and gm1
  of about 320 uS this is 2 x 500 kHz x 100 fF x 2 mV / 320 uS = 0.6 uV at G1's input, or about
  0.7 uV at the shunt once the capacitive attenuation (Ctot/Cin = 1.1) is counted. At ss_hot,
  with gm1 near 240 uS, it is about 0.9 uV.
* Charge injection of the input chopper. A 20 um transmission gate carries about 16 fC of
  channel charge a device. Take a fifth of it left after the NMOS and PMOS cancel each other,
  and 10 % mismatch between the two plates, so 0.3 fC. That step settles with
  (Ron + 50 ohm) x Cin of at most 35 ns, inside the 250 ns blank, and what is left at its end
  (e^-7) is far below 0.01 uV.
* The feedback chopper's and the hold's injection lands on ``o2`` inside the blank and never
  reaches G1.
* CH_OUT's own injection into G2's gates: about 0.8 fC a 1 um gate, with a fifth left after
  cancellation and 10 % mismatch gives 16 aC an edge, or 16 pA at 1 MHz, which G1 cancels with
  16 pA / 320 uS = 0.05 uV.

The sum is about 1 uV at 3 sigma. The mismatch runs of the offset row read -2.82 to 5.72 uV in
the CI run of the Characteristics table, and each sample reads the same at vcm 0.3 and 0.9 V
within 0.15 uV. The worst samples, at ff_hot, read up to 2.8 times the estimate, and one of them
(sample 2) 5.7 uV, so a term of that size is missing from the estimate. In that sample the SAR's
last decision is taken near zero comparator input and lands on code 32, where the same deck at
vcm 0.3 V with the earlier power switch lands on 34 and reads 2.76 uV (a manual ngspice run of
the deck that CI wrote; -2.48 to 2.83 uV over all samples in the clean-clone CI run of commit
8d524b5), so the residual offset there depends on the code by about 3 uV. The
model's hand terms give at most 0.49 uV over its 1000 wakes (G2 term and injection,
``make model-records``). Before the benches had exact clock edges (R4-1 of the fourth design
review), the controller's bridge read a sine clock only at accepted time points, the chopper
half periods varied by -14.5 to +17.7 ns, and the offsets held 1 to 4 uV of that artefact
(-3.8 to 2.9 uV in the clean-clone CI run of 314ad9d, up to 0.78 uV apart for one sample at the
two common modes). With reltol 1e-3 the offset also moved by 0.03 to 0.49 uV against reltol
1e-4 at tt and ss_cold on an earlier revision.

Model
-----

``model/cupchop_model.py`` is a behavioural model of the IP, written as its equations. Its
parameters come from block simulations that the model bench (``model/model_bench.py``) runs at
each corner on the same netlists as the whole-IP benches, the drawn blocks extracted. The
figures below are from the model bench in the clean-clone CI run of commit 8d524b5.

================  ========================================  ============  ============  ============  ============
Figure            Source                                    tt            ss_hot        ss_cold       ff_hot
================  ========================================  ============  ============  ============  ============
Cu                drawn array, Cin couplings over 20 units  501.4 fF      551.3 fF      551.0 fF      451.9 fF
C_vg, parasitic   drawn array to ground, and G1's input     1.65 pF       1.52 pF       1.70 pF       1.29 pF
gm1               G1 deck, o1 shorted, 1 kHz                319 uS        244 uS        353 uS        256 uS
G1 gain           G1 deck, 1 Hz                             64.8 dB       60.6 dB       64.9 dB       61.2 dB
C_o1              G1 deck, test current at 1 MHz            62.5 fF       68.7 fF       63.4 fF       63.1 fF
trim step         G1 deck, codes 32 and 33                  130.5 uV      169.9 uV      102.8 uV      199.3 uV
G1 noise          G1 deck, .noise, 490 to 510 kHz           15.5 nV/rtHz  20.1 nV/rtHz  13.4 nV/rtHz  19.9 nV/rtHz
gm2               G2 deck, outputs shorted, 1 kHz           143 uS        118 uS        154 uS        127 uS
G2 gain           G2 deck, DC slope into 2.5 pF             30.2 dB       29.5 dB       30.0 dB       30.2 dB
G2 gain at 0.5 V  G2 deck, share of the peak slope          90.1 %        78.4 %        85.9 %        91.9 %
C_g2              G2 deck, gate capacitance less Cc         331 fF        315 fF        328 fF        332 fF
Cc                cap deck, stage2's Miller size            8.01 pF       8.81 pF       8.80 pF       7.21 pF
loop gain T       model, full scale                         1563          813           1498          1114
bandwidth         model                                     261 kHz       185 kHz       264 kHz       237 kHz
settling          model, from en                            15.6 us       17.3 us       15.5 us       16.0 us
noise             model, at the shunt                       18.9 nV/rtHz  24.0 nV/rtHz  16.3 nV/rtHz  23.8 nV/rtHz
gain              model, +25 mV                             19.998 V/V    19.985 V/V    19.996 V/V    19.994 V/V
gain              transistors, +25 mV                       19.990 V/V    19.984 V/V    20.016 V/V    19.979 V/V
gain error        model against transistors                 0.041 %       0.005 %       0.098 %       0.074 %
================  ========================================  ============  ============  ============  ============

The cross couplings of the drawn array are 4.2 fF (the other side's input plate) and 0.47 fF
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

Long records of the model
-------------------------

``make model-records`` runs the model bench at tt and then ``model/records.py`` on its
parameters: records far longer than the transistor benches can run, all of them from the model
and none from transistors. Its figures below are from that target on commit a01917d (seed
20261225, 2 min 10 s on one core, the model bench included).

* 1000 duty-cycled wakes (wake, calibrate, one reading, sleep), each with its own draw of the
  input (uniform over ±25 mV), of G1's offset (sigma 0.54 mV, read off ``ota_offset_before``), of
  G2's offset (sigma 0.67 mV) and of the input chopper's charge mismatch (sigma 0.1 fC). The
  SAR runs bit by bit with G1's noise on every decision. The ADC samples once, at a random
  phase outside the blank and the 10 ns after it.
* The static transfer over ±25 mV in 101 points, against its end-point line.
* A 4 ms awake record at 10 mV, with the chopper ripple of a quarter-step residual and the
  loop-filtered noise, and its spectrum.

===========================================================  =================
Figure (input-referred)                                      tt, 1000 wakes
===========================================================  =================
reading error, one sample: mean, sigma                       0.4 uV, 35.2 uV
reading error, one sample: worst, 99th percentile            119 uV, 93 uV
of which gain (model gain 19.985 V/V): sigma, worst          10.2 uV, 18.5 uV
of which offset (G2 term and injection): sigma, worst        0.15 uV, 0.49 uV
of which ripple at the sampling instant: sigma, worst        31.9 uV, 99.3 uV
of which noise: sigma, worst                                 12.1 uV, 39.6 uV
reading averaged over one chopper period: sigma, worst       13.7 uV, 45.0 uV
G1 offset left after the SAR, worst                          157 uV
wakes whose code ended at 0 or 63                            0
one-sample readings off by more than 20 uV besides gain      490 of 1000
averaged readings off by more than 20 uV besides gain        38 of 1000
integral nonlinearity over ±25 mV, worst                     0.00128 % of full scale
noise density 1 to 10 kHz, from the spectrum                 19.0 nV/rtHz
chopper tone at 500 kHz at the output                        0.31 mV rms
===========================================================  =================

.. image:: plots/model_records.png

The reading-error histogram of the 1000 wakes, the deviation from the end-point line, and the
output spectrum of the awake record (``make model-records``, model only).

What the records show, failures too: a single sample at a random phase carries the chopper
ripple of the residual G1 offset, and 490 of 1000 such readings are more than 20 uV off
besides the gain error, up to 119 uV. The ripple is a triangle with no mean, so a reading
averaged over whole chopper periods loses it: averaged over one period, 38 of 1000 are still
more than 20 uV off, now from noise in the 250 kHz band of a 2 us average. The G1 residual
reaches 157 uV, more than a trim step, where G1's noise turns an early SAR decision; with no
redundancy the SAR cannot undo it, and the ripple grows with it. The records leave out what
the model does not hold: the ADC's reset and reconnection of its sampling capacitor (R4-12 of
the fourth design review), 1/f noise, and any mismatch of the gain.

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
* ``ready`` at exactly 189 clock edges after ``en``, never before the SAR ends, and a trim that
  does not change after the SAR;
* the blank, reset and comparator-clock windows of the sequence, six comparator clocks a wake;
* ``en`` dropped after every number of edges from 0 to 197, with ``clk`` low and with ``clk``
  high, each followed by a check that every output is at its reset value at once and a full wake;
* 300 toggles of ``en`` with high and low times of 1 to 100 cycles off the clock edges, during
  which ``ready`` must stay low, and a full wake after them.

``rtl/tb/cupchop_ctrl_reset_tb.sv`` runs in Icarus Verilog, where every register starts
unknown, and counts unknown output bits one nanosecond after every clock edge, from ``en``
low through a wake and back. ``sh rtl/tb/run_logic.sh`` builds and runs both.

``rtl/tb/cupchop_ctrl_powerup_tb.sv`` runs the synthesised netlist (``scripts/synth_ctrl.sh``)
on the kit cells' Verilog models in Icarus, beside the RTL with the same inputs. Icarus stops on
the models' timing blocks, so ``rtl/tb/run_powerup_gates.sh`` compiles a functional copy of them
(``rtl/tb/functional_cells.py``: no delays, each timing check's delayed net driven from its pin).
Before each of 8 wakes the testbench holds the ten flip-flops that ``benches/powerup.sp`` forces
(the step counter at its ready count 186, the synchroniser at 11) while ``en_late`` is low and
lets go 24 ns before it rises, after a rising or a falling clock edge. It fails the wake if the
ten do not read 0 as ``en_late`` rises, if any output differs from the RTL's at a falling clock
edge, if ``ready`` rises before calibration ends or away from its edge, or if the trim code is
not the SAR's for the offset (offsets across the trim range, beyond both ends and on both sides
of the middle).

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
the logic. The sizes are of the GDS that ``make layout`` draws, and the rows are from the blocks'
own sign-offs in the CI run of commit 8d524b5.

============  ===================  ===========  ============================================
Block         Size (um)            Area (um2)   Own row, extracted (worst over corners)
============  ===================  ===========  ============================================
cap_array     169.2 x 214.0        36 209       Cin/Cfb within 1 % of 20: 0.038 %
ota           104.0 x 81.8         8 506        capacitance on o1 at most 60 fF: 53.9 fF
cmfb          24.8 x 23.4          579          common-mode gm 8.7 to 14.5 uS: 10.2 to 12.6 uS
chopper_in    17.6 x 19.8          348          (Ron + 50 ohm) x 10 pF at most 40 ns: 35.5 ns
chopper_fb    13.5 x 13.8          187          Ron x 0.5 pF at most 25 ns: 11.9 ns
============  ===================  ===========  ============================================

In the ota every matched pair (input pair, sinks, fixed and CMFB-set sources) is interleaved
with dummies at both ends, and paired nets run on mirrored tracks from a table in
``layout/draw_ota.py``. Its extraction puts -0.068 to -0.039 fF between c_o1p and c_o1n over the
corners (a reported row of the ``ota`` configuration).

The five drawn blocks add up to 45 829 um2. The blocks that are not drawn are not counted, and
the core's assembly is not drawn. The array's differential ports all leave its bottom edge,
mirrored about its axis, so that the OTA can sit under it with its virtual-ground pins on that
axis. The wires between the drawn blocks are estimates: ``circuits/gen_core_wires.py`` states
that floorplan (the CMFB and the two choppers under the OTA) and types out one RC section a net
into ``circuits/core_wires.spice``, which the whole-IP benches simulate with the extractions
(vg 12 um and 0.9 fF a side, the input plates 267 um and 22.7 fF, the feedback plates 244 um and
20.9 fF, o1 71 um and 4.4 fF).

The controller alone, through the stock flow (``flow/run_flow.sh``, ``flow`` bench of the CI
run): 158 cells, 34 of them flip-flops, 2 918 um2 of cells in an 8 578 um2 core (34 %
utilisation) on a die of 16 857 um2, about 130 um square, routed with no violation.

.. image:: plots/core_layout.png

The picture shows the five blocks side by side (cap_array and ota at scale, the choppers at 3x
and cmfb at 2x); it is drawn by ``make doc/plots/core_layout.png``.

Plots
-----

Unless a caption says otherwise, each plot is drawn from the records and ``spec/values.csv`` of
the clean-clone CI run of commit 8d524b5 (extracted core), by
``scripts/plot_benches.py`` (wake and gain) or ``scripts/plot_results.py`` (the others).

.. image:: plots/wake.png

The wake transient: the wake bench at tt, vcm 0.3 V, mismatch sample 1, from the supply ramp
through calibration, ``ready``, the full-scale periods and the step to 0 mV.

.. image:: plots/gain.png

The gain bench at tt, vcm 0.6 V: +25, -25, +2.5 and -2.5 mV after the wake.

.. image:: plots/gain_corners.png

Gain error against 20 V/V (worst of full scale and 2.5 mV) and full-scale error after the wake,
at each corner and input common mode (``gain`` and ``function`` rows).

.. image:: plots/ripple.png

The differential output over the last whole chopper period at +25 mV before the step to 0 mV,
less its mean: the wake bench at tt, vcm 0.3 V, sample 1. The flat parts are the hold through
each blank. The spikes, under 1 ns wide, come as the blank begins and the hold opens and as
the hold closes again, and set most of the peak-to-peak of this run (10.8 mV in its worst
period); the step of about 1.3 mV that follows holds through the blank, and the ramp between
the blanks is about 2 mV.

.. image:: plots/noise.png

The input-referred density of the noise bench (``.noise`` with the choppers held, ss_hot)
beside the model's white density at ss_hot.

.. image:: plots/offset.png

The residual offset of every wake run of the ``offset`` row: 4 corners, vcm 0.3 and 0.9 V, 4
mismatch samples, with the row's ±20 uV.

.. image:: plots/model.png

The model's gain against the transistors' at +25 mV at each corner (model bench).

.. image:: plots/edge.png

The output hold around the first chopper edge after ``ready`` at +25 mV, vcm 0.9 V, at tt and
ss_cold. ``o2`` dips by up to 0.56 V while the feedback capacitors recharge and recovers within
40 to 60 ns, while the pins hold. The records are the wake decks of mismatch sample 1 from the
CI run of the Characteristics table, rerun by hand with ``o2`` saved and cut at 34 us, and
drawn by ``scripts/plot_benches.py --edge``.