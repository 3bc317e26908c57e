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
     - ``pm_*`` rows at every corner, ``model_ugf``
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

A second review read the plan for the layout, the extraction and the model,
and the first landing's netlists, benches and waveforms. Its findings are
below with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Once the layout key is set, a circuit fault that patches only
       ``netlist/`` leaves the extracted netlist untouched, so the faults check
       fails. A fault that scales Cc or a bias ratio moves the fitted model and
       the transistors together.
     - serious
     - The P-pair fault patches the layout script and the netlist alike and
       carries ``build = "make layout"``. The layout fault (a dummy gate left
       on inn) sits in the analog configuration with ``fails = "lvs"``. The
       model fault, a strap across Rz, changes the loop's shape and fails the
       project row ``model_pm``.
     - faults check of ``signoff/putrailbuffer.toml`` and
       ``signoff/putrail_layout.toml``
   * - L2
     - met4 drawn over a whole MIM couples its plates through the capm in
       Magic's extraction, 4.3 % on each Cc, and the slow UGF at ss_hot had
       10.6 % of margin.
     - moderate
     - Three met4 straps over the via3 rows reach each top plate. The slow UGF
       at ss_hot was raised to 31 % over its limit on the schematic before the
       layout.
     - ``ugf_slow`` at ss_hot on the extracted netlist
   * - L3
     - One wide finger and several narrow ones are different devices in the
       kit's binned models, so a ratio drawn in fingers on one side only moves
       the current.
     - moderate
     - Every device is written with the fingers it is drawn with, each ratio
       is a whole number of equal fingers, and the schematic was signed off
       once in that form before the layout.
     - ``idd_*`` and ``idd_*_edges`` on the extracted netlist, compared with
       the schematic in the design notes
   * - L4
     - A second pole read at three times the UGF puts the model 12.7 % low,
       and an open-loop sweep that stops below the -3 dB point keeps a stale
       measure.
     - moderate
     - The model reads no pole from the phase. gm1, gm2, C1 and Rz come from
       a least-squares fit of the open-loop gain in the specified load from
       ``|A|`` = 10 to 1/2, and the DC gain comes from a sweep from 1 mHz to
       10 mHz that must be flat over its first decade. The bench exits
       non-zero on a failed run or a missing, negative or non-finite
       parameter, and ``tests/test_modelfit.py`` holds it to a computed
       Miller response and to a missing or garbled raw file. That fit band
       contained the UGF, and R4 below replaced it.
     - ``model_ugf`` at every corner in both modes, at most 0.67 % with
       that fit
   * - D1
     - The bias mirror's legs were two equal devices on one gate, which is one
       long device, and no PMOS copy was cascoded.
     - moderate
     - Every NMOS leg of the ibias mirror and every PMOS copy of vbp and of
       the N-tail tracking mirror is a self-cascode with an upper device of
       eight times the W/L of the lower one.
     - the sign-off run of the schematic before the layout, and the tail
       current table in the design notes
   * - D2
     - XMSK, the sink of the PMOS class-AB stack, sat 1 mV above Vdsat at
       ss_cold in fast mode.
     - moderate
     - The stack replicas and the devices that they copy were widened
       together, so the loop's ratios hold and the two Vsg fall. XMSK now has
       97 mV in fast mode and 323 mV in slow mode at ss_cold.
     - ``bench/headroom.sp`` at ss_cold, table in the design notes
   * - M1
     - A two-pole fit from A0 and the -3 dB point into 1 MOhm reads the
       slow UGF 11.6 % high at ss_cold and the fast UGF 7.5 % low at ff_hot,
       because gm2 is only five times the load's conductance and the zero
       lifts the fast loop.
     - serious
     - ``model/putrail.va`` is the Miller structure itself (gm1 into R1 and
       C1, Cc with Rz, gm2 with go2 into the deck's own load), and the
       ``model`` bench fits it from runs of the extracted amplifier at the
       same corner and mode, with nothing read at the UGF. R4 below keeps
       the structure, splits its first node into gp and gn, and predicts
       the UGF within 4.5 % at every corner in both modes.
     - ``model_ugf`` at every corner in both modes, and
       ``tests/test_modelfit.py``
   * - M2
     - With Rz at 15 kOhm the zero lies at or below the UGF in places, so a
       second pole fitted from the phase lag turns negative and the bench
       stops.
     - serious
     - Rz sits in the model's Miller branch and is fitted with gm1, gm2 and
       C1, so no pole is read from the lag. A test fits a computed response
       whose zero lies below its UGF.
     - the ``model`` bench at every corner, and ``tests/test_modelfit.py``
   * - M3
     - A strap across Rz lowers the fast phase margin at tt from 76.5 deg to
       50.3 deg but moves the model's UGF error only to about 13 %, so
       ``model_ugf`` does not catch it.
     - moderate
     - The project row ``model_pm`` holds the model's phase margin at 55 deg
       or more. The fault ``tests/faults/rz_shorted.patch`` draws the strap in
       the layout script and fails that row in fast mode at ss_cold
       (47.0 deg), tt (51.3 deg) and ss_hot (54.8 deg).
     - faults check of ``signoff/putrailbuffer.toml``
   * - L5
     - The P row's tracks were not mirrored, so a common-mode input put
       12.6 fF more onto the bottom fold node bl than onto br, and tl and tr
       were routed differently. No row covered CMRR or PSRR.
     - moderate
     - The P row is mirrored (inp and br against inn and bl, nsw and vref
       outside them), ps couples alike onto both sides, and tl and tr sit on
       either side of one level in each row. The differences are now 0.07 fF
       and 0.14 fF. CMRR and PSRR go into the datasheet.
     - ``make balance`` in ``make check``, and the CMRR and PSRR table in the
       design notes
   * - C1
     - CI took 29 minutes on a clean clone, because the follow bench's DC
       sweep of 264 points took 750 s to 850 s a corner on the extracted
       netlist and the P-pair fault reran it at every corner.
     - serious for CI
     - Under ``ngbehavior=hsa`` every DC point restarted with gmin stepping.
       The follow bench now ramps the input up and down slowly with Gear
       integration and pairs the two ramps, which finds the 5 mV sweep's worst
       figure within 0.75 % at tt and ss_cold in 3 s to 4 s a run in CI. The
       P-pair fault fails the follow bench itself at every corner.
     - the CI time and the bench times in the design notes

A review of the signed-off amplifier found four faults that no locked row
showed, and a later review of the repairs added two points to them (V2 and
V4). The rows below use the numbers of that review, so R1 to R4 here are not
the plan's R1 to R4 above.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With no current into ibias every bias node dies, gp and gn float near
       mid-supply and the output pair conducts from vdd to vss: 248 uA at tt,
       776 uA at ff_hot and 31 uA at ss_cold on the schematic.
     - serious
     - ``putrail_biasdet`` senses the ibias net with a small NMOS copy
       against a mirrored leakage current, and two inverters drive clamps
       that hold gp and vabp at vdd and gn and vabn at vss while the bias is
       absent. Removing ibias is the power-down. The recovery bench gains a
       bias arriving 200 us after vdd and a bias removed for 2 ms while the
       amplifier runs.
     - project row ``idd_off`` in both modes at every corner, the late-bias
       and bias-restored events of ``recovery`` and ``recovery_from_fast``,
       and the fault ``tests/faults/clamp_phase_swapped.patch`` (the PMOS
       clamps driven from the wrong inverter), which fails ``idd_off``
   * - V2
     - An NMOS with its gate at vdd is no leaker (microamps even at W 0.42 um
       L 8 um), so a detector built on it never releases.
     - serious
     - The leaker is an NMOS with its gate on its source (W 100 um,
       L 0.15 um), whose current reaches the sense node through a 1:4 PMOS
       mirror. With the bias flowing, the ibias copy can sink 124 nA to
       320 nA against at most 9.6 nA from the mirror (schematic, every
       corner).
     - ``idd_off`` and the recovery events above, and ``bench/biasdet.sp``
       for the release level and the detection time
   * - R2
     - The slow-mode current reached 9.54 uA at ff_hot (11.6 uA with the
       input at 0.15 V), because the floating PMOS XMAP (L 0.15 um, Vds
       0.94 V) needed 80 mV less Vsg than its diode replica XMS2.
     - serious
     - XMAP, XMS2 and the floating source XMFP are at L 0.18 um, where the
       drain bias moves Vsg by a fifth as much, with XMS2 and XMAP widened to
       keep the PMOS stack's headroom at ss_cold. XMT1 has a dummy beside it
       in the layout.
     - project rows ``idd_slow_corners`` and ``idd_fast_corners`` at every
       corner with the input at 0.15 V, mid-supply and VDD minus 0.15 V, the
       crossings, and the datasheet's branch table
   * - R3
     - Slow-mode PSRR from vdd is about 16 dB at 100 kHz, because Ccp holds gp
       to out and the supply ripple appears across the Vsg of the output
       PMOS.
     - moderate
     - None. Miller compensation through a cascode would remove the path,
       but it replaces the Miller compensation that the specification names.
       The datasheet states the figure and its cause and asks for a clean
       supply above a few kHz.
     - the datasheet's PSRR rows (``bench/psrr.sp``)
   * - R4
     - ``model_ugf`` was a fit residual, since the fit band contained the
       UGF, and the model had no dependence on the input common mode, so its
       UGF was 14 % to 19 % off with the input near a rail.
     - serious
     - The model bench takes Rz and Cc from the kit's devices in the netlist
       under test, the output stage from the output admittance, and gm1 and
       the summing stage's lag from the loop gain above ``|A|`` = 3 at seven
       input levels, so the UGF and the phase margin are predictions.
     - ``model_ugf``, ``model_pm`` and the project row ``model_ugf_edges`` at
       every corner in both modes, ``make model-cases``, and
       ``tests/test_modelfit.py``
   * - V4
     - A strap across Rz leaves the resistor in the extracted netlist with
       both terminals on out, so a model that reads Rz from its length alone
       misses the fault.
     - moderate
     - Rz is zero where the extraction shows both terminals on one net.
     - the Rz fault (``tests/faults/rz_shorted.patch``) failing ``model_pm``

The plan of the chopper-stabilised variant was reviewed twice, once with the
repairs above (V1 to V5, of which V2 and V4 are above) and once after the bias
detector and the model were built (F1 to F4). The variant's rows hold at tt
alone until its corners are closed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With the fold nodes both the sources' drains and the cascodes' sources,
       a chopper can only sit between the pairs and the summing stage, so the
       bottom mirror, the N-tail copies and the top fold sources stay
       unchopped: 273 nV/rtHz folded at 1 kHz and about 1.1 mV of offset
       sigma that no loop sees.
     - serious
     - ``putrail_summing`` has ports for its cascodes' sources, which
       ``putrail`` ties to the fold nodes and ``putrail_chop`` joins through
       CH2 and CH3. The cascodes' mismatch, left unchopped, was then the
       largest residual offset, so the variant passes cascodes of 64 um by
       2 um.
     - ``chop_noise_1k`` (147 nV/rtHz), ``chop_noise_ecg`` and
       ``chop_offset_sigma`` (6.7 uV) at tt, and ``putrail``'s sign-off and
       LVS on the split stage
   * - V3
     - With clk held, the ripple loop's demodulator stands still and its sense
       stage's offset ramps the correction to its limit, 5.3 mV at the input
       with a 1-sigma offset of the same sign.
     - serious
     - The loop integrates only in a window from about 4 us to 15.5 us after
       each clk edge, which ``putrail_clkdet`` times from the non-overlap gaps,
       so a stopped clock leaves the correction held, and the correction is
       zero in fast mode.
     - ``chop_drift`` (0.64 uV over 2 ms in either level) and ``chop_recovery``
       events 10 and 11
   * - V5
     - A residual-offset run of the extracted amplifier takes about 30 s, so
       30 samples at four corners would add about 8 minutes to CI.
     - moderate
     - 30 samples at tt on the schematic, each run started from a standing
       operating point with the integrator preset to null its offset, and
       averaged over four whole periods. The other corners come with the
       drawn variant.
     - the variant's bench times in the design notes (9.5 s to 16 s a run)
   * - F1
     - A clock detector timed by an off-biased leaker sees a stop only after
       0.9 ms to 4.3 ms at ss_cold, because the leaker's current spreads 130
       to 910 times over the corners.
     - serious
     - The timers are MIM nodes recharged in every non-overlap gap and
       discharged by nanoamps copied from the ibias diode. A detector that
       opened the loop after a stop still let it integrate its own offset for
       38 us (1271 uV at the input), so the loop now integrates only inside a
       window after each edge and needs no detection at all.
     - ``chop_drift`` at tt, 0.64 uV, and its attempts in the design notes
   * - F2
     - The recovery bench judged every event with the input back at
       mid-supply, where the load's resistor takes a clamped output, so an
       amplifier whose detector never releases counted 0 stuck events.
     - serious
     - Every event is judged with the input at 0.3 VDD or 0.7 VDD, on the
       side away from the rail it came from.
     - ``recovery`` and ``recovery_from_fast`` at every corner, and the fault
       ``tests/faults/bias_copy_grounded.patch`` (XMCN's gate on vss), which
       fails ``recovery`` with 11 stuck events
   * - F3
     - With the SAR's conversions synchronous with clk, every kick lands in
       one phase and the ripple loop nulls it by adding 0.22 mV to 0.45 mV of
       real offset.
     - moderate
     - The conversion period is an odd number of half chop periods, so
       consecutive kicks fall in opposite phases, and the SAR tracks after the
       loop's window. The bench runs each of two such conversions alone and
       reports the sum of their changes of the correction, times 500,
       referred to the input. The two changes differ (+90 uV and -19 uV of
       c1 - c2), so the row was missed on the windowed loop. The sampled
       loop (W1) and the settled measure (W6) replaced both.
     - ``chop_kick_offset`` and ``chop_sample_error`` at every corner, as W6
       gives them
   * - F4
     - The variant's stuck events as one transient would run 2 to 3.7
       minutes.
     - moderate
     - One event a run of ``chop_recover``, each from the standing operating
       point or a power-up, with clk held where it is not under test.
     - ``chop_recovery``, 11 runs at each corner
   * - W1
     - The ripple loop's window ended at an absolute time, a MIM node
       discharged by an ibias copy to an inverter's trip, so its end moved
       from 11.9 us (ff_hot, 1.62 V) to past the next edge (ss_hot), across
       the SAR's tracking from 16 us, and at ss_cold it also opened for about
       2 ns after every edge.
     - serious
     - The loop samples the error at the clk edges and moves its charge only
       in a transfer pulse after each edge, from a held sample. The SAR tracks
       from 6 us to 14 us after an edge, between the end of the transfer and
       the next sample, so a kick has settled before the loop sees the output.
     - ``chop_timing`` (margin to tracking and from tracking to the next
       sample, at least 1 us) and ``chop_gap_windows`` (no transfer in a
       non-overlap gap), at every corner with vdd at 1.62 V and 1.98 V
   * - W2
     - Every bench that judged the loop preset its correction, so no row saw
       the loop itself, and with the window tied off the offset and ripple rows
       still passed.
     - serious
     - No bench that judges the loop presets, forces or holds a node of it.
       Only the noise bench holds the integrator, at the levels of its own
       run from power-up, for its .noise operating point. The offset,
       ripple, sampling, drift and start-up benches run from power-up with clk
       running and judge after the loop's own settling. A bench current drawn
       from tl stands for a three-sigma offset where a row needs one.
     - ``chop_startup_ripple`` and the fault
       ``tests/faults/chop_integrator_open.patch`` (the transfer switches'
       gates tied off), which fails it
   * - W3
     - The loop did not settle by itself. Its sense chain was AC-coupled
       through pseudo-resistors of milliseconds to seconds, so a power-up left
       335 mV across it and the transconductor saturated for milliseconds,
       with 5 mV to 20 mV of ripple on out.
     - serious
     - The sense nodes and the second stage's inputs are shorted at every
       clk edge, before the choppers move, so nothing holds a difference for
       longer than one half period. A floating integrator with
       small capacitors to vss keeps the common mode within the first 100 us.
     - ``chop_startup_ripple`` and ``chop_startup_mean`` at every corner, from
       power-up and after a change from fast to slow mode
   * - W4
     - The folded noise rows failed at the hot corners, the noise bench left
       the correction pair off, and the fold treated every device as chopped.
     - serious
     - The tail is 6.5 master units and the top fold sources 3.5, the bottom
       mirror is 4 um by 8 um, the noise bench runs the loop before its
       operating point, and ``chopnoise`` folds only the devices between the
       choppers, adding the rest unfolded from ngspice's per-device output.
     - ``chop_noise_1k`` and ``chop_noise_ecg`` at every corner, and the
       folding tests in ``tests/test_chopnoise.py``
   * - W5
     - The offset row judged the spread about the mean, and the mean itself
       was held to nothing.
     - moderate
     - A row on every sample's offset magnitude.
     - ``chop_offset_worst`` (30 samples at tt) and
       ``chop_offset_worst_corners`` (10 at each other corner)
   * - W6
     - The kick row multiplied one conversion's change of the correction by
       500, as if each change were held.
     - moderate
     - Conversions five half periods apart run from the loop's own settled
       state until it settles again. The mean of the held samples over whole
       pairs is compared with the output at the same instants without
       conversions.
     - ``chop_kick_offset`` and ``chop_sample_error`` at every corner
   * - W7
     - With the input at mid-supply before the supply rises, the loop does
       not settle at ss_cold with mismatch, against the README's claim.
     - moderate
     - The README names the start that settles.
     - none, documents only
   * - W8
     - At ff, low passives, 0 C and 1.62 V, which no corner ran, the
       variant's phase margin was 48.1 deg.
     - serious
     - Miller capacitors of 2.45 pF and Rz of 19.4 kOhm.
     - ``chop_pm_cold`` and ``make crossings-chop``
