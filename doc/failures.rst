Design failures
===============

Each entry is a failure met while building cupchop, with its cause and its fix. Figures are
from schematic simulations at the named corner.

Output spikes at every chopper edge
-----------------------------------

The first whole-IP wake at tt showed about 125 mV of differential spike for about 50 ns after
each chopper edge at full scale, against a residual ripple of about 2.5 mV between edges. The
cause is the feedback chopper itself. At each edge every 0.5 pF Cfb moves from one output to the
other, so each output must deliver 0.5 pF times the output difference while the output chopper
is open and G2 holds its gate on Cc. The outputs dip until G2 has supplied that charge.

Fixed by the output hold. G2's internal outputs o2p/o2n now carry the feedback chopper and
CMFB2, and two 40 um transmission gates (``out_hold``) connect them to the pins except during
the blank after each chopper edge. Cfb recharges from o2 while the pins hold on the ADC's 2 pF.
The first whole-IP wake with the hold read 9.7 mV pp at tt, vcm 0.6 V (``signoff sim``,
schematic), against 126 mV pp before.

Standby current at ff_hot
-------------------------

The standby bench reads 5.4 uA at ff, 1.32 V and 110 C against 1 uA. Splitting the supply by
block showed 2.75 uA in the controller's gate-level netlist and its pin buffers, 1.5 uA in the
switch drivers, 0.85 uA in G2 and the rest under 0.15 uA a block. Gating the clock and holding
the logic in reset removes the dynamic current but not the leakage of about 200 standard
cells at that corner.

Fixed by ``power_switch``: a PMOS header feeds ``vdd_sw`` to the controller, its buffers, the
switch drivers and the comparator, and every gate line that must sit high while disabled ends
in an always-on NAND of ``en_late``. Clamps on nodes that a ``vdd_sw`` cell drives were
rejected, because the cell's PMOS would carry the clamp's current back into the rail. The
standby bench then read 0.60 uA at ff_hot (``signoff sim``, schematic).

Comparator hysteresis
---------------------

A NAND latch hung directly on the StrongARM's outputs loaded them by the stored state, which
gave more than 1 mV of hysteresis, and 1 mV decisions went the wrong way. Inverters now buffer
the StrongARM's outputs into a NOR latch.

Clock-driver operating point
----------------------------

A cross-coupled NOR pair for the non-overlapping phases is a latch, and ngspice's operating
point missed it at ss_cold. The phases now come from open-loop NOR gates fed by the chopper
clock and its delayed copy. The kit cells also needed ``rshunt=1e12`` for the operating point
to converge at all corners.

Controller state before enable
------------------------------

Verilated without ``--x-initial-edge``, the controller started in two-state zeros with no reset
edge, so the trim pins read 0 instead of 32 before the first enable. The build now passes the
flag.

First-stage DC gain at ss_hot
-----------------------------

