cupchop datasheet
=================

cupchop amplifies the drop across a package shunt by 20 V/V into the 2 pF sampling capacitor of
a telemetry ADC. It is a capacitively coupled chopper instrumentation amplifier on IHP SG13G2
sg13_lv devices, and runs from 1.08 to 1.32 V between -20 and 110 C.

Design
------

The input chopper drives two 10 pF cap_cmim input capacitors, whose other plates are the
virtual grounds ``vgp`` and ``vgn``. A pair of 0.5 pF feedback capacitors closes the loop from
the outputs through the feedback chopper, so the gain is the capacitor ratio, 20 by unit count.
The virtual grounds get their DC level from 1 Mohm rhigh resistors to ``vcmi`` (about 0.3 V).

G1 is a fully differential folded cascode with a PMOS input pair in weak inversion (24 uA tail,
about 290 uS at tt in the blk_g1 bench, schematic) and a continuous-time CMFB that holds its output common mode at
``vsg_ref``. The output chopper demodulates G1's current into G2, a PMOS common-source pair
with Miller capacitors of 8 pF and a resistive CMFB to ``vocm`` = vdd/2.

For 250 ns after every chopper edge the output chopper is open and G1's outputs are shorted
(``blank``). The switching transients of the input and feedback choppers settle inside that
window and never reach G2's integrator, so the gain does not depend on the switch resistances.

Calibration
-----------

Chopping turns G1's offset into a triangle at the output, so the offset is nulled at each wake.
With the inputs held, the virtual grounds reset and the output chopper open, G1 integrates its
own offset onto its small output capacitance, and a StrongARM comparator decides its sign. A
6-bit binary-weighted current DAC in G1's folding nodes is set by a SAR in the controller, one
bit every 1 us. In calibration both input capacitor plates are tied to ``inn`` through the input
chopper's inn-side switches, so no current flows in the shunt's source resistance.

The wake sequence, in 8 MHz clock cycles from the enable's synchronised release:

=============  ======  ==========================================================
Step           Cycles  State
=============  ======  ==========================================================
Start-up       32      bias on, resets held, trim at 32
Reset settle   8       virtual grounds, G1 outputs and outputs at their levels
SAR            48      six bits of 8 cycles: reset 2, integrate 4, compare 1, latch 1
Release        2       virtual-ground reset first, then calibration and output reset
Settle wait    144     choppers running
Ready          -       ``ready`` high, 29.5 us after ``en`` (gain bench, schematic)
=============  ======  ==========================================================

Characteristics
---------------

All figures are from the schematic, from the sign-off run described in the README's Results
section: four corners, 4 fixed-seed mismatch samples where the specification asks for them.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Status
   * - Full-scale error, tt
     - ≤ 2 %
     - 0.68 to 0.73 %
     - met
   * - Full-scale error, every corner
     - ≤ 2 %
     - worst 1.11 % (ss_hot); no value at ss_cold, vcm 0.3 and 0.6
     - pending
   * - Closed-loop gain
     - 19.6 to 20.4 V/V
     - 19.71 to 19.87 V/V; 20.96 V/V small-signal at ss_cold, vcm 0.9
     - pending
   * - Residual offset
     - ±20 µV
     - within ±1.4 µV in 29 of 32 runs; 3 ss_cold samples give no value
     - pending
   * - Ripple at the chopping frequency
     - ≤ 20 mV pp
     - 75.6 to 141 mV pp (spikes at the chopper edges)
     - pending
   * - Settling to 0.1 % with calibration
     - ≤ 40 µs
     - 16.4 µs (tt) to 20.4 µs (ss_hot)
     - pending (ss_cold)
   * - Input-referred noise, ss_hot
     - ≤ 40 nV/√Hz
     - 24.5 nV/√Hz (estimate from .noise)
     - met
   * - Power, tt
     - ≤ 200 µW
     - 119 µW
     - met
   * - Standby current, ff_hot
     - ≤ 1 µA
     - 5.39 µA
     - pending
   * - Ready after calibration
     - ≥ 0 µs
     - 18.1 µs
     - pending (ss_cold)
   * - Gain change over the trim codes
     - ≤ 0.1 %
     - 0.028 % (tt) to 0.142 % (ss_hot)
     - pending
   * - Phase margin, signal loop
     - ≥ 45°
     - 83° (ss_cold) to 96°
     - met
   * - Phase margin, common-mode loops
     - ≥ 45°
     - 90° (ff_hot, calibration state) to 164°
     - met
   * - Start-up
     - ≤ 10 µs
     - 3.1 to 9.3 µs
     - pending (ss_cold)
   * - Ready after settling (own row)
     - ≥ 0 µs
     - 9.1 µs (ss_hot) to 13.1 µs
     - pending (ss_cold)
   * - Closed-loop bandwidth (reported)
     -  
     - 204 to 354 kHz
     -  
   * - OTA offset at code 32 (reported, 8 samples)
     -  
     - −0.97 to 1.24 mV at tt
     -  
   * - OTA offset at the best code (reported)
     -  
     - −74 to 48 µV at tt
     -  
   * - Model, logic bench, reset test, flow
     -  
     - not built yet
     - pending

Plots
-----

.. image:: plots/wake.png

.. image:: plots/gain.png

The wake plot is the wake bench at tt, vcm 0.3 V, mismatch sample 1: a full-scale wake, 5 us
asleep, then a zero-input wake, with the SAR's trial codes and the final code 32. The spikes on
the output at every chopper edge are the open ripple item. The gain plot is the gain bench at
tt, vcm 0.6 V, without mismatch; the o1 common mode shows the comparator's kickback during
calibration. Both come from the sign-off run's raw files, drawn by ``scripts/plot_benches.py``.
