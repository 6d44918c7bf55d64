Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and
had only the requirements and the plan. A second set of cases came later from a
reading of the plan, and a third from a review of the first landing and of the revised plan
(R3-1 to R3-12, below the first table). Each finding is listed with the case that fails, its
severity, the fix taken, and the bench or run that covers it. The first table's last column
gives what its run gave in the first landing (schematic, typical corner unless stated); the
second table's gives the runs of this revision.

The rows name the runs their results come from. In the clean-clone CI run of commit 4c70bd5,
after the power-up repair of R3-9a, the sign-off rows that these results quote read as in the
run of commit 8d524b5, except these: residual offset -2.82 to 5.72 uV, ripple 6.9 to
14.9 mV pp, power 125.1 uW, standby 0.695 uA and start-up 1.44 to 3.71 us. Figures that no
sign-off row reads were not compared. It took 5965 s on 8 cores of a slower machine, with
about 41 000 s of runs, so R3-6 and the run time stay outside the aim.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 14 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run and result
   * - DR-1
     - The gain loses 4τ/T on each chopper path, so unequal switch time constants give
       20·(1 + 4(τfb − τin)/T). At ss_cold, vcm 0.3 V and 2.5 mV in, τin = 2.6 ns against
       τfb = 38 ns gives about 21.5 V/V; at vcm 0.54 V and full scale about 18.7 V/V.
     - high
     - The output chopper is open and o1 is reset for 250 ns after every chopper edge, so
       the switching transients never reach the integrator. Each τ stays at or below 40 ns.
     - ``gain`` bench, ±25 mV and ±2.5 mV at vcm 0.3, 0.6 and 0.9 V; gain rows at all corners
     - Run in signoff run at all corners. Full-scale gain 19.80 to 19.86 V/V wherever the operating point converged; small-signal gain 20.96 V/V at ss_cold, vcm 0.9 V, which fails the gain row (pending, see ``doc/failures.rst``). In the clean-clone CI run of 8d524b5: closed; gain 19.945 to 20.015 V/V at every corner and common mode, the worse of full scale and 2.5 mV.
   * - DR-2
     - With the output chopper open through calibration the G2 gates float and Cc keeps the
       previous reading. After a +25 mV reading about 22 mV stays on the virtual grounds at
       release and the ripple at ready is about 70 mV.
     - high
     - ``out_rst`` ties both G2 gates to ``vsg_ref`` and shorts the outputs from enable to
       release; ``vg_rst`` opens one cycle before the choppers start.
     - ``wake`` bench: full-scale wake, sleep, zero-input wake; ``ripple_mvpp`` is the worse
       of both; ``startup_us``
     - Run. The zero-input wake after a full-scale wake calibrates to the same code as the first and reads offsets under 1 µV at tt; ``startup_us`` 3.8 µs at tt, 9.3 µs at ss_hot. In the clean-clone CI run of 8d524b5: closed; the zero-input wake after a full-scale wake reads 0.006 uV and 1.62 mV pp (``rewake``), and ``startup_us`` is 1.44 to 3.69 us.
   * - DR-3
     - A shorting gate across inp and inn cannot short two 50 Ω sources: at ss_cold, vcm 0.9 V
       and +25 mV, 7 to 20 mV stays on the Cin plates and becomes 24 to 68 mV of ripple.
     - high
     - In calibration both Cin plates are tied to inn through the chopper's inn-side gates,
       with the inp-side gates open, so no current flows.
     - ``wake`` bench first wake at +25 mV, vcm 0.3 and 0.9 V
     - Run at vcm 0.3 and 0.9 V. The ripple row fails for another cause (R2-1); the residual between spikes is about 2.5 mV pp at tt. In the clean-clone CI run of 8d524b5: closed; ripple 7.6 to 14.3 mV pp at every corner and sample, calibrated under +25 mV.
   * - DR-4
     - In standby the controller's flip-flops clocked at 8 MHz draw 1.7 to 2.1 µA of clock
       current and leak 0.3 to 2 µA, none of which a co-simulated model draws.
     - high
     - The clock is gated by ``en`` at the pin and the logic is held in reset while disabled.
       The standby bench simulates the controller as kit standard cells.
     - ``standby`` bench with the logic as transistors
     - Run at ff_hot: 5.39 µA against 1 µA. Gating and reset are in place, but cell leakage alone exceeds the limit; the row is pending. In the clean-clone CI run of 8d524b5: closed by the power switch (R3-4); 0.68 uA at ff_hot.
   * - DR-5
     - With the choppers held there is no DC path around G1, so a 1 TΩ bench path lets a
       0.13 mV offset drive the outputs to the rails, and margins and noise are taken at a
       clipped point.
     - high
     - A noiseless 20 MΩ with 100 MH from each output to its virtual ground closes a bench DC
       path; the bench fails when its operating point leaves more than 10 mV across the outputs.
     - ``loop`` and ``noise`` benches
     - Run at every corner for ``loop`` and at ss_hot for ``noise``; the operating points leave 1.4 to 3.4 mV across the outputs. In the clean-clone CI run of 8d524b5: the operating points leave 0.8 to 3.3 mV across the outputs.
   * - DR-6
     - The output chopper swaps the o1 capacitance at every edge. A 2 mV G2 offset then draws
       a DC current that G1 cancels with about 10 µV of input error through 150 fF, and the
       switched load lowers G1's gain.
     - high
     - C on o1 at most 100 fF and a 3σ G2 offset of at most 2 mV; both terms are in the
       offset and gain budgets.
     - ``wake`` bench mismatch samples; G2 offset from the ``blk_stage2`` bench with mismatch
     - Run: wake mismatch samples read at most 1 µV of offset where the operating point converged. G2 offset from ``blk_stage2`` with 4 samples at tt: −0.25 to 1.55 mV. In the clean-clone CI run of 8d524b5: offset -2.48 to 2.83 uV over four corners and 4 samples at vcm 0.3 and 0.9 V.
   * - DR-7
     - ``settle_us`` taken against the final value of the whole run (the −25 mV segment) would
       read about 66 µs on every run.
     - high
     - ``settle_us`` is taken on the first segment alone, against the mean of its last four
       whole periods.
     - The settling measurement's own tests with a known step (``tests/test_measure.py``)
     - Run: ``tests/test_measure.py`` passes; ``settle_us`` 16.4 µs at tt. In the clean-clone CI run of 8d524b5: ``settle_us`` 16.4 to 18.5 us.
   * - DR-8
     - In calibration the output chopper is open and o1 carries about 150 fF instead of Cc, so
       CMFB1's crossover rises about 47 times and its phase margin falls near 2°.
     - medium
     - CMFB1 has its own dominant pole, sized for both loads.
     - ``loop`` bench: ``pm_cm_deg`` includes the calibration state
     - Run: ``pm_cm1_cal_deg`` 89.9 to 139.6° over the corners. In the clean-clone CI run of 8d524b5: common-mode margins 90.7 to 133.1 deg, calibration state included.
   * - DR-9
     - An NMOS G2 would put the o1 common mode at about 0.35 V at ff_hot, which pushes G1's
       sinks and cascodes into triode; sizing around it costs noise (41 nV/√Hz).
     - medium
     - G2 is a PMOS common-source stage, so o1 sits at VDD − Vsg (0.53 to 0.97 V); G1's pair
       runs in weak inversion at 24 µA with 3 µA cascode branches.
     - ``noise`` bench at ss_hot; gain rows at ff_hot; o1 headroom from ``ota_offset``
     - Run: 24.5 nV/√Hz at ss_hot. ``ota_offset`` prints the o1 headroom; one ss_hot mismatch sample of the G1 block bench read −14 mV. In the clean-clone CI run of 8d524b5: noise 24.3 nV/rtHz at ss_hot; G1's output stacks keep 62.2 to 78.8 mV above Vdsat (``g1_headroom``, R4-2).
   * - R2-1
     - Recharging Cfb at each chopper edge: each output supplies 0.5 pF × 0.5 V at full scale
       through about 1/gm2 of G2, which could give 36 mV of differential spike against the
       20 mV ripple row.
     - high
     - Still open. The first whole-IP run showed the case holds: about 125 mV differential spikes for about 50 ns after each edge at full scale. The ripple row stays pending until the feedback path is changed and reviewed.
     - ``wake`` bench ``ripple_mvpp`` (spikes included), first wake at +25 mV
     - Run: 104 to 129 mV pp over the corners, pending. In the clean-clone CI run of 8d524b5: closed by the output hold (R3-1); ripple 7.6 to 14.3 mV pp.
   * - R2-2
     - ``ready`` rises on a fixed count, so at a corner with 60 kHz of closed-loop bandwidth
       it could rise at 0.2 % error while every row passes.
     - medium
     - The ``gain`` bench prints ``ready_margin_us``, ready time less settling time, and the
       project's own row ``ready_settled`` fails it below zero at every corner.
     - ``gain`` bench, row ``ready_settled``
     - Run: margin 9.1 µs (ss_hot) to 13.1 µs (tt); no value at ss_cold, vcm 0.3 and 0.6, where the operating point fails (pending). In the clean-clone CI run of 8d524b5: closed; ``ready_settled`` 5.12 to 7.13 us at every corner and common mode.