G1's DC gain is 58.3 dB at ss_hot against 60 dB in the budget. The lv NMOS has an Early
voltage of about 1 to 2 V in weak inversion, even at 4 um, so the NMOS cascode side sets the
gain. Fixed with the headroom repair (see 'Headroom of G1's output stacks'), which gives the
NMOS cascodes 3 um and 50 mV or more above Vdsat: ``blk_g1`` reads 60.6 to 64.9 dB over the four
corners on the schematic (``signoff sim``), 60.6 dB at ss_hot. The ``g1_gain`` row holds it.

Bench run time
--------------

The first whole-IP wake ran at about 19 s of CPU a simulated microsecond. A buffer switching at
8 MHz on the clock pin and the corners of a pulse clock made ngspice restart its time step four
times a clock period. The clock pin now feeds the controller's bridge directly, and the benches
drive it with an 8 MHz sine that the bridge squares at vdd/2, which cut the start-up phase to a
third of its time. The sine has since been replaced by an XSPICE oscillator, since its edges
reached the controller late (see 'Chopper edges from a sine clock').

With any XSPICE device in the deck ngspice lowers trtol from 7 to 1, which tightens its time-step
control seven times. ``set xtrtol`` restores it. In ``signoff sim`` runs with the drawn blocks
extracted and the 2 pF capacitor of 'Switched-rail ramp' in place, a wake at tt, vcm 0.3 V took 255 s
with 7 and 310 s with 3, against 360 s, but 7 moved the offset by 1.26 uV, and with 3 one of
four ss_cold wake runs stopped on the NaN described under 'Stops on NaN', at 3.31 us with 20 ns
steps while the first stage's bias came up.

The looser settings were tried again on the circuit without that capacitor (manual ngspice runs
of the decks that ``signoff sim`` wrote, same seeds, drawn blocks extracted):

- xtrtol 7: a tt wake took 293 s against 390 s with half the time points, and moved the offset
  by 0.42 uV and the ripple by 0.5 mV, but both ss_cold wakes at vcm 0.9 V (samples 1 and 2)
  stopped on NaN, at 9.16 and 12.16 us, during the successive approximation.
- xtrtol 2: 20 % fewer time points, and both of those ss_cold wakes ran (offset moved by up to
  0.5 uV), but the probe of 'Stops on NaN' counted three Newton iterates with nodes beyond 20 V
  in a tt wake (the comparator at 11.0 and 13.0 us, the ``ready`` isolation at 31.5 us), each of
  which could have ended the run, against none at trtol 1.
- chgtol 1e-13 in place of 1e-14: an ss_cold wake ran with half the time points, but the tt wake
  stopped on NaN at 18.42 us.
- itl4 of 20 or 40: the same iterations as 10, since no time point needs more; the rejected
  time points (a quarter) are all rejected on the truncation error.
- KLU in place of Sparse: factor and solve took 17 s in place of 26 s of a 390 s tt wake, and the
  offset moved by 0.16 to 0.22 uV.
- A maximum step of 40 ns in place of 20 ns: 12 % fewer time points with xtrtol 7, but the
  controller's bridge sees each clock crossing only at the next time point, so the blank's
  length would vary by up to 40 ns in place of 20 ns.

- KLU again, on the revision with the model (manual ngspice run of the tt, vcm 0.3 V, sample 1
  wake deck that ``signoff sim`` wrote, ``.option klu`` added): 339 s of CPU against about 350 s
  for each of the four Sparse runs of ``signoff sim ... wake --corner tt --samples 2`` beside
  it, with the same figures to 0.0001 uV. The device models' evaluation, not the matrix, holds
  the time, and KLU breaks ``.noise`` in this ngspice, so the benches keep Sparse.
- The full-scale ripple periods taken in the four periods before ``ready``, a lever of the
  fourth design review: in the same tt runs (sample 1 at vcm 0.3 V, sample 2 at 0.9 V) the
  period peak-to-peak still falls after the release, from 15.1 and 16.7 mV at 20.4 us, and the
  four periods before ``ready`` read 11.1 and 12.5 mV at worst against 8.0 and 7.7 mV for the
  four after it, while the period means stay within 0.03 mV. The ripple row would read the
  tail of the release, 38 and 62 % more than the settled ripple, so the wake keeps its
  full-scale periods after ``ready``.

- Shorter records (``signoff sim``, nominal sample, drawn blocks extracted): the wake with two
  full-scale periods after ``ready``, the step to 0 mV at 30.7 us and four offset periods
  (50.7 us in place of 62.5 us), and the gain bench with 12 us levels read over their last two
  periods (66.7 us in place of 82.6 us). A tt wake took 231 s of CPU against 277 s and a tt gain
  run 315 s against about 414 s. But the earlier step leaves a slow tail in the output, about
  1.6 uV input-referred 8 us after it and decaying with a time constant near 10 us, where the
  step at 34 us leaves 0.13 uV. The offsets read -0.99 (tt), -1.10 (ss_hot), -0.91 (ss_cold)
  and -1.02 uV (ff_hot) against -0.06 uV at tt before, so the offset was no longer read once
  the output had settled to 1 uV. The ±2.5 mV levels, read 7.7 to 11.7 us after their steps,
  read a small-signal gain of 19.928 V/V at ss_hot, vcm 0.3 V, against 19.942 to 19.953 V/V
  at ss_hot in the CI run of c658fea. A wake
  at zero input before the step (a probe of the same deck) settled to 0.02 uV by ``ready``, so
  the tail comes with the step after a full-scale calibration. The benches keep their
  lengths.

- Time points at the chopper edges (copies of the tt wake deck run to 22 us, counted over the
  chopping): the whole IP takes about 167 points in the 15 ns around each chopper edge and 131
  in the 40 ns at the end of each blank. The core alone with ideal 1 ns controls (the trim
  bench's deck, which has no XSPICE device and so runs at trtol 7) takes 68 and 53. The
  controller's output bridges at 0.3 ns in place of 1 ns, the clock's at 3 ns, or ideal
  capacitors in place of the cap_cmim decoupling each changed the counts by under 1 %, and
  the bridges driving the pins without the kit buffers by 4 % (15 % less CPU, from fewer
  devices). The largest difference left is the trtol of 1 that XSPICE imposes, which was not
  tried apart (see the xtrtol runs above).
- Where the time goes: ``perf`` on the first 100 s of the KLU trial's tt wake deck, with Sparse, put 64 % of the CPU in
  psp103.osdi and 16 % in the maths library, against 17 % in ngspice itself. The time goes with
  the MOSFET count times the Newton iterations, and 386 of the 552 MOSFETs of a whole-IP bench
  are the switch drivers, the power switch with its isolation and the controller's pin buffers.

The benches keep ngspice's trtol of 1 and its default chgtol.

Operating point at ss_cold
--------------------------

In the first sign-off run the whole-IP operating point failed at ss_cold (gain bench at vcm 0.3
and 0.6 V, wake bench in three of eight mismatch samples): gmin and source stepping both
failed, and the run stopped with 'timestep too small' at its first point. The other corners
converge. The whole-IP benches now ramp the supply from 0 V over 1 us and start the transient
with ``uic``, as at power-up, so no operating point is computed.

Small-signal gain at ss_cold
----------------------------

At ss_cold and vcm 0.9 V the ±2.5 mV gain reads 20.96 V/V while the ±25 mV gain reads
19.84 V/V. Near mid-rail both devices of the 0.5 um feedback-chopper gates are weakly on at
1.08 V and -20 C, so the feedback chopper's time constant approaches the 250 ns blank. With
small outputs the switches sit at mid-rail for the whole period. The devices are now 4 um in
two fingers. The block bench reads Ron x Cfb of 11.9 ns at ss_cold against 25 ns, and the
injection lands on o2 inside the blank, where the hold keeps it off the pins.

Tail-current probe name
-----------------------

The first sign-off run gave no figure from the gain bench, because ngspice names a saved
device current ``i(@n...[ids])`` in the raw file and the post script looked up ``@n...[ids]``.
The post script now uses the raw file's name; the tests build their records with it.

Gain against the trim code at the slow corners
----------------------------------------------

The trim bench reads a gain change of 0.142 % (ss_hot) and 0.128 % (ss_cold) between codes 0 and
63, against 0.1 %; tt reads 0.028 % and ff_hot 0.094 %. The cause was the bench, not the
design. A forced code leaves up to 8 mV of G1 offset uncorrected, and its transient at release
decays through rhigh with R x Ctot of about 11 us, so the first level, read 4 to 12 us after
release, had not settled. The lower level, read 16 us later, agreed within 0.01 % between
codes. With each level held 24 us, ss_hot reads 0.004 % at full scale and 0.046 % at
±2.5 mV (scratch runs of the trim bench, schematic, with the output hold in place). The trim
bench now holds each level 24 us.

Input chopper time constant at ss_cold
--------------------------------------

The drawn input chopper's own bench read (Ron + 50 ohm) x 10 pF of 70.4 ns at ss_cold against
40 ns, with Ron peaking at 7.0 kohm near 0.57 V, from the extraction and the schematic alike.
The devices are now 20 um in four fingers, which read 35.5 ns. The blank absorbs the larger
charge injection.

Dead time of the sized-inverter drivers
---------------------------------------

The first sized-inverter delay, two inverters with 1.5 um channels, gave 0.38 ns of dead time
between the feedback phases at tt against 2 to 5 ns. Gate capacitors on the first stage's
output and 2 um channels gave 2.8 ns (tt) to 4.7 ns (ss_hot) in the clock-driver bench.

``make crossings`` then read 1.92 ns at ff, 1.32 V, -20 C and 5.10 ns at ss, 1.08 V, 110 C,
a spread wider than the budget. Most of it was the difference between the two edges: the delay's
first stage pulled down through its 0.3 um NMOS faster than it pulled up through its 1.2 um
PMOS, so the dead time after a falling chop edge was 12 to 33 % longer than after a rising one.
With 0.28 um and 1.45 um the two edges agree within 0.4 ns, and the crossings read 2.10 to
4.92 ns.

Output hold injection against driver skew
-----------------------------------------

The hold's 40 um gates cancel their charge injection with half-size dummies only while the
NMOS and PMOS gates switch together. Built as the other switch pairs, with the PMOS line one
NAND after the NMOS line, hdb lagged hd by 150 ps, which reads 0.5 to 3.3 mV on the pins in the
hold's bench. hd and hdb now come from a NOR and a NAND of equal depth, and the skew is 17 to
27 ps over the corners in the clock-driver bench.

Switched-rail decoupling
------------------------

Holding the ``vdd_sw`` drop under 30 mV at the logic's clock edges takes 75 pF, which as
cap_cmim covers about 50 000 um2, more than the capacitor array. Thin-oxide NMOS capacitors in
inversion would need about 5 000 um2 and draw nothing in standby, and they read 28.5 mV at
ff_hot in the power-switch bench. With reltol 1e-3, though, that bench stopped with 'timestep too
small' at 1.32 V and -20 C (the ss and ff crossings of ``make crossings``) while the rail came up
into the MOS capacitors, and passed with cap_cmim or with reltol 1e-4. The decoupling is cap_cmim
again. It lies above Metal5, so the drawn block can place it over the logic.

Gain-bench levels cut short
---------------------------

With the hold in place, ss_hot at vcm 0.3 V read a small-signal gain of 19.28 V/V. The levels
changed 40 ns before a rising chopper edge, so each level lost its last period, and the four
periods that were read started only 4 us after the step, while the loop settles with a time
constant of about 1.2 us at ss_hot. The levels now change just after a chopper edge and last
18 us, so the four periods start 10 us after the step. For run time the levels now last
16 us (the first 9 us past ready), so the four periods start 8 us after the step. Read on the
existing gain records with each window 2 us earlier, that moved the gain by +0.001 V/V at tt,
+0.002 V/V at ss_cold and -0.016 V/V at ss_hot (vcm 0.6, 0.3 and 0.3 V), where the loop's slow
tail is still 0.08 % of a step; 14 us levels would have moved ss_hot by -0.12 V/V.

Offset reading at reltol 1e-3
-----------------------------

The wake bench reads the offset once the output has settled. A check that the two halves of
the eight offset periods agree within 1 uV failed at ff_hot, vcm 0.3 V, first with 8 us of
settling (1.6 uV) and again with 16 us (1.09 uV). The period means there step by about 2 uV
between two consecutive periods, long after the exponential part has gone, which is the
resolution of the transient at reltol 1e-3 on nodes near 0.6 V, not a settling tail. The
wake now settles for 16 us, and the check uses 2 uV, a tenth of the offset row.

For run time the settling was cut to 10 us (a record of 66.5 us) after the existing wake records
of tt, vcm 0.3 V and ss_cold, vcm 0.9 V (one sample each) and ff_hot, vcm 0.3 V (two samples),
read as if they ended 6 us earlier, gave offsets within 0.16 uV of the full records. ss_hot was
not among them. In the clean-clone CI run of commit 1b13d22, 7 of the 8 ss_hot wakes then failed
that check (halves 2.2 to 3.5 uV apart): there the period means fall from about 240 uV 5 us
after the step to about 1 uV 11 us after it (a time constant near 1.1 us) and then wander by
about 2 uV, so the halves differed by the last of the decay and by that wander. The wake settles
for 16 us again (a record of 72.5 us), as in the CI runs of e7c0553 and 4c6daa0, where all 32
wakes passed the check.

Power-up bench with the gate-level controller
---------------------------------------------

The power-up bench (gate-level controller, flip-flops forced into harmful states while
``vdd_sw`` comes up) stops on 'timestep too small' 28 to 37 ns after ``en`` rises, while
``vdd_sw`` crosses about 0.5 V, or at the first gated clock edges. Gear and trap, reltol 1e-3
and 1e-4, KLU, vntol, itl4, rshunt, pad capacitance and a sharper clock did not help.

With ``set ngdebug`` ngspice prints 'non-convergence, node iref is nan', and every time step
down to 2.5e-20 s then fails. The cause is given under 'Stops on NaN'. The bench has no XSPICE
device, so ngspice keeps trtol at 7 there. A manual run with trtol 1, the value the whole-IP
benches get, forced the ten flip-flops as intended and saw ``en_late`` clear all of them, then
stopped at 2.22 us, at the first falling clock edge: the probe shows the master latches of
three kit flip-flops at 50 to 100 V in the first Newton iterate of that step. With steps of at
most 1 ns as well it stopped at 2.16 us the same way. A kit flip-flop regenerates within tens of
ps, so a step of 1 ns across that edge already sends the unlimited model's iterate far off.
The bench is kept, with no row on it. The same forced start now runs through whole wakes at
gate level in Icarus (``rtl/tb/cupchop_ctrl_powerup_tb.sv``, rows ``powerup_gates`` and
``powerup_ready_order``), so it is no longer pending; the transistor-level wake through
``ready`` stays unrun.

Switched-rail ramp
------------------

Two of the 32 wake runs of the first clean CI run (ss_cold, sample 3, vcm 0.3 and 0.9 V)
stopped on 'timestep too small' 45 ns after ``en`` rose, while ``vdd_sw`` came up from 0 to
1 V in about 60 ns (2.2 mA peak at ss_cold). ngspice crossed the kit cells' switching region
in steps of 7 to 20 ns, and the same NaN as in the power-up bench appeared (cause under
'Stops on NaN'). The whole-IP
benches now include an idle PWL source whose breakpoints keep every step under 4 ns for 0.8 us
after each ``en`` rise (``benches/gen_rail_steps.py``), and in the clean-clone CI run of
e7c0553 (extracted core) every one of the 32 wake runs gives a value.

A 2 pF capacitor from the header's gate to ``vdd_sw`` was tried as well (``signoff sim`` runs,
drawn blocks extracted), so that the soft
pull-down's current would set a slope of about 2 V/us and an inrush peak of 0.8 mA. With it the
eight ss_cold wake runs passed, but the power-switch bench then stopped on the NaN at ss_cold
as ``en_late`` rose and its eight flip-flops left reset, and a wake with ngspice's trtol at 3
stopped on it at 3.31 us. The capacitor was taken out again, so the rail still comes up in
about 60 ns.

Stops on NaN
------------

The stops on 'timestep too small' of the power-up bench, of the two ss_cold wakes in
'Switched-rail ramp' and of the looser time-step settings in 'Bench run time' share one cause.
It was found with a probe that wraps the evaluation function of every OSDI device and prints the
node voltages that an evaluation reads whenever one lies beyond 20 V or a result is not finite
(a preloaded library in a scratch folder, not part of the project).

The kit's PSP103 and r3_cmc models have no voltage limiting (no ``$limit`` in their Verilog-A),
so a Newton step taken across a regenerating latch or a chain of gates can send nodes to tens
or hundreds of volts. In the tt wake with chgtol 1e-13 the iterates of one step at 18.42 us,
6.8 ns after a chopper edge, put driver gates at -205 V and then ``vdd_sw`` at 44 V, and a
later one held NaN. ngspice
45 then retries the step from that solution: an OSDI device reads its voltages from the last
iterate (``CKTrhsOld``, passed as ``prev_solve``), where the built-in models predict from the
accepted states, and nothing restores that vector after a rejected step (as read in ngspice's
published ``src/osdi/osdiload.c`` and ``src/spicelib/analysis/dctran.c``; the installed
ngspice 45 behaves the same way). So every smaller step evaluates NaN again. Wild iterates that
stay finite recover: the same run had eleven before, in the comparator during the successive
approximation and in the drivers after it.

Small steps across every fast edge keep the iterates near the rails: the probe counted none in
a whole tt wake at trtol 1. This is why the whole-IP benches keep trtol 1 and limit the step
while ``vdd_sw`` ramps, and it sets the run time of those benches.

Comparator and power-switch benches at the crossings
-----------------------------------------------------

After the whole-IP tolerance went to reltol 1e-3, the comparator bench missed its +1 mV decision
at cm 0.95 V at the ss, 1.32 V, -20 C and ss, 110 C (bcs) crossings, and the power-switch bench
stopped on 'timestep too small' at 1.32 V and -20 C. Both pass at reltol 1e-4, which the two
block benches now set for themselves. In the whole IP the comparator sees tens of mV at each
decision, so the looser tolerance does not reach the calibration.

Run time of the extracted core
------------------------------

With ``ota``, ``cmfb`` and ``chopper_fb`` added to the drawn leaves of the whole-IP
configuration, the first wakes of a CI run took about 19 minutes each with eight runs in
parallel, which put the whole run past two hours. Magic extracts every finger as its own
device, so the ota's 29 devices became 160 and the core's transistor count nearly doubled.
The whole IP first kept the schematics of ``ota`` and ``cmfb``. Now ``make extracted`` takes
Magic's netlist of each from ``signoff extract`` and merges fingers with the same nets and
length into one device with summed width and junction areas, keeping every wiring capacitor
(``layout/merge_fingers.py``), which gives the ota 33 devices and cmfb 11. Two wakes at tt, vcm
0.3 V, run side by side with ``signoff sim``, took 503 s on that netlist and 501 s on the
schematics. The two choppers are merged the same way since (chopper_in 32 to 8 devices,
chopper_fb 16 to 8). With fewer devices each fixed seed gives every device a new mismatch draw,
so the wake samples after that change are new samples, not the old ones moved.

Glitches at the hold's edges
----------------------------

With the hold in place the wake still read 12.8 mV pp of ripple at tt, vcm 0.9 V, and 15.6 mV
at ff_hot, vcm 0.3 V, against about 2 to 3 mV between the edges. The rest were glitches under
1 ns on the pins. The first came from closing the hold together with the output chopper, whose
closing kicks ``o2``; the hold now recloses two delays (7 to 11 ns) later. The second comes from
the hold's own closing edge, which put ``o2`` and the pins through a fast charge exchange; its
closing stages are now weak, so it closes over 1 to 2 ns. The wake then read 9.1 mV pp (tt,
vcm 0.9 V) and 11.5 mV pp (ff_hot, vcm 0.3 V) (``signoff sim``, schematic). Against the 7 mV of
the ripple budget these glitches are still the largest part.

The model's chopper term
------------------------

The first model bench read a gain error of 0.23 % against the transistors at ss_hot, where
the model predicted a chopper term of 0.17 %. That term took o2 as loaded by the Miller
capacitor, so the dip at each chopper edge came out as 2 Cfb/(Cc + Cfb), a tenth of the output,
recovering with (Cc + Cfb)/gm2, about 56 ns. During the blank, though, the output chopper is
open and G2's gates float, so each gate follows o2 through Cc. Cc then carries almost no
current, o2 sees Cfb and the gate capacitance, and the dip is about the whole output, as the
edge plot shows (up to 0.55 V). G2 restores it with gm2 Cc/(Cc + C_g2) into that small load,
about 6 ns.

Fixed in the model by measuring G2's gate capacitance in the model bench and loading o2 with Cfb
and Cc in series with the gate. The chopper term then falls below 1e-14 at every corner, and
the gain error to 0.016 to 0.151 % (``signoff sim`` of the model bench at the four corners,
extracted core).

Chopper edges from a sine clock
-------------------------------

The benches drove the clock pin with an 8 MHz sine (see 'Bench run time'). The controller's
``adc_bridge`` reads its input only at accepted time points, so each clock edge reached the
controller one time step late, 12 to 19 ns with the 20 ns step limit and different every cycle.
In the CI records the chopper half periods were 1000 ns -14.5 to +17.7 ns, and a residual G1
offset left a part of itself in the output mean that changed from run to run, 1 to 4 uV
input-referred, the size of every offset figure.

The wake and gain post scripts now fail when a chopper half period after ``ready`` is off 1000 ns
by more than 1 ns. Two tt wakes with the resized G1 (``signoff sim``, schematic) failed it with the
sine, at 12.95 and 18.43 ns. A pulse source with 1 ns edges read 0.04 ns on one of them, but its
corners restart the time step 32 times a microsecond (37 713 time points against 25 192), and in
the extracted tt runs every wake and gain record failed the check on one edge at 30.4 us, 1.3 ns
late: ngspice had taken a 2 ns step from the pulse's first corner over its second. Pulses with
4 ns edges failed the same way (1.2 ns).

The benches now make the clock with XSPICE: a ``d_osc`` oscillator at 8 MHz, whose transitions
are event times that the simulator lands on, into a ``dac_bridge`` with 1 ns edges and the 50 ohm
to the pin. The extracted tt wake at vcm 0.3 V, sample 1, read 0.04 ns, the same offset and ripple
as with the pulse (0.302 against 0.300 uV, 10.71 against 10.69 mV pp), in 23 976 time points
against 31 913 with the pulse (manual ngspice runs of the deck that ``signoff sim`` wrote).

Chopper edges from the oscillator
---------------------------------

The oscillator's transition is a breakpoint, but the end of the bridge's 1 ns ramp is not, and
the controller's ``adc_bridge`` sees the clock high at the first accepted time point after the
transition. That point normally comes 2 ns after it, the same on every edge, so the half periods
of the wake and gain records stay within 0.045 ns of 1000 ns. In the first run of the
acquisition bench (tt, manual ngspice rerun of its deck with the clock saved) the ADC's
sampling switches closed 83 ns before a chopper edge, the circuit still held the time step
small, and a point fell 1 ns into the ramp. The controller saw that edge 1.045 ns earlier, and one
half period read 1.003 ns short, which the 1 ns check failed. The acquisition bench compares two
cores on the same controls, so it prints the half periods without judging them. The wake and gain
benches step their inputs 400 ns or more before a chopper edge and keep the check.

Headroom of G1's output stacks
------------------------------

At the o1 common mode the first sizing left the devices of G1's output stacks 7.7 to 22.9 mV
above Vdsat over the four corners with 8 mismatch samples (``ota_offset``, extracted ota), with
the sinks at 0.32 V of Vdsat at ss_hot and the PMOS cascode and sources under 25 mV at ff_hot.
Mismatch, the trim current or any o1 swing then put a device in triode, and G1 read 53.5 dB at
ff_hot. The o1 common mode is G2's input Vsg below vdd, 0.37 V at ff_hot, and the kit's PMOS
keeps at least 135 mV of Vdsat at 110 C even in deep weak inversion, so two PMOS devices with
50 mV each cannot fit there. The benches also took vsg_ref from a formula that put o1 at 0.97 V
at ff_hot, where the replica gives 0.95 V.

Fixed by halving G2's input pair and the vsg_ref replica at the same density (o1 at 0.87 V at
ff_hot, 0.54 V at ss_hot), by making the sinks and every device on their bias line (the vbn
diode, the PMOS cascode's bias sink and the CMFB tails) five times wider at the same current
(Vdsat 0.20 V at ss_hot), and by NMOS cascodes of 32/3 um and PMOS cascodes of 20/0.5 um. A
first try that also widened the CMFB-set sources changed their mirror ratio to the CMFB diode and
railed o1, so they stay as they were. The G1 benches now take G1's bias, vcmi and vsg_ref from the
bias block. ``ota_offset`` reads 62.5 to 84.7 mV over four corners with 8 samples (``signoff sim``,
schematic), and the ``g1_headroom`` row holds it.

Logic power bench
-----------------

The gate-level controller on the kit's cells, clocked by the standby bench's 8 MHz pulse,
stopped on 'timestep too small' at 3.875 us in every run, at trtol 1 and 7, at reltol 1e-4 and
with trapezoidal integration: ngspice stepped across a 1 ns clock edge, and the kit's PSP model,
which has no voltage limiting, took Newton to NaN. The clock of ``benches/logic_power.sp`` is the
same waveform written as a repeating PWL with corners along each edge and just around it, and
the run then finishes. It takes about 45 s of CPU a simulated us, because some 1650 transistors
switch at every clock edge, so its record ends two chopper periods after ``ready``. trtol 7 would
save 22 % and read 4.7 % high against trtol 1 at reltol 1e-4, so the bench keeps trtol 1.

Logic power bench run time
--------------------------

Walking the whole wake, the bench took about 1300 s of CPU, the longest single run of the sign-off,
and started late, so it ran alone at the end of CI. Its record now starts from the register state
that the wake reaches at step 176, ten cycles before ``ready``: bench switches hold the step
counter, the chopper divider and the trim and probe registers at their wake values for one
clock-low phase after the reset release, and the deck reads all 19 bits back before the next
edge and fails without a figure if any differs. The record is 6.75 us and takes about 300 s.
It reads 8.4974 uW against 8.4978 uW for the whole wake (``signoff sim``, tt). The power during
the wake itself, 9.16 uW, is no longer read.

Two controllers in one deck
---------------------------

The acquisition bench first held two copies of the whole IP, one with the ADC's switched capacitor
and one with a static load. ngspice stopped with a segmentation fault while setting up the second
``d_cosim`` instance of the same Verilator library. The bench now holds one controller, one power
switch and two cores on the same controls and switched rail.

Recovery from the ADC's acquisitions
------------------------------------

With the ADC's capacitors reset to vdd/2 and reconnected at full scale, the sampled output first
reads 7 to 11 mV past the static-load output (``acquire`` in the clean-clone CI run of 8d524b5,
four corners, drawn blocks extracted). The error halves about every 0.5 us at tt, as the closed
loop's time constant of 0.74 us (1.09 us at ss_hot, from the period means of ``signoff sim`` gain
records) predicts, and is within 0.7 to 1.7 mV 2 us after connection. Below that, a part of the error changes sign at every chopper edge and decays much more
slowly, so the last acquisition of four stays near 0.5 mV for the rest of its 6 us window, and
the acquisition time to 0.1 % of full scale reads 3.4 to 5.4 us over the corners.

