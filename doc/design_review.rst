Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. Each finding below names the case that fails, its severity, the fix that
went into the design and the run that covers it. A finding is closed only when
its run passes in the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With Vth,p taken as 0.75 V, a long-channel PMOS class-AB stack needs
       about 1.9 V at ss, 0 C, 1.62 V, and the two input pairs barely overlap.
     - serious
     - The floating PMOS and its stack replica are at L 0.15 um. The output
       PMOS and its replica moved to L 0.2 um (see the design notes). The P pair
       is at L 0.35 um, chosen by the sizing search.
     - ``follow``, ``recover`` and ``idle`` at ss_cold, and the operating-point
       listing at ss_cold in fast mode in the design notes
   * - R2
     - An optimizer that meets the limits at tt with a fixed margin derates
       below four limits at ss_hot.
     - serious
     - The metamodel predicts ss_hot and ff_hot and the search holds the
       limits there with the metamodel error plus 5 %. The best candidates are
       simulated at all four corners before the winner is chosen.
     - ``make size`` record, then the ``ugf_*`` and ``gain_*`` rows
   * - R3
     - With k of 5.7 and input devices at an inversion coefficient of 0.3, the
       fast UGF falls to 794 kHz at ss_hot.
     - serious
     - Input devices stay below an inversion coefficient of 0.05 in fast
       mode, and k is 6.
     - ``ugf_fast`` at every corner, ``cmsweep``
   * - R4
     - Rz of 20 kOhm puts the fast-mode zero next to the fast UGF and breaks
       the two-pole model.
     - serious
     - The sizing search bounds Rz to 6 kOhm to 15 kOhm and chose 15 kOhm.
     - ``pm_*`` rows at every corner, ``model_ugf`` (pending)
   * - R5
     - The budget counted the tail once, so the totals were low by about
       1 uA and 6 uA.
     - serious
     - Budget redone with the tail drawn twice.
     - ``idd_slow``, ``idd_fast`` and the project rows ``idd_*_edges``
   * - R6
     - The floating branches follow the current switch, so the output
       quiescent current moves up to four times across the handover.
     - serious
     - A copy of the N tail is split into the two top fold nodes
       (XMKT, XMKD, XMKL, XMKR), so the branches carry one current at every
       common mode.
     - ``idd_*_edges`` and ``ugf_*_edges``, ``pm_edges``, ``cmsweep``
   * - R7
     - Fold sources in strong inversion leave no headroom under gn at ff_hot
       in fast mode, and the gain collapses.
     - serious
     - The bottom mirror stays below an inversion coefficient of 3 in fast
       mode, and its cascode level does not scale with the mode.
     - ``gain_fast`` at ff_hot, operating-point listing at ff_hot in the
       design notes
   * - R8
     - A 20 um2 P pair and small fold sources give more than the planned
       2 mV of offset.
     - moderate
     - P pair 101 um2, N pair 116 um2 and PMOS fold pair 174 um2. The sizing
       search took the NMOS fold pair down to 32 um2, and the offset sigma
       stays at 1.25 mV at worst.
     - ``offset_sigma`` at every corner
   * - R9
     - The pfet gm/Id is below the nfet's, so a 1:1 switch steps gm across the
       handover, and the handover window is narrow at ss_cold.
     - moderate
     - The switch mirror is 1:1, and the project rows ``ugf_*_edges`` hold
       the UGF with either pair alone. The switch level vref is one N-pair
       Vgs plus about 0.15 V above vss, taken from an unswitched current, so the
       N pair carries at least 94 % of the tail at mid-supply at the four
       corners and the handover lies where both pairs have headroom. This departs from a vref that tracks VDD,
       which would move the handover towards mid-supply at 1.62 V.
     - ``follower_error`` at ss_cold, ``buffer``, ``cmsweep``
   * - S1
     - A mode change with the input at a rail can leave the output latched,
       yet the event passes because the input is still at that rail when its
       window ends. Power-up at a rail is not run.
     - serious
     - Every rail event returns the input to mid-supply and is judged there.
       The ``recover`` bench runs power-up at each rail, and the project row
       ``recovery_from_fast`` repeats every event from fast mode, so each mode
       change runs in both directions at each rail.
     - ``recovery`` and ``recovery_from_fast`` at every corner
