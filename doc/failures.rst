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

Not fixed yet. The ripple row stays in ``signoff/pending``. Slower feedback-chopper switches
lower the peak but raise the gain error left after the 250 ns blank, so the fix needs a change
of the feedback path that is reviewed first.

Standby current at ff_hot
-------------------------

The standby bench reads 5.4 uA at ff, 1.32 V and 110 C against 1 uA. Splitting the supply by
block showed 2.75 uA in the controller's gate-level netlist and its pin buffers, 1.5 uA in the
switch drivers, 0.85 uA in G2 and the rest under 0.15 uA a block. Gating the clock and holding
the logic in reset removes the dynamic current but not the leakage of about 200 standard
cells at that corner.

Not fixed yet. The standby row stays in ``signoff/pending``. A switched supply for the logic
and the drivers, with clamps on the switch gates, is the candidate fix.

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
gain. Not fixed yet. The gain rows measure the effect directly.

Bench run time
--------------

The first whole-IP wake ran at about 19 s of CPU a simulated microsecond. A buffer switching at
8 MHz on the clock pin and the corners of a pulse clock made ngspice restart its time step four
times a clock period. The clock pin now feeds the controller's bridge directly, and the benches
drive it with an 8 MHz sine that the bridge squares at vdd/2, which cut the start-up phase to a
third of its time.

Operating point at ss_cold
--------------------------

In the first sign-off run the whole-IP operating point failed at ss_cold (gain bench at vcm 0.3
and 0.6 V, wake bench in three of eight mismatch samples): gmin and source stepping both
failed, and the run stopped with 'timestep too small' at its first point. The other corners
converge. Not fixed yet; the rows that lose their ss_cold runs stay pending. A power-up
transient from zero volts, which needs no operating point, is the candidate fix.

Small-signal gain at ss_cold
----------------------------

At ss_cold and vcm 0.9 V the ±2.5 mV gain reads 20.96 V/V while the ±25 mV gain reads
19.84 V/V. Near mid-rail both devices of the 0.5 um feedback-chopper gates are weakly on at
1.08 V and -20 C, so the feedback chopper's time constant approaches the 250 ns blank. With
small outputs the switches sit at mid-rail for the whole period. Not fixed yet; wider
feedback-chopper devices are the first thing to try, at the cost of charge injection.

Tail-current probe name
-----------------------

The first sign-off run gave no figure from the gain bench, because ngspice names a saved
device current ``i(@n...[ids])`` in the raw file and the post script looked up ``@n...[ids]``.
The post script now uses the raw file's name; the tests build their records with it.

Gain against the trim code at the slow corners
----------------------------------------------

The trim bench reads a gain change of 0.142 % (ss_hot) and 0.128 % (ss_cold) between codes 0 and
63, against 0.1 %; tt reads 0.028 % and ff_hot 0.094 %. The cause has not been analysed yet.
The row stays pending.