A slow term of the same kind follows a full-scale input step, where the ripple grows to 27.6 mV
pp at tt (gain bench, -25 mV level) and falls back over about 10 us, and follows calibration,
where the wake's full-scale ripple is still 12.4 mV at ``ready`` against about 8 mV later. Each
virtual ground's rhigh at 250 kohm in place of 1 Mohm (R*Ctot 2.8 us in place of 11 us, a trial
in a scratch worktree at tt) cut that ripple at ``ready`` to 7.9 mV and the offset's tail to
0.01 uV, so that term is the virtual grounds' bias. The acquisition read the same with it (4.40
against 5.39 us worst, 0.9 to 1.4 mV left 2 us after connection in both), noise rose from 24.3
to 26.5 nV/rtHz at ss_hot, the full-scale gain fell by 0.12 %, and the loop and noise benches'
DC paths would have had to follow. The acquisition is set by the closed loop's response to the
kick, which only more G1 transconductance at the same phase margin would speed up, so the design
keeps its bias and the datasheet gives the acquisition time as the ADC's rule.

Power-up reset bench with the resized G1
----------------------------------------

With the resized G1 the power-up reset bench stopped on 'timestep too small' 5 ns after
``en_late`` rose, on the reference node, at reltol 1e-3 (sign-off run of the IP, extracted core),
where it had run through before. At reltol 1e-4 it runs through in 95 s and reads the forced
states and their reset as before (``signoff sim``, tt).