Third round
-----------

The first landing was reviewed by reading its netlists and re-running four of its benches; the
revised plan was then reviewed once more by one reviewer with no part in it. Results are from
the clean-clone CI run of commit 41b2ed2 (schematic with all five drawn blocks extracted, the four transistor blocks with merged fingers, four corners, mismatch where the rows ask for it) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 14 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run and result
   * - R3-1
     - At tt and +25 mV the pins dip about 125 mV for about 80 ns after every chopper edge while
       each Cfb recharges from the outputs. Ripple 76 to 141 mV pp, and the dips lower every
       period mean by about 0.6 %.
     - high
     - ``out_hold`` between G2's internal outputs and the pins, open over the edge blanks only;
       the feedback chopper and CMFB2 moved to ``o2``.
     - ``wake`` ripple at every corner and sample; ``gain`` full-scale error; ``doc/plots/edge.png``
     - Run. Ripple 5.0 to 13.7 mV pp in all 32 wake runs, against 76 to 141 mV before; full-scale error 0.032 to 0.163 %, against 0.68 to 1.11 %. What is left is mostly glitches under 1 ns at the hold's edges (``doc/failures.rst``), above the 7 mV budget. In the clean-clone CI run of 8d524b5: ripple 7.6 to 14.3 mV pp, full-scale error 0.050 to 0.146 %.
   * - R3-2
     - Small-signal gain 20.96 V/V at ss_cold, vcm 0.9 V: the 0.5 um feedback-chopper devices
       are barely on near VDD/2 at 1.08 V and -20 C.
     - high
     - Feedback-chopper devices of 4 um in two fingers.
     - ``blk_chopper_fb`` (own row ``feedback_chopper_tau``), ``chopper_fb`` configuration, ``gain``
     - Run. Ron x Cfb 0.35 to 11.9 ns (11.9 ns at ss_cold) in ``blk_chopper_fb`` and 11.9 ns on the extracted ``chopper_fb``; gain 19.945 to 20.017 V/V at every corner and common mode. In the clean-clone CI run of 8d524b5: Ron x Cfb 0.35 to 11.9 ns, gain 19.945 to 20.015 V/V.
   * - R3-3
     - The whole-IP operating point fails at ss_cold, so a corner gives no figure.
     - high
     - Whole-IP benches ramp the supply from 0 V over 1 us with no operating point (``uic``).
     - every row at every corner
     - Run. The operating point is gone, and every run of every row gives a value. Two ss_cold wake runs of the first such CI run stopped on 'timestep too small' while ``vdd_sw`` ramped (a NaN, whose cause is under 'Stops on NaN' in ``doc/failures.rst``); the whole-IP benches now keep ngspice's steps under 4 ns for 0.8 us after ``en`` rises (``doc/failures.rst``, 'Switched-rail ramp'). In the clean-clone CI run of 8d524b5: every run of every row gives a value.
   * - R3-4
     - Standby 5.39 uA at ff, 1.32 V, 110 C: about 200 kit cells leak 4.3 uA in reset, G2
       0.85 uA.
     - high
     - ``power_switch``: a header to ``vdd_sw`` for the logic, pin buffers, drivers and
       comparator; G2 gates pulled to vdd; ``ready`` and ``trim`` isolated to 0.
     - ``standby`` bench with the gate-level controller; ``blk_power_switch`` (own row
       ``switched_rail_drop``)
     - Run. Standby 0.54 uA at ff_hot with the gate-level controller and the clock running; ``vdd_sw`` drop 15.5 to 25.0 mV. In the clean-clone CI run of 8d524b5: 0.68 uA at ff_hot; ``vdd_sw`` drop 15.5 to 25.0 mV.
   * - R3-5
     - Gain change over the trim codes 0.142 % (ss_hot) and 0.128 % (ss_cold) against 0.1 %.
     - medium
     - Cause found in the bench: a forced code leaves up to 8 mV of G1 offset, whose transient
       decays through rhigh (about 11 us), and the first level was read 4 to 12 us after
       release. Each level is now held 24 us.
     - ``trim`` bench
     - Run. 0.002 to 0.010 % over the corners. In the clean-clone CI run of 8d524b5: 0.002 to 0.010 %.
   * - R3-6
     - A wake took 15 CPU minutes at tt and CI 79 minutes on 8 cores against a 30-minute aim.
     - medium
     - Sized-inverter drivers (one delay stage a chain), a one-wake ``wake`` and a ``rewake`` at
       tt, reltol 1e-3 after a comparison at tt and ss_cold, fewer saved nodes.
     - README run-time table; CI time
     - Run. A wake of 72.5 us takes 367 to 454 s and a gain run of 88.6 us 468 to 594 s with eight
       runs on the 8 cores, 5.1 to 6.7 s a simulated us, against about 10 before; CI took 3122 s on
       8 cores (commit 41b2ed2), over the 30-minute aim. Looser time-step control would cut a
       fifth to a half of that but makes runs stop on NaN (``doc/failures.rst``, 'Stops on
       NaN'). The cause is in the README. Not within the aim. In the clean-clone CI run of 8d524b5: CI takes 3637 s on 8 cores; the locked rows' 44 whole-IP runs alone fill the cores for 36 minutes. Not within the aim (README, Run time).
   * - R3-7
     - The residual offset has never been set against a hand estimate.
     - medium
     - Hand estimate of the G2 term through C_o1 and of the switches' charge injection.
     - datasheet, "Residual offset against a hand estimate"
     - Estimate about 1 uV at 3 sigma, dominated by the G2 term; the offset row reads -3.8 to 2.9 uV, and the ff_hot samples above the estimate are not explained yet. In the clean-clone CI run of 8d524b5: the offset row reads -2.48 to 2.83 uV; the ff_hot samples still read up to 2.8 times the estimate (datasheet).
   * - R3-8
     - Clamps on the PMOS gate lines would back-power ``vdd_sw`` through the drivers' PMOS.
     - high
     - No node driven from ``vdd_sw`` is clamped: each line that sits high while disabled ends
       in an always-on NAND of ``en_late``; NMOS lines have weak pull-downs on ``en_lateb``.
     - ``standby`` bench
     - Run. 0.54 uA at ff_hot (``standby``); no node driven from ``vdd_sw`` is clamped. In the clean-clone CI run of 8d524b5: 0.68 uA at ff_hot.
   * - R3-9
     - Logic that powers up with ``en`` high is never reset, and a step counter that starts
       between 89 and 233 raises ``ready`` with a random trim.
     - high
     - ``en_late`` rises only once vdd has passed a supply level (about 0.8 V at tt) and
       ``vdd_sw`` is within about 10 % of vdd, and is the controller's reset.
     - ``powerup_reset`` and ``powerup`` benches (gate-level controller started in harmful
       states); ``powerup_gates`` (the same forced start in Icarus); ``powerup_en_high`` (the
       same forced start with ``en`` tied high); ``blk_power_switch`` and
       ``blk_power_switch_ramp``
     - Covered. ``powerup_reset`` (tt, extracted core) holds the step
       counter at its ready count (186 since the fourth round) and the synchroniser at 11 until
       24 ns before ``en_late`` rises, and all ten
       flip-flops read 0 as ``en_late`` rises (rows ``powerup_forced`` and ``powerup_reset``, both
       1). The whole power-up wake (``powerup``) stops on 'timestep too small' at the first
       falling clock edge after ``en_late`` rises: a Newton step across a kit flip-flop's edge
       sends the model's iterate far off, and ngspice retries from it once it holds NaN
       (``doc/failures.rst``, 'Stops on NaN'). ``powerup_gates`` reads ``ready`` against the end
       of calibration from the same forced start: the synthesised netlist on the kit cells'
       Verilog models in Icarus, beside the RTL, with the same ten flip-flops held and let go
       24 ns before ``en_late`` rises, over 8 wakes with offsets across and beyond the trim range.
       In the clean-clone CI run of commit 8d524b5: 0 failed checks (forced states cleared, every output as
       the RTL's at every falling clock edge, ``ready`` at its edge, trim code) and ``ready``
       12.125 us after calibration in every wake (rows ``powerup_gates`` and
       ``powerup_ready_order``). The transistor-level wake through ``ready`` stays unrun. The
       power-switch bench shows ``en_late`` rising with ``vdd_sw`` at 96 to 99 % of
       vdd at every corner (``signoff sim``, schematic). With ``en`` tied high (R3-9a), in the
       clean-clone CI run of commit 4c70bd5: the ten flip-flops held until ``vdd_sw`` passes
       0.5 V are let go before ``en_late`` rises and read 0 as it rises, ``ready`` stays low and
       calibration is running 0.6 us after a 1 us ramp at every corner; ``en_late`` rises at
       vdd = 0.73 to 1.06 V with ``vdd_sw`` at 91 to 96 % of vdd (1 us ramp, whole IP) and at
       0.62 to 0.97 V with 99 % (20 us ramp, power switch alone). That record ends before the
       end of calibration: the gate-level controller as transistors costs about 150 s a
       simulated us, and a manual run to 13 us stopped on the NaN at 6.88 us, during the SAR,
       with ``ready`` low.
   * - R3-9a
     - With ``en`` high through a 1 us supply ramp, ``en_late`` rose at vdd = 0.54 V with
       ``vdd_sw`` at 5 %, so forced flip-flops raised ``ready`` uncalibrated.
     - high
     - A supply level holds the reset.
     - ``powerup_en_high``
     - See R3-9.
   * - R3-10
     - A hold that followed ``blank`` through calibration would leave the pins floating until
       about 11.5 us after ``en``, so ``startup_us`` fails.
     - high
     - The hold opens only when ``blank`` is high and ``cal`` low; through calibration the pins
       follow ``o2``, shorted at ``vocm``.
     - ``gain`` ``startup_us``; ``rewake``
     - Run. ``startup_us`` 1.09 to 2.36 us; the zero-input wake after a full-scale wake reads -0.01 uV and 1.67 mV pp (``rewake``, tt). In the clean-clone CI run of 8d524b5: ``startup_us`` 1.44 to 3.69 us; ``rewake`` 0.006 uV and 1.62 mV pp.
   * - R3-11
     - Ripple over every period after ready includes the +25 to 0 mV step, about 465 mV pp.
     - medium
     - Ripple over the +25 mV periods after ready and the 8 settled offset periods.
     - ``tests/test_measure.py`` known-step test (``test_wake_ripple_leaves_out_the_step``)
     - Passes: the step's periods read over 250 mV pp, the figure the planted ripple. In the clean-clone CI run of 8d524b5: passes, with the full-scale periods after ``ready`` and the 8 settled offset periods.
   * - R3-12
     - Removing the driver cells alone caps the speed-up near 2.5 times.
     - medium
     - Run time budgeted in CPU seconds a simulated us, gain levels of 16 us aligned to the
       chopper, the choppers' extraction with merged fingers, CI time recorded.
     - README run-time table; CI time
     - Run. Wake 5.1 to 6.3 and gain 5.3 to 6.7 s a simulated us with eight runs on the 8 cores; the runs of one CI add up to about 22 000 s, so CI takes 52 minutes on 8 cores (commit 41b2ed2) and would take about three hours on 2. Not within the aim. In the clean-clone CI run of 8d524b5: 3637 s on 8 cores, about 25 100 s of runs. Not within the aim (README, Run time).

Fourth round
------------

The work that closed the corners and drew the core was reviewed by reading every circuit,
bench, post script and layout script, by re-running the whole CI, by short runs of four benches
and by analysing the CI's records for time points and chopper edges. Rows R4-1 to R4-5 and R4-7
were repaired first (results from the clean-clone CI run of commit c658fea), and R4-6 and R4-8
to R4-12 after them, with the gate-level power-up that R3-9 records (results from the
clean-clone CI run of commit 8d524b5). Results are from the sign-off run of the IP (``signoff run signoff/cupchop.toml``,
drawn blocks extracted) in those runs unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 14 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run and result
   * - R4-1
     - The bench clock was a sine into the controller's ``adc_bridge``, which reads its input
       only at accepted time points, so every clock edge arrived one time step late and the
       chopper half periods were 1000 ns -14.5 to +17.7 ns. A residual G1 offset then left 1 to
       4 uV in the output mean, different from run to run.
     - high
     - The whole-IP benches and the model's transistor deck make the clock with an XSPICE
       ``d_osc`` at 8 MHz, whose transitions are event times that the simulator lands on, into
       a ``dac_bridge`` with 1 ns edges and the 50 ohm. The wake and gain post scripts fail when
       a chopper half period after ``ready`` is off 1000 ns by more than 1 ns. A pulse source was
       tried first and lost an edge's second corner once a record, which the check caught
       (``doc/failures.rst``).
     - ``half_period_error`` known-answer tests in ``tests/test_measure.py`` (0.5 ns passes, 1.5 and
       2 ns fail, either sign, and a wake record with one late edge fails); ``wake`` offset at
       every corner and sample
     - Run. Half periods within 0.019 to 0.045 ns of 1000 ns in all 32 wake and 12 gain records.
       Offset before (clean-clone CI of 314ad9d, sine clock): -3.82 to 2.94 uV, and the same
       sample read up to 0.78 uV apart at vcm 0.3 and 0.9 V (median 0.14 uV). After: -2.47 to
       2.81 uV, and the two readings of a sample agree within 0.073 uV (median 0.028 uV). The
       samples are new draws, since G1's devices changed (R4-2). Against the hand estimate of
       about 1 uV at 3 sigma (datasheet) the worst samples, at ff_hot, still read up to 2.8 times
       more, so a term of that size is not in the estimate.
   * - R4-2
     - G1's output stacks kept only 14 to 35 mV above Vdsat at the o1 common mode, and G1 read
       56.6 to 58 dB.
     - high
     - G2's input pair and the ``vsg_ref`` replica at half width (o1 0.54 V at ss_hot, 0.87 V at
       ff_hot); the sinks and every device on their bias line five times wider; NMOS cascodes
       32/3 um, PMOS cascodes 20/0.5 um. The G1 benches take vsg_ref, vcmi and G1's bias from the
       bias block.
     - Own rows ``g1_headroom`` (``ota_offset``, every corner, 8 samples) and ``g1_gain``
       (``blk_g1``, every corner); every whole-IP row
     - Run. Least Vds - Vdsat 62.2 to 78.8 mV over four corners and 8 samples (62.2 mV at
       ss_hot); G1 60.6 dB at ss_hot to 64.9 dB. Every row that was met stays met: gain 19.942 to
       20.015 V/V, ripple 7.5 to 14.2 mV, settling 16.4 to 20.5 us, noise 24.7 nV/rtHz at ss_hot
       (23.7 before), phase margins 91.5 and 90.7 deg at least.
   * - R4-3
     - The power row leaves out the controller, which draws nothing in d_cosim.
     - medium
     - ``logic_power`` bench: the controller's gate-level netlist on the kit's cells on its own
       supply at tt, clocked through a whole wake; the mean supply current over two chopper
       periods after ``ready``.
     - Own row ``logic_power`` (at most 40 uW, tt); README and datasheet state analog plus logic
     - Run. 8.50 uW after ``ready`` (9.16 uW during the wake), so the IP draws
       121.9 + 8.5 = 130.4 uW at tt. The netlist has no clock tree or wiring.
   * - R4-4
     - "OTA offset after calibration" was the best of 64 codes, not the code the SAR finds.
     - medium
     - ``ota_offset`` runs the SAR as the controller does, with the comparator and the open output
       chopper on o1, on the same 8 samples, after the code sweep.
     - Reported rows ``ota_offset_sar`` and ``ota_offset_sar_distance``, four corners
     - Run. The SAR's code is the best code or one or two codes below it (-2 to 0 over 32 runs);
       G1's offset at it is 5.4 to 208.7 uV, against -88.0 to 95.9 uV at the best code. The SAR
       keeps the highest code that leaves a positive residual, so it errs to one side by up to a
       step; the choppers turn that residual into ripple, which the ripple row covers.
   * - R4-5
     - Matched OTA devices were mirrored but not interleaved, and paired nets had unequal tracks.
     - medium
     - Every matched pair interleaved with dummies at both ends (sinks ABBAABBAAB in two mirrored
       rows, fixed sources in one row, CMFB-set sources ABBA and BAAB about the reset devices);
       paired nets on mirrored tracks from a table; ``vsg_ref`` runs the full width in the cmfb.
     - ``ota`` configuration: DRC, LVS, ``o1_capacitance`` and the new reported row on
       c_o1p - c_o1n
     - Run (``signoff run signoff/ota.toml`` in the CI run). c_o1p - c_o1n -0.068 to -0.039 fF
       over the corners (+0.049 to +0.231 fF before), o1 capacitance 53.9 fF at worst against
       60 fF, most of it from the resized cascodes (R4-2); sl and sr
       14.58 and 14.61 fF, o1p and o1n 9.12 fF each, and o1p and o1n 0.298 fF each to
       ``vsg_ref`` in the cmfb (0.30 against 0.017 fF before), from Magic's extraction.
   * - R4-7
     - ``draw_ota.py`` held a small channel router, and ``draw_core.py`` and ``draw_ota.py``
       imported each other.
     - medium
     - Explicit track and riser tables and a size table checked against ``circuits/ota.spice``;
       the drawing primitives in ``layout/primitives.py``, which both scripts import.
     - Reading; kit DRC and LVS of every drawn block
     - Done. ``draw_ota.py`` is longer (548 lines) because the OTA's rows and drawing stay in it.
       The other four blocks come out geometrically the same.

   * - R4-6
     - The whole-IP benches had no wires between the drawn blocks, and the array's p ports left
       its bottom edge and its n ports its top, about 180 um apart, while the OTA's virtual-ground
       pins sit 2.6 um apart.
     - medium
     - The array is 6 columns by 7 rows of alternating p and n columns, mirrored about its
       vertical axis, with every port on the bottom edge, which faces the OTA; each side's Cin
       and Cfb share a centroid, and the two sides' centroids are 20.4 um apart, mirror images of
       each other. ``circuits/gen_core_wires.py`` states a floorplan (the OTA under the array's
       port edge with its virtual-ground pins on the array's axis, the CMFB and the choppers
       below it) and types out ``circuits/core_wires.spice``, one pi section a net from the drawn
       pins, the kit's sheet resistance and its capacitance per area and edge: vg 12.6 and 12.0 um
       (6.3 and 6.1 ohm, 0.92 and 0.88 fF; vgp is 0.6 um longer, since the OTA's vgp pin sits
       deeper), pl 267 um (20.8 ohm, 22.7 fF), fb 244 um (19.7 ohm, 20.9 fF), o1 71 um
       (13.1 ohm, 4.4 fF). ``core.spice`` puts them between the blocks.
     - Every whole-IP row with the estimates in; ``cap_array`` configuration; a test that the
       generated file is current
     - Run. ``cap_array`` sign-off: kit DRC and LVS clean, Cin/Cfb within 0.031 to 0.038 % of 20.
       The cross couplings onto each virtual ground fall to 4.2 fF from the other side's input
       plate (7.9 before) and rise to 0.47 fF from its feedback plate (0.35 before). Every
       whole-IP row stays met with the estimates in: gain 19.945 to 20.015 V/V, offset -2.48 to
       2.83 uV, ripple 7.6 to 14.3 mV, settling 16.4 to 18.5 us, noise 24.3 nV/rtHz at ss_hot
       (24.7 before), phase margins 91.5 and 90.7 deg at least.
   * - R4-8
     - The rule script's tests passed with the Metal1 and Metal2 to 5 run threshold at 4.9 um,
       with no Metal2 run case, and with the 0.6 um Metal1 rule halved.
     - low
     - A passing and a failing case on either side of every width, run and space threshold of
       M1.e to M5.e, M1.f to M5.f and TM2.bR (37 cases).
     - ``tests/test_layout_rules.py``
     - Run. Every case passes. Each threshold of the script doubled or halved in turn, one at a
       time (66 variants, checked in-process against the same cases), fails at least one case.
   * - R4-9
     - The layout picture put the OTA over the array's right end.
     - low
     - The picture places the blocks left to right by their bounding boxes, with a gap, and
       stops if any two overlap.
     - ``make doc/plots/core_layout.png``
     - Done; no block overlaps another in the picture.
   * - R4-10
     - Rows of this record still showed first-cut results and open items that the corners had
       closed; the full-scale worst of two was tested only on symmetric records; the
       phase-margin test passed with the search at the first point.
     - low
     - Every row's last column now ends with its result in the latest run. A synthetic gain
       record with a 1 % low gain at one full-scale level, in both orders, and a phase-margin
       sweep that starts where the loop gain is under 1.
     - ``tests/test_measure.py``; this record
     - Run. Both tests pass, and each fails on the slip its name describes (a full-scale error
       that reads one level only, a search that starts at the first point).
   * - R4-11
     - The ``out_hold``, ``comparator`` and ``g1`` block benches drove their blocks from ideal
       edges and loaded them with estimates.
     - low
     - All three take their controls through the kit's ``sg13g2_buf_2`` and the clock driver.
       The hold drives its 2 pF pins, the comparator the controller's ``sg13g2_buf_1``, and o1
       carries the comparator, the output chopper and G2 as in the core. A new own row,
       ``comparator_decisions``, counts wrong decisions at +-70 mV on o1 (half the smallest trim
       step integrated for 500 ns, 71.7 mV at ss_cold) at o1 common modes of 0.53, 0.75 and
       0.97 V, at every corner.
     - ``blk_out_hold``, ``blk_comparator`` and ``blk_g1`` at every corner; rows ``hold_ron``,
       ``g1_gain`` and ``comparator_decisions``
     - Run. ``hold_ron`` 68 to 1752 ohm, ``g1_gain`` 60.6 to 64.9 dB (60.60 dB at ss_hot against
       60.62 before), ``comparator_decisions`` 0 at every corner, and no wrong decision at +-1 mV
       either. With the driver's real edges the hold's injection is 0.33 to 1.73 fC (0.03 to
       0.88 fC before), under its 2 fC budget, which no row reads; its two closing edges are 60
       to 138 ps apart, the opening ones 2 to 10 ps.
   * - R4-12
     - A sampling ADC resets its 2 pF and reconnects it for each acquisition, and no bench or
       datasheet line said how long an acquisition must be.
     - medium
     - ``acquire`` bench: the IP's controller and power switch with two cores on the same
       controls, one driving the ADC (2 pF a side reset to vdd/2 and reconnected through
       200 ohm for 6 us every 6.75 us, four acquisitions after ``ready`` at phases 0.04 to
       0.79 us after a chopper edge, 0.1 pF of wiring on the pins) and one with a static 2 pF;
       the acquisition time is the time from connection after which the difference stays within
       0.5 mV (0.1 % of full scale) at every instant outside 5 ns before to 300 ns after a
       chopper edge. The datasheet states it as the ADC's rule. The output's recovery is not
       shortened (``doc/failures.rst``, 'Recovery from the ADC's acquisitions').
     - Reported row ``acquisition`` at every corner; datasheet
     - Run. Acquisition to 0.1 % of full scale 5.39 us at tt, 3.76 at ss_hot, 3.42 at ss_cold and
       5.39 at ff_hot, the worst of four phases (2.2 to 3.3 us at the best). The sampled output
       overshoots by 7 to 11 mV 0.3 us after connection and is 3.9 to 5.0 mV off after 1 us,
       against the review's 2.8 to 4.0 mV for 1 us acquisitions every 4.1 us at tt. The
       recovery follows the closed loop (0.74 us at tt, 1.09 us at ss_hot); a virtual-ground bias
       four times faster did not shorten it, so it stays, and the datasheet gives the rule: at
       least 5.4 us connected, and the sample more than 50 ns after a blank.

Run time. The oscillator clock took a quarter fewer time points than a pulse source in the
same tt wake (23 976 against 31 913), ``ready`` now rises 96 cycles after the release instead of 144 (6 us sooner, guarded by
``ready_settled``, 3.1 us at worst), and the wake's offset periods start 12 us after its step
instead of 16 us, since with exact edges the step has decayed below 0.1 uV by then. The
``logic_power`` bench now starts from the register state ten cycles before ``ready`` (370 s in
place of 1 286 s), and the acquisition bench of R4-12 adds 2 590 s. Shorter wake and gain
records were tried and read a slow tail of the earlier step (``doc/failures.rst``, 'Bench run
time'). CI took 3637 s on 8 cores for commit 8d524b5, over the 30-minute aim (README, Run
time).
