Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and
had only the requirements and the plan. A second set of cases came later from a
reading of the plan. Each finding below is listed with the case that fails, its
severity, the fix taken, and the bench or run that covers it. The last column says
what that run gave in this revision of the design (schematic, typical corner unless
stated), or that it has not been run yet.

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
     - Run in signoff run at all corners. Full-scale gain 19.80 to 19.86 V/V wherever the operating point converged; small-signal gain 20.96 V/V at ss_cold, vcm 0.9 V, which fails the gain row (pending, see ``doc/failures.rst``).
   * - DR-2
     - With the output chopper open through calibration the G2 gates float and Cc keeps the
       previous reading. After a +25 mV reading about 22 mV stays on the virtual grounds at
       release and the ripple at ready is about 70 mV.
     - high
     - ``out_rst`` ties both G2 gates to ``vsg_ref`` and shorts the outputs from enable to
       release; ``vg_rst`` opens one cycle before the choppers start.
     - ``wake`` bench: full-scale wake, sleep, zero-input wake; ``ripple_mvpp`` is the worse
       of both; ``startup_us``
     - Run. The zero-input wake after a full-scale wake calibrates to the same code as the first and reads offsets under 1 µV at tt; ``startup_us`` 3.8 µs at tt, 9.3 µs at ss_hot.
   * - DR-3
     - A shorting gate across inp and inn cannot short two 50 Ω sources: at ss_cold, vcm 0.9 V
       and +25 mV, 7 to 20 mV stays on the Cin plates and becomes 24 to 68 mV of ripple.
     - high
     - In calibration both Cin plates are tied to inn through the chopper's inn-side gates,
       with the inp-side gates open, so no current flows.
     - ``wake`` bench first wake at +25 mV, vcm 0.3 and 0.9 V
     - Run at vcm 0.3 and 0.9 V. The ripple row fails for another cause (R2-1); the residual between spikes is about 2.5 mV pp at tt.
   * - DR-4
     - In standby the controller's flip-flops clocked at 8 MHz draw 1.7 to 2.1 µA of clock
       current and leak 0.3 to 2 µA, none of which a co-simulated model draws.
     - high
     - The clock is gated by ``en`` at the pin and the logic is held in reset while disabled.
       The standby bench simulates the controller as kit standard cells.
     - ``standby`` bench with the logic as transistors
     - Run at ff_hot: 5.39 µA against 1 µA. Gating and reset are in place, but cell leakage alone exceeds the limit; the row is pending.
   * - DR-5
     - With the choppers held there is no DC path around G1, so a 1 TΩ bench path lets a
       0.13 mV offset drive the outputs to the rails, and margins and noise are taken at a
       clipped point.
     - high
     - A noiseless 20 MΩ with 100 MH from each output to its virtual ground closes a bench DC
       path; the bench fails when its operating point leaves more than 10 mV across the outputs.
     - ``loop`` and ``noise`` benches
     - Run at every corner for ``loop`` and at ss_hot for ``noise``; the operating points leave 1.4 to 3.4 mV across the outputs.
   * - DR-6
     - The output chopper swaps the o1 capacitance at every edge. A 2 mV G2 offset then draws
       a DC current that G1 cancels with about 10 µV of input error through 150 fF, and the
       switched load lowers G1's gain.
     - high
     - C on o1 at most 100 fF and a 3σ G2 offset of at most 2 mV; both terms are in the
       offset and gain budgets.
     - ``wake`` bench mismatch samples; G2 offset from the ``blk_stage2`` bench with mismatch
     - Run: wake mismatch samples read at most 1 µV of offset where the operating point converged. G2 offset from ``blk_stage2`` with 4 samples at tt: −0.25 to 1.55 mV.
   * - DR-7
     - ``settle_us`` taken against the final value of the whole run (the −25 mV segment) would
       read about 66 µs on every run.
     - high
     - ``settle_us`` is taken on the first segment alone, against the mean of its last four
       whole periods.
     - The settling measurement's own tests with a known step (``tests/test_measure.py``)
     - Run: ``tests/test_measure.py`` passes; ``settle_us`` 16.4 µs at tt.
   * - DR-8
     - In calibration the output chopper is open and o1 carries about 150 fF instead of Cc, so
       CMFB1's crossover rises about 47 times and its phase margin falls near 2°.
     - medium
     - CMFB1 has its own dominant pole, sized for both loads.
     - ``loop`` bench: ``pm_cm_deg`` includes the calibration state
     - Run: ``pm_cm1_cal_deg`` 89.9 to 139.6° over the corners.
   * - DR-9
     - An NMOS G2 would put the o1 common mode at about 0.35 V at ff_hot, which pushes G1's
       sinks and cascodes into triode; sizing around it costs noise (41 nV/√Hz).
     - medium
     - G2 is a PMOS common-source stage, so o1 sits at VDD − Vsg (0.53 to 0.97 V); G1's pair
       runs in weak inversion at 24 µA with 3 µA cascode branches.
     - ``noise`` bench at ss_hot; gain rows at ff_hot; o1 headroom from ``ota_offset``
     - Run: 24.5 nV/√Hz at ss_hot. ``ota_offset`` prints the o1 headroom; one ss_hot mismatch sample of the G1 block bench read −14 mV.
   * - R2-1
     - Recharging Cfb at each chopper edge: each output supplies 0.5 pF × 0.5 V at full scale
       through about 1/gm2 of G2, which could give 36 mV of differential spike against the
       20 mV ripple row.
     - high
     - Still open. The first whole-IP run showed the case holds: about 125 mV differential spikes for about 50 ns after each edge at full scale. The ripple row stays pending until the feedback path is changed and reviewed.
     - ``wake`` bench ``ripple_mvpp`` (spikes included), first wake at +25 mV
     - Run: 104 to 129 mV pp over the corners, pending.
   * - R2-2
     - ``ready`` rises on a fixed count, so at a corner with 60 kHz of closed-loop bandwidth
       it could rise at 0.2 % error while every row passes.
     - medium
     - The ``gain`` bench prints ``ready_margin_us``, ready time less settling time, and the
       project's own row ``ready_settled`` fails it below zero at every corner.
     - ``gain`` bench, row ``ready_settled``
     - Run: margin 9.1 µs (ss_hot) to 13.1 µs (tt); no value at ss_cold, vcm 0.3 and 0.6, where the operating point fails (pending).