Power-up with en already high
-----------------------------

With ``en`` tied high while the supply ramps (vdd, the reference's supply and the supply of the
clock and ``en`` drivers from 0 to 1.2 V in 1 us), ``en_late`` reached 80 % of vdd at 0.45 us,
with vdd at 0.54 V and ``vdd_sw`` at 4.8 % of it. The controller's reset therefore rose with its
own rail, no flip-flop saw it asserted while powered, and a step counter and synchroniser forced
to 186 and 11 raised ``ready`` with no calibration (``powerup_en_high`` at tt on the old power
switch, ``signoff sim``, extracted core: ``ready`` high by 1.0 us, where the run stopped on a
NaN; with the forcing let go at 0.6 us and a 2 us record, ``ready`` rose at 0.63 us).

The cause was the release. ``en_late`` came from a ratiometric comparison of ``vdd_sw`` against
vdd and a latch, and nothing in it had a defined state below the devices' thresholds. With
``en`` high the latch's pull-up was enabled, the comparator's reference branch carried almost no
current, and sense, ``en_late`` and ``en_lateb`` sat mid-rail from about 0.3 V until the latch
closed near 0.5 V, before the header had lifted ``vdd_sw``. Every bench raised ``en`` after the
ramp, so the comparator had always worked at full supply.

The power switch now holds sense low while vdd is below a supply level: a PMOS diode and 1 Mohm
turn an NMOS on once vdd passes about |Vtp| + Vtn, and until then an always-on weak PMOS from vdd
keeps ``lvl_hold`` high through two inverters. A DC sweep of that branch alone (schematic,
scratch ngspice deck) put the level at 0.57 to 0.95 V over the four corners (0.82 V at tt). Three versions failed on the way:

- The branch switched off by ``en_late``, its pull-up fed through the comparator's enable
  switches, and NMOS pull-downs on ``en_late`` and ``enb`` to define the node while off: at
  ff_hot those pull-downs' leakage beat the pull-up below about 0.3 V, and on a 20 us ramp
  ``en_late`` rose at 0.30 V (power switch alone, schematic, a scratch ngspice deck).
- The pull-up straight from vdd, but the hold stacked on ``en_lateb`` so that it let go once
  ``en_late`` was high: at ss_cold ``en_lateb`` sat at 0.1 to 0.15 V while everything was
  mid-rail, so the hold was off when it was needed and ``en_late`` rose at 0.66 V with ``vdd_sw``
  at 16 % (``powerup_en_high``, ``signoff sim``, extracted core). The hold now acts alone and the branch runs while ``en`` is high, about
  2.6 uA at tt.
- The pull-up gated by ``enb`` with a pull-down on ``enb``, to save standby current: at ff_hot on
  a 20 us ramp ``en_late`` rose at 0.28 V again (``powerup_en_high``, ``signoff sim``, extracted core). The pull-up is always on and nothing
  else pulls that node low; an NMOS on ``en`` under the level's NMOS stacks its leakage while
  disabled, and standby reads 0.695 uA at ff_hot (0.717 uA without it; ``standby``, ``signoff sim``,
  extracted core).

The bench's forcing first opened ideal switches at once as ``vdd_sw`` passed 0.5 V, and the
ss_cold run stopped on a NaN at that instant (cause under 'Stops on NaN'). The forcing is now a
resistor whose conductance follows ``force``, which falls over about 10 ns, and the bench steps
at most 1 ns: with 2 ns the ss_cold and ff_hot runs still stopped on the NaN as the forcing let
go.

The bench's record ends 0.6 us after the ramp, because the gate-level controller as transistors
costs about 155 s of CPU a simulated us. A manual run of the same deck to 13 us at tt, meant to
reach the end of calibration, stopped on the NaN at 6.88 us during the SAR (cause under 'Stops
on NaN'), with ``cal`` high from 1.0 us and ``ready`` low throughout.

The first clean-clone CI run of the repaired power switch stopped one of its 32 wake runs (ff_hot,
vcm 0.3 V, mismatch sample 2) on the NaN at 13.03 us, at the comparator's clock edge for the
SAR's last bit, where the same deck with the old power switch runs through. The same deck also
ran past that edge (to 16 us) with the level's wire capacitors at 1 fF, with xlvl_ne twice as
wide, or with the level's devices last in the subcircuit, so the stop follows the rounding of
the solution and not the circuit. The level's devices now stand last in the subcircuit, which changes no device.
