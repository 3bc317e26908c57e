Design notes
============

Each entry records a failure met while the amplifier was designed, with its
cause and the fix that went in. Figures come from ngspice operating points and
AC runs of the schematic unless an entry says otherwise.

Floating source of the mirror branch in triode
----------------------------------------------

The first cut copied the class-AB pair (a PMOS and an NMOS) into the mirror
branch. The bottom mirror takes its gate from the foot of that floating source,
so the foot sits at the mirror's own Vgs (0.48 V at tt) instead of at gn
(0.63 V). The NMOS half was then driven hard into triode and the PMOS half was
off, so the branch had no level shift. The mirror branch now holds a single
PMOS (XMFP, twice the width of XMAP) biased from vabp, which places its top at
the level of gp and leaves the bottom cascodes matched.

Level references moved with the mode
------------------------------------

vref, vbnc and vbpc first came from starved diodes fed by the switched master
current. In fast mode those diodes entered strong inversion and the levels rose
by up to 0.2 V. At ss_cold in fast mode the current switch then moved to
mid-supply, where both pairs conducted, and the top fold sources fell to 0.1 V
across them. The three references now run from 100 nA legs of the ibias mirror
that the mode pin does not switch.

Kit model failure on a long narrow nfet
---------------------------------------

A single nfet_01v8 of W 0.42 um and L 20 um aborts the operating point at the
ss corner, because its model bin has a negative Pclm. The starved diodes are
each split into two L 8 um devices in series.

DIBL of the L 0.15 um output PMOS
---------------------------------

With the output PMOS and its stack replica at L 0.15 um, the output device's
drain-induced barrier lowering raised its current whenever its Vds exceeded the
replica's. On the hand-sized netlist the idle current of the output pair in
slow mode reached 18.8 uA at ff_hot (2.5 uA at tt), and with out at 0.15 V the
PMOS, which should carry the minimum current, carried 7 uA. The output PMOS
and its replica XMS1 moved to L 0.2 um. On the same netlist the output idle
current in slow mode fell to 2.1 uA at tt and 6.2 uA at ff_hot, and the
minimum current with out at 0.15 V to 1.7 uA. The floating PMOS and its replica
stay at L 0.15 um, because the PMOS stack has no headroom left at ss_cold in
fast mode.

Narrow-finger loss in the ibias mirror
--------------------------------------

A 0.8 um leg mirrored from a 4 um diode gave 0.183 of the input current
instead of 0.2. The diode and the fast leg are now 2 um fingers, and the slow
leg is one finger widened to 2.2 um, so the master is 100 nA in slow mode and
600 nA in fast mode.

Short-channel P pair against the current switch
-----------------------------------------------

With the P pair and the switch at L 0.15 um, the pair's larger Vds lowered its
threshold against the switch, and at ss_cold in fast mode the P pair still
carried 12 % of the tail at mid-supply. The P pair moved to L 0.25 um (the
sizing search later took it to 0.35 um) and the switch got twice its width,
which left 0.5 nA in the P pair at mid-supply at tt.

Sizing at the edges of its box
------------------------------

The search of the sizing flow first minimised the supply current alone. Its
winner met every limit with 4 % to spare on the slow UGF at ss_hot, which
leaves nothing for layout parasitics. The merit now also credits the worst
margin of each lower limit up to 15 %, and the winner reaches 166 kHz against
150 kHz. It still sits at the edges of its box for the Miller capacitors
(1.5 pF each), Rz (15 kOhm), the P-pair length (0.35 um) and the tail and
stack currents, because less current is always cheaper there. The bottom
mirror came down to 32 um2 of gate area against the 63 um2 planned for
offset, and the offset sigma is 1.25 mV at worst. The smaller devices raised
the slow-mode noise at 1 kHz from 247 nV/rtHz to 333 nV/rtHz at tt, which
misses the stretch row (see the pending list).

Loop break lost by the sparse solver
------------------------------------

With the 1e9 H and 1 F loop break, the default sparse solver returned a false
crossing near 10 kHz with a phase margin near 0 deg at ss_hot and ff_hot. The
loop, cmsweep and sizing decks use KLU, which agrees with the sparse solver
on a 1 mF break within 0.4 %. The noise bench keeps the sparse solver,
because ngspice refuses .noise under KLU.

KLU later failed the other way. After the class-AB loop lengths changed and
the bias detector was drawn, the operating point of the extracted amplifier
under KLU failed at ss_cold in both modes (dynamic and true gmin stepping and
source stepping all failed). ngspice then fell back to a transient operating
point, in which the 1e9 H break holds the loop open, and the loop bench read a
UGF of 27 Hz. Plain Newton had never converged for this amplifier (every loop
run of the signed-off schematic needed gmin stepping), so the margin was thin.
The sparse solver finds the same operating points with gmin stepping. The
loop, cmsweep and cmcurve benches now use it with a 1 mF break capacitor,
which gives the KLU figures within 0.1 % where KLU converges (320.69 kHz and
97.38 deg against 320.70 kHz and 97.37 deg at tt in slow mode with the input
at 0.15 V). With a 1 F break the sparse solver was off by up to 3.6 deg in
phase margin at the 0.15 V edge.

Common-mode sweep at the rails
------------------------------

A follower cannot bring out to 0 V or VDD into the 100 kOhm load, so at
those two input levels the loop gain never reached unity and the sweep read
100 %. The cmsweep bench now shifts the level in the loop break, so out stays
at mid-supply while the inputs see every common mode from 0 V to VDD.

Schematic prepared for drawing
------------------------------

Three changes went in before the layout, each checked with the loop and idle
benches at the four corners and then with one sign-off run of the schematic.

The bias mirror is cascoded. Every NMOS leg of the ibias mirror is a
self-cascode, a lower device of 2 um fingers at L 4 um under an upper device of
2 um fingers at L 0.5 um with eight times its W/L. Every PMOS copy of vbp (the
master diode, the P tail, the top fold sources, the class-AB NMOS stack source
and the vbn generator) and the N-tail tracking copies are self-cascodes of
4 um fingers, L 4 um under L 0.5 um. A cascode with its own gate bias was not
used, because the P tail and the top fold sources have about 0.3 V of headroom
at ss_cold in fast mode. The P tail current at tt moved as below, from
operating points of the follower at mid-supply (``bench/headroom.sp`` with
``--at vdd=1.62,1.98``, on the schematic before and after).

.. list-table::
   :header-rows: 1

   * - Mode
     - Before, 1.62 V
     - Before, 1.98 V
     - After, 1.62 V
     - After, 1.98 V
   * - slow
     - 421 nA
     - 435 nA
     - 503 nA
     - 514 nA
   * - fast
     - 2.31 uA
     - 2.40 uA
     - 3.00 uA
     - 3.07 uA

The tail went from four to five master units in the same change, so the
figures after are 25 % higher by design. The change over supply is 3.3 % slow
and 3.5 % fast before and 2.2 % and 2.3 % after.

Every device is written with the fingers that it will be drawn with, and each
ratio is a whole number of equal fingers. The slow master leg lost its 2.2 um
compensation and is one finger of the five-finger ibias diode. Writing the
N pair in 7.25 um fingers instead of one 116 um device lowered the slow UGF at
ss_hot from 166 kHz to 151 kHz, because the model's narrow bin gives the pair
less gm at the same current.

The slow UGF and XMSK's headroom were then won back from the idle-current
margin. The P tail went to five master units, and the output pair to 39
fingers of 2 um (PMOS) and six of 3.3 um (NMOS), so the replica ratios became
6.5 and 6 and the output quiescent current rose by about half. XMS1 doubled to
six fingers with the output PMOS, and XMS2 and XMAP doubled to four fingers
(XMFP to eight), which keeps the translinear loop's ratio and lowers the two
Vsg of the PMOS stack. XMSK then had 97 mV above Vdsat at ss_cold in fast mode
(Vds 0.155 V, Vdsat 0.058 V), where it had 1 mV, and 323 mV in slow mode. The
crossings below then moved the Miller capacitors and the output pair once more.

Phase margin at the slow and cold crossing
------------------------------------------

The first run of ``make crossings`` missed the phase margin in fast mode at
ss, 1.62 V, 0 C with low passives, 54.4 deg against 55 deg. Low Cc raises the
UGF against the output pole, and low Rz moves the zero away from it, so the
margin fell 14 deg from the ss_cold corner with high passives. Cc went from
1.5 pF to 1.7 pF each (MIM side 29.2 um), and the output pair to 52 fingers
(PMOS) and eight fingers (NMOS), so the replica ratios are 8.7 and 8 and the
output pole rises with the quiescent current. Rz stayed at 15 kOhm, because a
larger Rz moves the fast-mode zero towards the UGF. The crossing then reads
65.8 deg, and the phase margin row is kept in the crossings configuration.

On the schematic after both changes (sign-off run of this revision), the slow
UGF at ss_hot is 197 kHz, 31 % over its limit, the supply current at tt is
4.78 uA slow and 22.8 uA fast (60 % and 57 % of the limits), and the worst
phase margin is 69.2 deg (ss_cold, slow).

Crossings
---------

``make crossings`` runs ``crossings/putrail_crossings.toml`` with the idle,
loop, follow and recover benches in both modes, at three corners that the
sign-off corners do not cover. The supply current is printed there as a
stretch row, because it is specified at tt alone. The first table is the run
that closed the corners before drawing, on the schematic with its estimated
wire loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.62 V, 70 C, low passives
     - ss, 1.62 V, 0 C, low passives
     - ff, 1.98 V, 70 C, high passives
     - Limit
   * - Supply current, slow (uA)
     - 6.10
     - 3.74
     - 9.59
     - 8 at tt
   * - Supply current, fast (uA)
     - 25.0
     - 19.4
     - 34.7
     - 40 at tt
   * - UGF, slow (kHz)
     - 289
     - 271
     - 252
     - 150
   * - UGF, fast (kHz)
     - 1712
     - 1756
     - 1686
     - 800
   * - Phase margin, slow and fast (deg)
     - 75.2 and 78.7
     - 63.3 and 65.8
     - 84.6 and 102.3
     - 55
   * - Follower error, slow and fast (mV)
     - 0.018 and 0.050
     - 0.010 and 0.039
     - 0.026 and 0.025
     - 5
   * - Stuck events, slow and fast
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - 0

Every row is met but the slow supply current at ff, 1.98 V, 70 C with high
passives, 9.59 uA, which no limit covers. The first run's phase margin miss is
the entry above.

Once the layout existed, the configuration took the layout key, and the same
run on the extracted netlist of the mirrored input rows gives the table below. Every row is still met.
The phase margin at ss, 0 C with low passives falls to 59.4 deg (slow), which
is the least margin of any corner, for the reason given under Schematic
against extracted. The slow supply current at ff, 1.98 V, 70 C with high
passives is 9.54 uA.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.62 V, 70 C, low passives
     - ss, 1.62 V, 0 C, low passives
     - ff, 1.98 V, 70 C, high passives
     - Limit
   * - Supply current, slow (uA)
     - 6.03
     - 3.84
     - 9.54
     - 8 at tt
   * - Supply current, fast (uA)
     - 25.2
     - 19.3
     - 35.0
     - 40 at tt
   * - UGF, slow (kHz)
     - 275
     - 273
     - 241
     - 150
   * - UGF, fast (kHz)
     - 1678
     - 1706
     - 1657
     - 800
   * - Phase margin, slow and fast (deg)
     - 71.8 and 74.0
     - 59.4 and 60.7
     - 81.6 and 97.9
     - 55
   * - Follower error, slow and fast (mV)
     - 0.019 and 0.053
     - 0.010 and 0.036
     - 0.027 and 0.026
     - 5
   * - Stuck events, slow and fast
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - 0

After the class-AB repair and the bias detector, the supply current is held
at every corner as well, so the crossings' current rows became binding, with
the input at 0.15 V, mid-supply and VDD minus 0.15 V, and a row for the
supply current without bias joined them. The run of ``make crossings`` on the
extracted layout of this revision passed every row (SIGNOFF PASS, 112 s on
5 cores). The current rows give the worst of the three input levels.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.62 V, 70 C, low passives
     - ss, 1.62 V, 0 C, low passives
     - ff, 1.98 V, 70 C, high passives
     - Limit
   * - Supply current, slow (uA)
     - 4.97
     - 3.94
     - 6.29
     - 8
   * - Supply current, fast (uA)
     - 24.2
     - 20.0
     - 28.2
     - 40
   * - Supply current without bias, slow and fast (nA)
     - 4.69 and 4.83
     - 0.88 and 1.04
     - 6.42 and 6.57
     - 100
   * - UGF, slow (kHz)
     - 260
     - 280
     - 228
     - 150
   * - UGF, fast (kHz)
     - 1644
     - 1770
     - 1579
     - 800
   * - Phase margin, slow and fast (deg)
     - 67.7 and 71.3
     - 60.1 and 62.8
     - 76.4 and 91.4
     - 55
   * - Follower error, slow and fast (mV)
     - 0.017 and 0.060
     - 0.010 and 0.032
     - 0.022 and 0.027
     - 5
   * - Stuck events, slow and fast
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - 0

Follower error from a slow ramp
-------------------------------

The follow bench first took the follower error from a DC sweep of 264 points,
which cost 383 s at tt on the extracted netlist (``signoff sim`` on an idle
machine) and up to 850 s a corner inside a full sign-off run. Under
``ngbehavior=hsa``, which the sign-off sets, plain Newton never converges from
the previous sweep point, so every point restarts with dynamic gmin stepping
and takes about 860 iterations. The same happens when a source that changes
nothing is swept, and the schematic behaves alike (about 400 iterations a
point), so the cause is the simulator mode and not the wiring. Without hsa the
sweep converges in a few iterations a point, but the sign-off cannot run
without it. A transient converges in two or three iterations a step, so the
bench now ramps the input from 0.15 V to VDD minus 0.15 V over 0.2 s and back
down, and pairs each level on the way up with the same level on the way down.
The mean of the two errors is the static error, and half their difference is
the lag of the ramp (4 uV at tt).

Two failures were met on the way. With the default trapezoidal rule the error
alternated between +0.2 mV and -0.17 mV from one 0.76 ms step to the next,
which is the rule's ringing on a stiff loop, so the bench integrates with Gear.
The ramp first started and ended at the edges of the range, where the lag of
the rising ramp has not built up yet while that of the falling ramp has, so
the end points read 17 % high. The ramps now run two levels past each end.

The table compares the two methods on the extracted netlist in slow mode, at
1.8 V for tt and 1.62 V for ss_cold. The DC figures come from the old deck run directly in ngspice with
the corner's model sections, and the ramp figures from the new deck.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC sweep, 5 mV steps (mV)
     - Ramp (mV)
     - Difference
     - Time, DC and ramp (s)
   * - tt
     - 0.011738
     - 0.011662
     - -0.65 %
     - 383 and 7
   * - ss_cold
     - 0.009969
     - 0.009894
     - -0.75 %
     - 479 and 8

Operating regions at ss_cold and ff_hot
---------------------------------------

The table lists every device within 50 mV of Vdsat, from ngspice operating
points of ``bench/headroom.sp`` (``signoff sim`` with ``--at mode=0,1 --at
cm=-1,0,1``) on the schematic of this revision at ss_cold and ff_hot, with the input at
0.15 V, mid-supply and VDD minus 0.15 V. The lower devices of the self-cascodes
(XMIB, XMSB, XMFB, XMUB, XMCB, the lower halves of the starved diodes XMPQ and
XMNQ) and the closed switch XMSW run in triode by design and are left out.

.. list-table::
   :header-rows: 1

   * - Corner, mode, input
     - Device
     - Vds (V)
     - Vdsat (V)
     - Note
   * - ss_cold, fast, mid-supply and VDD - 0.15 V
     - XIN.XMPTC, tail cascode
     - 0.031 to 0.033
     - 0.051
     - In triode. The lower device keeps 40 mV and holds the tail current
   * - ss_cold, fast, mid-supply and VDD - 0.15 V
     - XSUM.XMKLC and XMKRC, N-tail copy cascodes
     - 0.068
     - 0.057
     - 10 mV, saturated
   * - ss_cold, fast, every input
     - XSUM.XMTLC and XMTRC, top fold cascodes
     - 0.072 to 0.074
     - 0.049
     - 23 mV to 25 mV
   * - ss_cold, both modes, 0.15 V
     - XSUM.XMKD, XMKL, XMKR, N-tail copies
     - 0.078
     - 0.037
     - 41 mV, with no current because the N pair is off
   * - ss_cold, fast, 0.15 V and mid-supply
     - XSUM.XMBL and XMBR, bottom mirror
     - 0.133
     - 0.084 to 0.106
     - 28 mV at 0.15 V, where the P pair adds its tail
   * - ff_hot, both modes, 0.15 V
     - XIN.XMN6, switch mirror diode
     - 0.024 (slow), 0.084 (fast)
     - 0.044
     - No current, because the switch is off with the input at 0.15 V
   * - ff_hot, fast, every input
     - XSUM.XMBL and XMBR, bottom mirror
     - 0.137 to 0.139
     - 0.102 to 0.132
     - 7 mV at 0.15 V. The fast-mode gain at ff_hot is 98.4 dB
   * - ff_hot, fast, mid-supply and VDD - 0.15 V
     - XSUM.XMKLC and XMKRC
     - 0.089 to 0.091
     - 0.069
     - 20 mV to 22 mV
   * - ff_hot, fast, every input
     - XSUM.XMTLC and XMTRC
     - 0.096 to 0.099
     - 0.059
     - 38 mV to 40 mV

Layout
------

``layout/putrail.py`` draws the amplifier as rows of finger strips, each with
its nets on met1 tracks above and below it and its body tap on the outside.
A net that leaves its row runs on a met2 slot of its own in the band at the
left, so no two slots can touch. The short rows sit beside the Miller
capacitors and Rz, and the long PMOS rows span the top. Two points depart from the floorplan of the plan. Each self-cascoded copy of
vbp and of kd is one strip, a lower run and an upper run that share the
internal node, so the copies are not interdigitated with each other. They
share one finger width, one orientation and one row, and interdigitating them
would need a track for every internal node. The body taps are strips along
each row, below an NMOS row and above a PMOS row, instead of closed rings.

These failures were met while the script was written, each in ``signoff run
signoff/putrail_layout.toml --only drc,lvs``:

- Two nets of one strip on one shared track level shorted ys to fsw. The row
  now refuses a shared level whose nets meet in one strip.
- The body net was drawn both as a track and as the tap strip, so the n-well
  of a test row floated. The body net now takes the tap strip alone, and the
  sources reach it through their li columns.
- The two gate straps of the output strip were contacted at the same end, and
  the li drop from the gp strap crossed the contact of the s1 strap, which
  shorted gp to s1. A strip with two straps now contacts the upper one at its
  right end.
- Dummies were tied on their strap's side while the neighbouring column ran
  to the other side, which left four dummy gates floating in the P input row.
  A dummy is now tied on the side of its net's track.
- At L 0.35 um the dummy tie's li came 0.07 um from the next column of the
  same net (li.3). The tie now spans both of its diffusion columns.
- Neighbouring rows on vdd had their n-wells 1 um apart (nwell.2a), and the
  wells are now merged between them.
- The first floorplan took 24996 um2. The slot pitch went from 0.8 um to
  0.6 um, and the rows were reordered so that the six short rows sit beside
  the capacitors, which gives 18390 um2.
- The analog configuration ended in an error with the area row alone, because
  signoff needs a row that a bench measures on a drawn block. The follower's
  phase margin on the loop bench is that row.

The bias detector and the repaired class-AB loop went into the same script.
The detector's NMOS strips follow the class-AB devices in the bottom row and
its PMOS strips follow the output PMOS in the row above the input rows, both
starting at x = 69 um, so that each of its four own nets (leak, sense,
release, clamp) joins its other half on a met2 riser between the two rows
and needs no slot in the band. ibias, gn, gp, vabp and vabn reach the rows on
tracks that the existing slots take. The floating row draws XMS2, XMAP and
XMFP at L 0.18 um with 8, 9 and 18 fingers, and a poly dummy now sits beside
XMT1 at the end of the output NMOS strip, as the input pairs' dummies do. The
cell grew from 18718 um2 to 19255 um2 (138.0 um x 139.5 um), because the two
rows took three and three more track levels. DRC and LVS passed at the first
run of ``signoff run signoff/putrail_layout.toml --only drc,lvs``.

Symmetric input rows
--------------------

In the first layout the P row's tracks were not mirrored, and a common-mode
input coupled 12.6 fF more onto the bottom fold node bl than onto br. The rows
are now mirrored. inp and br lie against inn and bl, with nsw and vref outside
them, and tl and tr sit on either side of one level in the fold row and in the
tracking row. ``make balance`` extracts the cell and prints the coupling from
inp and inn onto each fold node with ``layout/balance.py``, and ``make check``
fails when a difference exceeds 2 fF.

.. list-table::
   :header-rows: 1

   * - Coupling from inp and inn (fF)
     - Before
     - After
   * - bl minus br
     - +12.59
     - +0.07
   * - tl minus tr
     - +0.04
     - -0.14
   * - ps onto bl minus onto br
     - +16.26
     - -0.42

The hand estimate had blamed the input imbalance for a CMRR near 59 dB at
100 kHz, but the fix barely moved CMRR. On the first layout the tail node ps,
which follows the input, coupled 16.3 fF more onto bl and partly cancelled the
input imbalance. Removing only the input imbalance lowered CMRR to 53.0 dB, so
ps now alternates its columns between the tap strip and a track of its own
below the row and couples alike onto both sides. Both figures are set by the
circuit, as the schematic without wiring shows. The table gives CMRR and PSRR
at tt and mid-supply from ``signoff sim signoff/putrailbuffer.toml cmrr`` and
``psrr`` with ``--corner tt``, on the extracted netlist before and after, and
on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure (dB)
     - Slow, 100 Hz
     - Slow, 100 kHz
     - Fast, 100 Hz
     - Fast, 100 kHz
   * - CMRR, extracted before
     - 124.9
     - 54.9
     - 108.8
     - 81.3
   * - CMRR, extracted after
     - 126.0
     - 55.2
     - 108.8
     - 81.1
   * - CMRR, schematic
     - 125.3
     - 57.3
     - 108.8
     - 83.3
   * - PSRR, extracted before
     - 75.7
     - 15.8
     - 89.3
     - 30.5
   * - PSRR, extracted after
     - 75.7
     - 15.8
     - 89.4
     - 30.6
   * - PSRR, schematic
     - 75.9
     - 16.0
     - 89.5
     - 30.8

In slow mode the loop gain at 100 kHz is only about 8 dB, so the supply
reaches the output through the Miller capacitors almost unattenuated. tl and
tr still differ by 5.2 fF towards the nets that follow vdd, through the
internal nodes of the self-cascodes, which moved PSRR by 0.1 dB at most. The
mode pin stays static in the PSRR bench and does not ripple with vdd.

Three failures were met on the way. The body net of a row could take no track,
so the columns of ps rose to the tap strip and crossed only the upper tracks.
A body net may now take one level on the side away from its tap strip and
alternate its columns between the two. The fault patches applied with fuzz
after the P row changed, and were regenerated. The offset sigma moved from
1.26 mV to 1.36 mV in slow mode at tt, although the draws are seeded, because
the seeded draws fall on other devices once the extracted instance order
changes.

Model fit
---------

The ``model`` bench predicts the loop of ``model/putrail.va`` at each corner
and mode rather than fitting it. Cc is the kit's MIM capacitance at the
corner plus the extracted wiring across the plates, and Rz is the kit's
res_high_po at the corner, simulated alone with its terminals at mid-supply
(14.98 kOhm at tt). One Rz serves both modes. Where the extraction shows both
terminals of the resistor on one net, as the strap of the Rz fault leaves it,
Rz is 0 Ohm.

The model keeps gp and gn apart, as the amplifier does. Each node carries
half of Cc to x, half of R1 and half of C1, and x joins out through Rz. gp
drives the output PMOS and gn the output NMOS. The floating class-AB pair
joins the two nodes: XMAP's current grows with gp and XMAN's falls with gn,
and the fold supplies their sum. In weak inversion each floating device
keeps a fixed product of currents with its own output device, so the pair
conducts gf p from gp and gf q from gn, and the output stage has gm2 / 2p
on gp and gm2 / 2q on gn. At mid-supply p and q are 1. When out sinks, q
falls towards 0 and p rises, so gn drives out almost alone while XMAN
starves. The P pair's current enters gn alone (br directly and bl through
the bottom mirror), while the N pair feeds gp through tr and gn through the
mirror, so gp takes half of the input current once the current switch has
handed the tail to the N pair past the high knee, and none below it. With
gf large the two nodes move together, and the model is the single-node
Miller amplifier that it was before.

The output stage comes from the output admittance, which is run with 1 A of
AC into out and the input held, right after the loop gain in the same deck.
The break at inn still returns a little of out at the lowest frequencies, so
the loop gain of the same level takes that share out. go2 is the admittance's
real part at 1 mHz. gm2, C1 and the output's own capacitance Cout are fitted
to the admittance between ``|A|`` = 30 and a hundred times the frequency of
``|A|`` = 3. At mid-supply both nodes see the same drive, so gf does not enter
this fit. The band must reach that far because in slow mode gm2 Rz is close
to 1, so C1 cancels from the admittance's slope and shows only as the
roll-off near 10 MHz. The admittance at 0.3 V from each rail gives gm2 while
the output sinks or sources the load's current there, and the two values give
isink and isource, the scales of the class-AB law on each side.

gm1, a lag of the summing stage (a pole in the input stage's path, an
internal RC node of the model) and gf are then fitted to the transistors'
loop gain between ``|A|`` = 100 and ``|A|`` = 3 only, at seven input levels (0.3 V,
0.45 V, 0.65 V from each rail and mid-supply) at once. Each has a mid-supply
value and a plateau near each rail, blended by a logistic of width 0.1 V at
a fitted knee from each rail. The fit starts gf at three values and keeps
the best, because the low edge's response is not monotonic in gf. The UGF,
the phase margin, the figures at 0.15 V and VDD - 0.15 V and every heavier
load are predictions.

.. list-table:: Model at tt against the extracted transistors
   :header-rows: 1

   * - Case
     - UGF, transistors and model (kHz)
     - PM, transistors and model (deg)
     - UGF error (%)
   * - slow, 10 pF, 0.9 V
     - 258.2, 253.9
     - 67.9, 68.3
     - -1.7
   * - slow, 20 pF, 0.9 V
     - 244.1, 240.7
     - 58.3, 58.7
     - -1.4
   * - slow, 50 pF, 0.9 V
     - 201.0, 199.3
     - 42.0, 42.3
     - -0.9
   * - slow, 10 pF, 0.15 V
     - 320.7, 331.8
     - 97.4, 98.1
     - +3.5
   * - slow, 10 pF, 1.65 V
     - 323.7, 312.8
     - 76.9, 76.9
     - -3.4
   * - fast, 10 pF, 0.9 V
     - 1714.0, 1656.3
     - 77.0, 78.1
     - -3.4
   * - fast, 20 pF, 0.9 V
     - 1509.3, 1476.6
     - 63.5, 64.4
     - -2.2
   * - fast, 50 pF, 0.9 V
     - 1115.1, 1105.5
     - 44.8, 45.1
     - -0.9
   * - fast, 10 pF, 0.15 V
     - 1485.8, 1554.3
     - 97.8, 95.0
     - +4.6
   * - fast, 10 pF, 1.65 V
     - 1976.5, 1839.4
     - 79.3, 82.6
     - -6.9

The slew rate is predicted within 8 % in slow mode (0.136 V/us against
0.126 V/us at tt) and 4 % in fast mode (0.737 V/us against 0.709 V/us).

The transistors' decks find their operating point with the default solver
against a 1 mF break at inn, as the loop bench does, and the bench fails
when any of its ngspice runs prints "Transient op", so a false operating
point never becomes a figure. The model's decks keep KLU. With the default
solver the model's loop at ss_cold in fast mode fell apart above about
50 kHz (a UGF of 26 kHz at a margin of 0 deg, with Rz at 0 Ohm or at
15 kOhm alike), while KLU gives 50.06 deg there. Where Rz is 0 Ohm, each
half of Cc goes to out itself in the model and the node x only follows out.

.. list-table:: Model bench on the extracted layout at every corner
   :header-rows: 1

   * - Corner, mode
     - UGF error (%)
     - PM, transistors and model (deg)
     - Edge UGF error, low and high (%)
     - Run time (s)
   * - tt, slow
     - -1.7
     - 67.9, 68.3
     - +3.5, -3.4
     - 53
   * - tt, fast
     - -3.4
     - 77.0, 78.1
     - +4.6, -6.9
     - 65
   * - ss_cold, slow
     - -2.4
     - 66.7, 67.6
     - -2.1, -4.1
     - 57
   * - ss_cold, fast
     - -2.9
     - 77.7, 78.8
     - +3.7, -8.6
     - 69
   * - ss_hot, slow
     - -1.6
     - 71.2, 71.6
     - -1.3, -1.8
     - 50
   * - ss_hot, fast
     - -2.9
     - 82.0, 82.8
     - +1.7, -4.9
     - 64
   * - ff_hot, slow
     - -2.4
     - 70.7, 70.7
     - +6.6, -3.1
     - 50
   * - ff_hot, fast
     - -4.5
     - 77.0, 78.7
     - +7.7, -6.0
     - 63

The run times were taken two runs at a time. The levels deck takes most of
each, one operating point and one sweep for each of the nine input levels.
The two-node fit itself takes under 2 s.

At ss_cold in fast mode the fit puts both knees near mid-supply (0.79 V and
0.81 V from the rails), so the mid-supply plateaus apply over a few tens of
mV only and take values far from the others (gm1 140 uS, gf 0.37 uS). The
predictions there stay within 8.6 %, but those two plateaus say nothing
about the amplifier.

Failures met while the fit was rewritten:

- The loop gain alone gave an effective gm2 (21.6 uS slow, 66 uS fast at tt)
  and an input lead that stood in for the output stage, so the model's UGF
  was 20.6 % to 48.1 % low in 20 pF and 50 pF. gm2 from the output admittance
  (89 uS slow, 313 uS fast at tt) puts the output pole where the load puts
  it, and the input lead was dropped.
- The admittance fitted up to ten times the frequency of ``|A|`` = 3 gave C1 of
  7.3 pF in slow mode, because C1 cancels from its slope where gm2 Rz is
  near 1. The band now reaches a hundred times that frequency.
- gm2 grows by 2.4 to 4.2 times between mid-supply and 0.3 V from a rail,
  because the output then carries 6.8 uA of load current. A gm2 fixed at
  its mid-supply value missed that, so the output stage now follows the
  class-AB law.
- The model's step run with the input lead and a common-mode C1 stopped with
  "timestep too small" at tt in slow mode. With the lag node in their place
  it finishes at tt in both modes.
- An admittance deck per level would add an operating point per level, about
  1.7 s each, so only the two growth levels run it, inside the levels deck.
- With the Rz fault a 1 mOhm resistor stood in for zero, and the model's
  step run stopped with "timestep too small" at tt in fast mode and ran for
  minutes at ss_cold and ss_hot. Cc now goes to out itself when Rz is zero,
  and the step run takes 0.1 s.
- KLU failed the transistors' operating point at some corners, and the
  transient operating point that ngspice fell back to left the amplifier in
  a false state (a UGF of a few hundred Hz). The transistors' decks now use
  the default solver with a 1 mF break, and the bench stops on
  "Transient op".
- With gp and gn joined into one node, the model's UGF at 0.15 V was 13 %
  to 18.6 % low at six of the eight corners and modes, while the high edge
  was within 10 %. At 0.3 V from the low rail the transistors' loop rose
  above the model's from about 50 kHz (20 % at the UGF). A share of gm2
  behind a lag of its own moved the low edge only from -18.6 % to -17.2 %,
  so the output stage was not the cause. The cause is the split of gp and
  gn. Near the low rail XMAN starves, so gp is held by XMAP alone, and above
  the corner of XMAP's gm against Ccp the current of Ccp no longer reaches
  gn, and less of Cc acts on the input stage's current. The two-node model
  brings the low edge to within 7.7 % at every corner.
- One gf for every input level left the low edge at about -14 % in both
  modes at tt (predicted from the stored tt runs), because at 0.3 V its
  effect below ``|A|`` = 3 is only about 2 %, and the other levels outweigh it. gf now has plateaus like
  gm1, and the fitted gf near the low rail is a third of the mid-supply
  value in slow mode and half of it in fast mode at tt.
- The first two-node solve loaded each node with 2 / R1 instead of
  1 / (2 R1). The test that solves the nodes on their own caught it.

With the Rz fault the bench finishes at ss_cold, tt and ss_hot in fast mode,
and its model_pm row fails at two of them: 49.57 deg against the
transistors' 48.58 deg at ss_cold and 51.90 deg against 50.71 deg at tt,
while ss_hot gives 56.17 deg against 54.90 deg. There the fit takes gf to
about 1 mS, so the two nodes move together, and the low edge stays within
8.6 %.

The model's tt defaults in ``model/putrail.va`` are the bench's fits at tt.
After the netlist changes, ``python3 -m modelfit.defaults`` with the two
command logs of a tt run in both modes rewrites them. ``make model-cases``
prints the model against the transistors in 20 pF and 50 pF loads and at
both input edges.

ECG record
----------

``make record`` runs 2 s of a seeded ECG-like record through the follower in
slow mode on the model, into a transmission gate and the SAR's 10 pF MIM
capacitor at 1 kS/s, and conversions 2 to 6 of it on the extracted
transistors. The worst held sample is 0.414 mV from the input, at 1148 ms with
the input at 1.49 V. The buffer is within 20.5 uV of the input at every
sampling instant, so the rest is the switch's charge injection, which follows
the signal level. On the piece the model agrees with the transistors within
4.5 uV. These figures come from the run of the two-node model on the repaired
layout (the model before the repairs gave 0.439 mV, 20.2 uV and 6.3 uV). The
record and the piece took 2 minutes together at tt.

Two failures were met. With the default trapezoidal rule the held samples
rang by up to 0.5 mV between time points at the 10 kOhm source and the
sampling capacitor, so both decks integrate with Gear. The record's rows are
stretch rows of its own, and ``signoff run`` of a configuration with no binding
row ends in errors of the Liberty checks, so ``make record`` runs the two
benches with ``signoff sim``.

Schematic against extracted
---------------------------

The extracted figures come from the sign-off run of ``signoff/putrailbuffer.toml``
of revision 00ffc7b, after the input rows were mirrored, and the schematic figures from ``signoff sim`` of the same
benches with ``--schematic``. The schematic no longer carries estimated wire
loads, since the layout replaced them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic
     - Extracted
   * - Supply current, slow (uA)
     - tt
     - 4.78
     - 4.78
   * - Supply current, fast (uA)
     - tt
     - 22.77
     - 22.77
   * - UGF, slow (kHz)
     - tt
     - 268.5
     - 263.3
   * - UGF, slow (kHz)
     - ss_hot
     - 197.3
     - 199.8
   * - UGF, fast (kHz)
     - tt
     - 1726
     - 1696
   * - UGF, fast (kHz)
     - ss_hot
     - 1351
     - 1335
   * - Phase margin, slow (deg)
     - tt
     - 72.9
     - 69.3
   * - Phase margin, slow (deg)
     - ss_cold
     - 69.5
     - 66.0
   * - Phase margin, fast (deg)
     - tt
     - 82.1
     - 76.8
   * - Phase margin, fast (deg)
     - ss_cold
     - 80.5
     - 75.4

The supply current does not move, because extraction adds only capacitance.
The phase margin falls by 3.5 deg to 5.3 deg. The wiring capacitance of
``signoff extract signoff/putrail_layout.toml`` is 131 fF on gp and 91 fF on
gn, the gates of the output pair, against 15 fF each in the estimate. Both
lower the output pole. tl and tr carry about 97 fF each and ps 416 fF,
which add a little phase at the input stage. The top plates couple to x by
22 fF (gp) and 16 fF (gn) through the three met4 straps, about 1 % of each
Cc. The slow UGF at ss_hot is 199.8 kHz on the extracted netlist, 33 % over
its limit.

CI time
-------

``.ci/run`` ran in a clean clone of revision 1d96753 with an empty HOME on
8 cores and passed in 641 s (the run of revision 00ffc7b before the repairs
took 234 s). The stages below are the times that pytest and the sign-off
printed in that run. The Python packages, ``make balance`` and ``make model``
took the few seconds that remain.

.. list-table::
   :header-rows: 1

   * - Stage
     - Time (s)
   * - pytest, 143 tests
     - 27
   * - ``signoff run signoff/putrail_layout.toml`` (DRC, LVS, extraction, the loop rows, the layout fault)
     - 25
   * - ``signoff run signoff/putrailbuffer.toml``, rows on the extracted netlist
     - 311
   * - the same, the P-pair fault, the Rz fault and the clamp fault
     - 280

The clean-clone run of revision c416385, which adds the chopped variant's
configuration and the grounded bias copy fault, passed in 856 s. pytest ran 165
tests in 31 s, ``putrail_chop.toml`` took 96 s for its rows and 13 s for its
fault, and ``putrailbuffer.toml`` took 366 s for its rows and 325 s for its
four faults. That is within a minute of the 15 minutes that CI may take, so the
variant's corners need shorter runs or fewer samples.

The clean-clone run of revision 0008a8e, with every variant row at every
corner and the variant's second planted fault, passed in 1465 s (24.4
minutes). pytest ran 194 tests in 32 s, ``putrail_layout.toml`` took 55 s,
``putrail_chop.toml`` took 1140 s for its rows and 201 s for its faults, and
``putrailbuffer.toml``, running beside it on the same cores, took 976 s for its
rows and 404 s for its faults. That is inside the 30 minutes that the
specification aims at and over the 15 minutes of the earlier budget. The
variant's 60 offset runs take 4834 s of CPU, and each runs about 1 ms of
clocked transient, because it judges only after the loop has settled by
itself, over three periods from 0.9 ms after clk starts; 10 samples at each extreme corner is already the least count those
rows take.

The clean-clone run of revision a38a617, which widens the input chopper's
NMOS and with it meets every variant row, passed in 1457 s (24.3 minutes),
with all three configurations signed off (SIGNOFF PASS). pytest ran 194 tests
in 31 s, ``putrail_layout.toml`` took 51 s, ``putrail_chop.toml`` took 1153 s
for its rows and 207 s for its faults, and ``putrailbuffer.toml`` took 954 s
for its rows and 433 s for its faults.

The clean-clone run of revision 982460f, with the variant's larger Miller
capacitors and Rz and the configuration ``putrail_chop_cold.toml``, passed in
1923 s (32.1 minutes), with all four configurations signed off. That is over
the 30 minutes that the specification aims at. pytest ran 194 tests in 29 s,
``putrail_layout.toml`` took 50 s for its rows, ``putrail_chop_cold.toml``
13 s, ``putrail_chop.toml`` 1321 s for its rows and 299 s for its faults, and
``putrailbuffer.toml`` 1256 s for its rows and 578 s for its faults. Its
netlists and benches are those of the run of a38a617, so the 302 s that its
rows took over that run come from the machine and from the variant's runs on
the same cores.

In the run of revision 1d96753 the faults took most of the added time, because
the Rz fault reruns the model bench at every corner in both modes. Each run of
a bench on the extracted netlist took the times below in that CI run, with
eight runs in parallel, read from the times of each run's files.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Shortest (s)
     - Longest (s)
   * - buffer
     - 8
     - 16.5
     - 20.1
   * - cmsweep
     - 4
     - 45.4
     - 50.2
   * - dcgain
     - 8
     - 4.6
     - 6.1
   * - follow
     - 4
     - 3.4
     - 4.4
   * - idle
     - 26
     - 4.1
     - 7.1
   * - loop
     - 24
     - 3.3
     - 11.9
   * - model
     - 8
     - 49.1
     - 70.2
   * - nobias
     - 8
     - 6.0
     - 7.1
   * - noise
     - 4
     - 3.4
     - 5.5
   * - offset
     - 240
     - 2.5
     - 3.8
   * - recover
     - 8
     - 31.8
     - 35.7

The cmsweep bench went from 11 s to 15 s a run to 45 s to 50 s when it left
KLU for the sparse solver (see Loop break lost by the sparse solver), and the
recover bench doubled with the bias events. The offset bench's 240 runs still
take the most time in all, 742 s of CPU.

Bias-presence detector
----------------------

With no current into ibias, every bias node died and the output pair
conducted from vdd to vss, 248 uA at tt, 776 uA at ff_hot and 31 uA at
ss_cold on the schematic. ``netlist/putrail_biasdet.spice`` now holds gp and
vabp at vdd and gn and vabn at vss while the bias is absent, so the output
pair and the floating pair are both off and out is released to the load.
An NMOS leaker with its gate on its source (XMLK, W 100 um, L 0.15 um)
conducts without any bias. Its current is mirrored four times onto the sense
node (XMLD, XMLC), against XMCN, a small NMOS on the ibias net, which sinks
124 nA to 320 nA while the bias flows and holds sense low. Two inverters
drive the clamps. With the bias present, XMCN sits in triode, so the detector
draws only the leakage of the mirror, 0.27 nA at tt and 12.2 nA at ff_hot.

These failures were met on the way:

- A PMOS copy of vbp against the leaker did not trip within 5 ms at tt or
  ss_cold. vbp carries about 2 pF of gates, so after a loss its diode current
  falls only as C nUt / t. The detector senses the ibias net instead, whose
  diode current falls to about 12 pA within 1 ms.
- The leaker was seven times weaker than planned, 4.8 pA at ss_cold, and
  carries about 45 fF of its own. Hung directly on the sense node, it took
  5.3 ms to move sense by 0.5 V at ss_cold. The 1:4 mirror leaves sense at
  about 8 fF.
- A PMOS at L 0.15 um leaks up to 1.7 uA (W 100 um) at ff_hot, so every PMOS
  of the detector is at L 0.25 um or longer.
- With the clamps on, the floating PMOS XMAP at L 0.15 um leaked 311 nA at
  ff_hot across the whole supply. At L 0.18 um, which the class-AB repair
  below chose for its own reason, it leaks about 6 nA.
- The first inverter was a Schmitt trigger. Its latch made the operating
  point of the loop bench fail at ff_hot, and ngspice's transient operating
  point then left the amplifier clamped (a UGF of a few Hz). The hysteresis
  was removed. Sense is pulled down within a microsecond when the bias
  returns, and it rises slowly only on a loss, while the amplifier is being
  powered down, so the hysteresis bought nothing.
- The leaker first had fingers of 5 um, which made the class-AB row 1 um
  taller. It now has 25 fingers of 4 um, the row's width.

The table gives the schematic's figures (``signoff sim
datasheet/putrail_datasheet.toml biasdet --schematic``, ``nobias``
on the extracted layout). The release and clamp levels come from a slow
logarithmic ramp of ibias, so part of their difference at ss_cold is the
ramp's lag.

.. list-table::
   :header-rows: 1

   * - Corner
     - Releases at ibias (nA)
     - Clamps at ibias (nA)
     - Loss seen after (us)
     - Release after return (us)
     - Supply current without bias, slow and fast (nA)
   * - tt
     - 0.86
     - 0.66
     - 75
     - 0.73
     - 1.09 and 1.27
   * - ss_cold
     - 0.094
     - 0.014
     - 989
     - 0.72
     - 0.88 and 1.04
   * - ss_hot
     - 3.9
     - 3.6
     - 19
     - 0.94
     - 1.44 and 1.64
   * - ff_hot
     - 30.8
     - 30.5
     - 3.3
     - 0.94
     - 6.42 and 6.56

The no-bias bench removes the bias at 300 us and averages the supply current
from 2.0 ms to 2.8 ms, 1.7 ms after the loss, which leaves room for the
989 us at ss_cold. The recovery bench keeps the bias off for 2 ms.

A planted fault drives the PMOS clamps XMGP and XMVP from clamp instead of
release, a slip of one inverter's phase, in the netlist and in the layout
script alike (``tests/faults/clamp_phase_swapped.patch``). It fails
``idd_off``, the shortest bench of the detector, with 2880 nA at tt and
1241 nA at ss_cold, both from the power-up without bias (``signoff sim`` on a
patched copy).

Class-AB current over corners
-----------------------------

On the signed-off schematic the slow-mode supply current was 4.78 uA at tt
but 9.59 uA at ff_hot, and 11.68 uA there with the input at 0.15 V. The output
pair carried 6.65 uA at ff_hot, 38 times the current of its replica XMS1
against a drawn ratio of 8.67. The cause was drain-induced barrier lowering in
the floating PMOS. XMAP (L 0.15 um) ran at a Vds of 0.94 V while its diode
replica XMS2 sat at 0.25 V, so XMAP needed about 80 mV less Vsg for its
current. XMAP then took most of the floating current, XMAN was starved (19 nA
against 160 nA in XMT2), and both halves of the loop raised the output
current.

Single pfet_01v8 devices (16 um in 4 um fingers) show how steeply this falls
with length. The table gives the Vsg at a Vds of 0.95 V less the Vsg as a
diode at the same current, at ff, 70 C and 174 nA.

.. list-table::
   :header-rows: 1

   * - L (um)
     - 0.15
     - 0.18
     - 0.2
     - 0.25
   * - Vsg change (mV)
     - 124
     - 36
     - 25
     - 12
   * - Vsg as a diode at ss, 0 C, 0.81 uA (V)
     - 0.679
     - 0.752
     - 0.784
     - 0.838

XMAP, its replica XMS2 and the floating source XMFP of the summing stage,
which copies XMAP, now sit at L 0.18 um. With the lengths alone changed, XMSK
was left 29 mV above its Vdsat at ss_cold in fast mode, because L 0.18 um adds
73 mV to the Vsg of XMS2. Doubling the width of XMS2 and XMAP takes 40 mV of
that back, and XMSK then keeps 66 mV (Vds 0.123 V, Vdsat 0.058 V). L 0.2 um
would cost another 32 mV of stack headroom for 11 mV less Vsg change, so it was
not used. Cascoded replicas were not used either, because at ss_cold in fast
mode vabp sits only 0.12 V above vss, which leaves no room under XMS2, and XMAP
runs there at a lower Vds than its diode replica (0.22 V against 0.71 V), so
the sign of the difference changes across the corners. XMAP has nine fingers
to the eight of XMS2. This raises the output current by an eighth, so the
slow UGF at ss_hot stays at 197 kHz, where it was before the change.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
   * - XAB.XMAP
     - W 16 um, L 0.15 um, 4 fingers
     - W 36 um, L 0.18 um, 9 fingers
   * - XAB.XMS2
     - W 16 um, L 0.15 um, 4 fingers
     - W 32 um, L 0.18 um, 8 fingers
   * - XSUM.XMFP
     - W 32 um, L 0.15 um, 8 fingers
     - W 72 um, L 0.18 um, 18 fingers

The supply current from the idle bench on the schematic, before and after,
is given below with the input at 0.15 V, mid-supply and VDD minus 0.15 V.
Two of the three crossings of the specification's ranges share their
transistors, supply and temperature with ff_hot and ss_cold, so their currents
are those of the same rows. The third is given in the last row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slow, before (uA)
     - Slow, after (uA)
     - Fast, before (uA)
     - Fast, after (uA)
   * - tt
     - 3.98, 4.78, 3.78
     - 3.83, 4.60, 3.75
     - 17.8, 22.8, 20.6
     - 18.5, 23.1, 20.7
   * - ss_cold
     - 2.59, 3.74, 3.44
     - 2.79, 3.83, 3.44
     - 13.3, 19.4, 19.0
     - 14.6, 20.1, 19.2
   * - ss_hot
     - 3.40, 4.41, 3.60
     - 3.46, 4.36, 3.57
     - 16.6, 22.1, 20.4
     - 17.5, 22.6, 20.5
   * - ff_hot
     - 11.68, 9.59, 4.48
     - 6.38, 6.07, 4.06
     - 37.3, 34.7, 25.1
     - 27.1, 28.0, 22.5
   * - ff, 1.62 V, 70 C, low passives
     - 5.87, 6.10, 3.98
     - 4.55, 5.07, 3.84
     - 21.7, 25.0, 21.4
     - 20.4, 24.1, 20.9

The worst slow-mode current is now 6.38 uA (ff_hot, input at 0.15 V). At
mid-supply the output pair carries 1.83 uA at tt and 3.12 uA at ff_hot in slow
mode, 11.6 and 18.1 times XMS1 against a drawn ratio of 9.75. The rest of the
spread comes from XMOP and XMS1, which share L 0.2 um but not their Vds (0.99 V
against 0.43 V at ff_hot). A longer output pair does not fit the stack at
ss_cold. The least phase margin is 70.3 deg (ss_cold, slow) and 64.4 deg at
ss, 1.62 V, 0 C with low passives.

With the output at 0.15 V at ff_hot in slow mode, XMOP now takes 4.3 uA instead
of 9.6 uA, so gp sits higher and the top cascode XMCR is left 36 mV above its
Vdsat (Vds 0.096 V, Vdsat 0.059 V). It stays saturated.

Recovery judged away from mid-supply
------------------------------------

The recovery bench returned the input to mid-supply before it judged each
event, and mid-supply is also where the load's resistor takes the output of a
clamped amplifier. An amplifier whose bias detector never released therefore
passed every event. The input now rests at 0.3 VDD, a low excursion returns to
0.7 VDD and a high one to 0.3 VDD, so an output left at mid-supply or at the
rail it came from fails. The bias-late and bias-restored events rest at
0.3 VDD as well.

The repaired bench counts 0 stuck events on the extracted layout at tt in both
modes (``signoff sim signoff/putrailbuffer.toml recover --corner tt``, worst
error 0.037 mV). The planted fault ``tests/faults/bias_copy_grounded.patch``
ties the gate of the detector's ibias copy XMCN to vss in the netlist and in
the layout script. The detector then never releases, the output sits at the
load's mid-supply and every one of the 11 events reads 360 mV at tt in both
modes (``signoff sim`` on a patched copy).

Summing stage split
-------------------

``putrail_summing`` has ports for the sources of its four cascodes (tlc, trc,
blc and brc), apart from the fold nodes tl, tr, bl and br. ``putrail`` ties
each pair together, so its extracted netlist and its LVS are unchanged
(``signoff run signoff/putrail_layout.toml --only drc,lvs`` passes). The
cascodes' size is a parameter of the subcircuit (``wcas``, ``lcas``, ``fcas``)
whose defaults are the drawn devices, and the chopped variant passes larger
ones. A wrong default fails LVS, so netgen reads the parameters.

Chopper-stabilised variant
--------------------------

``putrail_chop`` chops the pair inputs (CH1), the top fold nodes (CH2) and the
bottom fold nodes (CH3) at 25 kHz from clk. A ripple-reduction loop
(``putrail_rrl``) senses out against inp through two 0.5 pF capacitors,
amplifies the ripple in a preamplifier of gain near 9, demodulates a 20 nA
transconductor's current with CH4, integrates it on 5 pF from each of c1 and
c2 to vss, and sinks a differential correction of up to about 47 nA from tl and
tr. ``putrail_clkdet`` restarts two timers in every non-overlap gap of the
phases, each a MIM node recharged to vdd and discharged by nanoamps copied from
the ibias diode, and asserts run from about 4 us to about 15.5 us after each
clk edge. The loop integrates only while run is high, so a stopped clock leaves
the correction held, and the SAR must track outside that window. While run is
low the loop's hold switches are open and its transconductor's outputs are
shorted together. In fast mode the correction's tail is switched off. Every
figure in this section is from the schematic at tt.

The failures below were met on the way.

- The cascodes' mismatch is on the unchopped side and sets the voltage of the
  fold nodes, so it moves the currents of the chopped devices through their
  output conductance. With the drawn cascodes (8 um by 0.5 um) the standing
  offset that does not change sign between p1 and p2 had a sigma of 23 uV over
  8 mismatch samples at mid-supply. At 32 um by 2 um it fell to 4.5 uV over 16
  samples. The variant now uses 64 um by 2 um (twice the W/L), which costs
  2 deg of phase margin against 8 deg for 64 um by 4 um.
- The residual offset over whole chop periods tracked the input chopper's
  resistance. Over 12 samples its sigma was 35 uV with CH1 at 10 um and
  20 um, 28 uV at 20 um and 40 um, and 9.2 uV at 40 um and 80 um. With a
  1 kOhm source the sigma fell from 10.5 uV to 8.1 uV, so charge injection
  through the source resistor is part of the rest. CH1 is now 40 um and
  80 um, about 4.5 kOhm at ss_cold.
- At fch = 50 kHz the residual offset sigma was 13.1 uV over 30 samples with
  the drawn cascodes doubled in W and 10.5 uV with 64 um by 2 um cascodes. At
  25 kHz it is 7.3 uV, while the folded noise at 1 kHz rises from 143 nV/rtHz
  to 147 nV/rtHz. The clock detector needs clk above about 20 kHz.
- With clk standing, the loop's integrator floats, so the operating point put
  c1 and c2 at 0 V and the correction pair off. The offset, sampling and drift
  benches first forced c1 and c2 through testbench switches to the null of the
  standing offset. That preset hid the loop's own settling, and every bench
  now starts from power-up instead (see below).
- The first hold switches were PMOS, which barely conduct at the integrator's
  0.85 V to 0.95 V. They are NMOS.
- With the correction pair's drains the other way round the loop was positive
  and c1 - c2 ran to 0.5 V.
- Everything after CH4 is unchopped, so the transconductor's offset current
  becomes a square wave that ramps c1 - c2 up and down each half period. With
  a single sense stage that was 11 mV to 15 mV peak to peak, about 1 mV at
  out. The preamplifier, a second pair of coupling capacitors and a 10 nA
  transconductor bring it near 150 uV at out.
- Each chop edge moves the demodulator's node capacitance between c1 and c2,
  a leak of about 4 Cp fch that caps the loop's gain, so CH4 is of minimum
  size.
- The trapezoidal rule rang on the sampling capacitor while the switch
  tracked, 1.3 mV from one time point to the next. The sampling bench uses
  Gear integration.
- The phases' first non-overlap was 4.5 ns at ss_cold, from delay inverters
  at L 2 um. At L 4 um it is 14.4 ns (9.6 ns at tt, 7.3 ns at ff_hot).
- An off PMOS at L 0.15 um leaks about 29 nA per um at ff_hot, which took the
  phases to 300 nA there. Every PMOS of the phases is at L 0.25 um, and the
  phases take 46 nA at tt and 62 nA at ff_hot at 50 kHz.
- The clock detector's first node drooped 0.4 V to 0.6 V per half period and
  came within 0.1 V of its trip at ss_cold after a start. Five sink devices
  and a reset stack of W 2 um fixed it, before the window's timers below
  replaced that detector.
- The noise estimate first folded the whole input-referred spectrum, as if
  every device sat between the choppers. ``chopnoise`` now splits the .noise
  spectrum by device (ngspice keeps each device's output noise when .noise is
  given a summary step), refers each device to the input with the bench's own
  gain, folds only the input pairs and their tails, the top fold sources, the
  N-tail copies, the bottom mirror and the correction pair (XGA, XGB), and adds
  the rest as it stands. At tt the unchopped devices give 2.4 nV/rtHz at
  1 kHz, so the split moves the figure by well under 1 %.
- With the clock standing, the noise bench left c1 and c2 near 0 V and the
  correction pair off, so its noise into tl and tr was missing. The bench now
  runs the loop from power-up with clk running, and holds c1 and c2 at their
  mean levels through noiseless 1 GOhm resistors for the .noise operating
  point. The correction pair then gives 8 % of the folded noise at tt. A
  0.6 ms run was too short, because the integrator's common mode still rose
  (0.77 V at 0.6 ms against 0.95 V settled at tt), and at ff_hot c1 and c2
  settle only after about 1.7 ms. The run is 2.4 ms, and the bench stops
  without a figure if either level moves by more than 5 mV over its last five
  periods.
- With the first tail of five master units the folded noise at 1 kHz was
  145 nV/rtHz at tt and missed 150 nV/rtHz at ss_hot and ff_hot. The thermal
  noise current of the kit's devices follows the drain current rather than
  gm here, so a longer or narrower bottom mirror did not lower its share, and
  only a larger tail against a fold current that grows by half as much does.
  A seven-unit tail with 3.75-unit fold sources gave 125.7 nV/rtHz at tt, but
  the higher input gm raised the slow UGF from 220 kHz to 277 kHz at ss_cold
  and the phase margin fell to 53.7 deg. More fold current (4.75 units) cost
  another 1.7 deg. The tail is now 6.5 units with 3.5-unit fold sources, and
  the bottom mirror is 4 um by 8 um (the drawn gate area at a quarter of the
  W/L), which gives back about 2 deg. The parameters (``ftail`` of
  ``putrail_input``, and ``ftop``, its junction areas, ``wbot`` and ``lbot``
  of ``putrail_summing``) default to the drawn devices.
- Two rows still miss with that choice. The fast-mode phase margin at ff_hot
  is 53.6 deg (68.9 deg with the five-unit tail and the drawn mirror), and
  the ECG band at ff_hot reads 2.06 uVrms. At ff_hot the loop's standing
  correction holds c1 - c2 at 24 mV, so the correction pair is unbalanced and
  the flicker of its tail (XGT1, XGT2) and of the bias master (XMSA, XMSB),
  which the split adds unfolded, reaches the output differentially. The
  seven-unit tail with the drawn mirror held both noise rows at every corner
  (1.69 uVrms at ff_hot, where c1 - c2 settled near 0.3 mV), but not the slow
  phase margin at tt.

Correction drift with the clock stopped
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut of the loop integrated all the time, and the clock detector
opened it 38 us after the last clk edge. In those 38 us the demodulator stands
in one phase and the loop integrates its transconductor's output, which moved
the correction by 1271 uV referred to the input over the 2 ms stop. The loop
now integrates only in a window after each edge, so a stop adds nothing after
the last window, and the drift is 0.64 uV. The table gives each attempt, with
30 samples for the offset and the ripple.

.. list-table:: Attempts on the drift row
   :header-rows: 1

   * - Attempt
     - Drift (uV)
     - Offset sigma (uV)
     - Worst ripple (uV)
   * - continuous, opened 38 us after the last edge
     - 1271
     - 7.3
     - 91
   * - window 0 us to 5 us after each edge
     - 0.86
     - 22.7
     - 2269
   * - the same, sense nodes reset in each non-overlap gap
     - 0.52
     - 24.8
     - 4244
   * - window 0 us to 13 us
     - 298
     - 21.2
     - 1135
   * - window 1.5 us to 12 us
     - 0.38
     - 16.3
     - 233
   * - window 1.5 us to 12 us, 20 nA transconductor
     - 0.57
     - 26.7
     - 177
   * - window 4 us to 15.5 us, 20 nA transconductor, loads of four times the area
     - 0.64
     - 6.7
     - 99

Three effects decided the window. A window that starts at the edge also
integrates the edge's glitch, and the first three windows left the ripple far
above its limit, while a start 1.5 us after the edge brought it to 233 uV. The
transconductor's own offset is a current after CH4 that steps c1 - c2 up in
one window and down in the next, so the correction error at out is low before
the window and high after it in both phases. Its mean over the half period is
then zero only when the window is centred, and with the window from 1.5 us to
12 us the offset sigma was 16.3 uV, and 26.7 uV once the transconductor carried
20 nA. Centring the window from 4 us to 15.5 us and giving the transconductor's
loads four times the area brought it to 6.7 uV. The window also takes a share
of the loop's gain, which the 20 nA transconductor gives back. The windows of
0 us to 5 us and 0 us to 13 us took the correction at the stop itself, inside
the last window for the second of them, before the bench took it when the
missing edge is due.

Two more failures came with the window. The window opened for a few
nanoseconds in every gap, because the late timer's detector fell one inverter
earlier than the early timer's path rose, and 32 fF on the late detector's
output delays it. With the trapezoidal rule the timer nodes rang and the late
timer stalled near 1 V after the last edge, which stretched the last window to
31 us, so every transient bench of the variant uses Gear integration.

SAR kicks
~~~~~~~~~

The kick row is missed, 3769 uV against 10 uV. The bench runs the first
conversion alone, the second alone, and neither, three half periods apart, so
in opposite phases, each tracking from 16 us to 19.5 us after its edge, outside
the loop's window. Read 80 us after its own conversion, against the run
without conversions, the first moves c1 - c2 by +90 uV (p1) and the second by
-19 uV (p2). The row multiplies their sum by the 500 pairs of one second and
refers it to the input (0.106 V a volt of correction), which assumes that the
change is held, while this loop pulls it back through the ripple it causes.
The kicks still reach the loop after its window has closed, since the output
and the sense stage recover from a 0.6 V step over the following windows, and
in p1 and p2 they recover differently. Earlier attempts measured it
differently: with the continuous loop and tracking 0.5 us after the edge, 5601
uV as the difference after both conversions and 1055 uV to 2306 uV as the sum
of the two jumps; with windows of 5 us and 13 us, 53 uV and 264 uV as the
difference after both conversions, read at one time. Two series pseudo-resistors
on each AC-coupled node, to keep the sense stage from losing charge during the
kick, changed the figure by less than 3 %. Those figures came from a preset
loop, and the second secant step of the preset moved the kick figure from
3756 uV to 3769 uV and the drift from 0.62 uV to 0.64 uV.

Sampled ripple loop
~~~~~~~~~~~~~~~~~~~

The windowed loop above met its rows only from a preset correction. Probes of
the schematic at tt showed why it could not settle by itself. Its sense chain
was AC-coupled through pseudo-resistors of milliseconds to seconds, so a
power-up with the input at 0.3 VDD left 335 mV across the sense capacitors and
the transconductor saturated for milliseconds. Its window was timed by MIM
nodes discharged by ibias copies, so its end moved from 11.9 us to past the
next edge over the corners.

The loop is now sampled at the clk edges, and nothing in it holds a difference
for longer than one half period. At each clk edge, before the choppers move,
the sense nodes sa and sb are shorted, and so are the second stage's inputs qa
and qb, which are coupled to the first stage through 0.25 pF. The second
stage's output then carries the change of out against inp since the last edge,
with the first stage's offset removed. It is held on hp and hn at the edge,
with its sides swapped at the end of p2, so the held sample has one sign
whichever phase ended. In a transfer pulse of about 2.5 us after each edge a
10 nA transconductor moves charge from the held sample into a 5 pF floating
integrator between c1 and c2. Outside the pulses the integrator is isolated,
so a stopped clock moves no charge. The pulse works on held samples, so its
length sets only the loop gain and may spread over the corners.
``putrail_strobes`` makes the short, the two tracks and the pulse from the
phases and from the buffered and delayed clk, and turns the pulse off in fast
mode. The phases' latch sees clk through two L 8 um inverters, which gives the
short about 30 ns before the input chopper moves.

The failures below were met on the way, in this order. Each figure is from the
schematic, with 25 nA drawn from tl (3.6 mV at the input at tt, about three
sigma) and the input at 0.3 VDD, unless it names mismatch samples.

- A reset of sa and sb to vref in the non-overlap gap kicked inp and out by
  the sense nodes' common-mode error through the sense capacitors. inp
  recovered through the 10 kOhm source after the reset had ended, so each edge
  left a different offset of several millivolts on sa - sb. Only the
  difference is now reset, by one switch between sa and sb, and pseudo-resistors
  to vref set the common mode.
- The reset in the gap also took in the input chopper's own charge kick of
  about 40 mV on inp. The short now runs from the clk edge until the delayed
  clk follows, before the input chopper moves.
- A first short made from two L 2 um inverters lasted about 2.5 ns, and
  ngspice stepped over it (one time step from the edge to 5.4 ns), so in the
  simulation the sense nodes were never reset. The 30 ns short is resolved at
  every edge.
- The first transfer switches were NMOS alone. The integrator's common mode
  settled at 1.25 V, where body effect leaves an NMOS with its gate at 1.8 V
  barely on, so no charge moved. They are transmission gates.
- With a floating integrator capacitor and nothing else on c1 and c2, the
  common mode had a few femtofarads, and the switches' charge pushed it to
  1.63 V. Two 0.13 pF capacitors to vss hold it, and the transconductor's
  common-mode feedback still sets it within 100 us of power-up.
- The transconductor's outputs are shorted between transfers and then meet c1
  and c2 again, which takes about 0.1 % of c1 - c2 each time. That leak left
  93 uV peak to peak of ripple at tt with one stage, where the loop gain per
  transfer was only about 0.1. Switching the transconductor's tail and loads
  off between transfers instead let its common-mode feedback lose the level
  (c1 and c2 fell to 0.35 V and the correction pair turned off), and was not
  kept.
- The first stage's cross-coupled loads of four fingers against diodes of five
  rang the loop at ss_cold for more than a millisecond (+1.27 mV of overshoot
  at 0.66 ms), and three fingers against five were too slow at tt (400 uV
  left at 1 ms with a 5 nA transconductor).
- Two held samples, taken at the ends of p1 and p2 and differenced, cancel the
  stages' offsets, but with two stages the difference spans four half periods,
  and the loop overshot by 1.7 mV after its slew at tt. One held sample of
  swapped polarity spans three, and the loop settles without overshoot in
  0.35 ms to 0.6 ms at every corner.
- With one held sample the second stage's output offset alternates with the
  swap, so the integrator steps up and down in time with the phases, and the
  chopped correction turns that into an offset. Over 30 mismatch samples at tt
  the offset sigma was 22 uV (worst -71.6 uV). Second-stage inputs of 16 um by
  2 um and loads at L 8 um brought it to 8.8 uV over 16 samples.
- The input chopper's PMOS of twice the NMOS width pumped charge into inp,
  which left a systematic offset of about -25 uV through the 10 kOhm source
  (the windowed loop showed -23 uV to -35 uV as well). At 60 um and 60 um it
  was about -13 uV, and at 70 um of NMOS and 50 um of PMOS the 16 samples lay
  from -24 uV to +10 uV. The sense short was cut from W 2 um to 0.5 um,
  because its charge reaches out through the sense capacitor at every edge.
- At ss_cold with the input at 0.6 VDD and no offset, the loop took over a
  millisecond to remove a 460 uV ripple that power-up left, and the sampling
  row read 436 uV there. After that power-up the sense nodes sat near 0.9 V
  for milliseconds, where the NMOS short stayed off at ss_cold, so sa - sb kept
  42 mV and the first stage saturated. The shorts are now transmission gates,
  and the ripple left at 1 ms from that power-up is 2 uV to 12 uV at the four
  corners. A further attempt biased each stage's inputs from its opposite
  output instead of vref (the second stage's tail node sat at 53 mV at
  ss_cold), lifted the integrator's common mode by 70 mV and returned both
  stages to loads of three fingers. It settled faster from that power-up but
  made the sign-off worse (offset sigma 10.9 uV at tt and 13.2 uV at ff_hot,
  720 uV of ripple in one ss_cold sample, 236 uV of start-up ripple at
  ss_cold), and was not kept.
- With every row at every corner (CI run of revision 0008a8e), only the worst
  offset at the extreme corners was missed: the ten ff_hot samples lay from
  -35.2 uV to -6.1 uV, a mean of -17.2 uV, where tt's 30 lay about -7.3 uV.
  The mean moves with the input chopper's NMOS to PMOS ratio, as the charge
  that the two pump into inp through the 10 kOhm source should, and the spread
  over the samples grew wherever a switch was narrowed below 50 um, which
  points to the switches' resistance against the pairs' gates. The table gives the runs of
  ``chop_offset`` with the first 10 samples at tt and ff_hot (sigma over n,
  so below the sign-off's). NMOS of 100 um and PMOS of 50 um are kept. At
  ss_cold and ss_hot their 10 samples read means of +3.7 uV and +0.6 uV and a
  worst of 12.4 uV, and the CI run of revision a38a617 met every variant row
  at every corner with them (worst offset 20.6 uV over tt's 30 samples and
  14.8 uV over the other corners' 10, sigma at most 9.4 uV).

.. list-table:: Input chopper sizes, offset over 10 mismatch samples (uV)
   :header-rows: 1

   * - NMOS / PMOS (um)
     - tt mean, spread
     - ff_hot mean, spread
     - Worst
   * - 70 / 50
     - -6.4, 6.9
     - -17.2, 8.6
     - 35.2
   * - 75 / 45
     - -1.0, 6.5
     - -9.9, 8.9
     - 30.5
   * - 80 / 40
     - +2.3, 7.2
     - -2.9, 9.5
     - 27.1 (ff_hot sigma 10.02 over n - 1)
   * - 50 / 36
     - -5.4, 8.8
     - -13.9, 8.8
     - 34.6
   * - 56 / 28
     - -1.9, 7.7
     - +0.2, 10.5
     - 19.1 (ff_hot sigma 11.1 over n - 1)
   * - 90 / 50
     - +0.4, 6.4
     - -5.1, 9.2
     - 21.8
   * - 100 / 50
     - +4.3, 6.4
     - +1.4, 8.9
     - 17.7

- The wider tail left 53.5 deg of phase margin in fast mode at ff_hot. Miller
  capacitors of 1.9 pF (``wcc=31``, 1.7 pF in ``putrail``) gave 60.4 deg there,
  but missed at 0 C (see Phase margin at 0 C).

.. list-table:: Start-up attempts, ripple peak to peak 1 ms after clk starts
   :header-rows: 1

   * - Attempt
     - tt (uV)
     - ss_cold (uV)
   * - one stage, loads 4 of 5, two held samples, 10 nA
     - 93
     - 700, ringing
   * - one stage, loads 4 of 5, two held samples, 5 nA
     - 38 (at 2 ms)
     - 500, ringing, settled at 1.6 ms
   * - one stage, loads 3 of 5, two held samples, 5 nA
     - 400, still settling
     - 160
   * - one stage, loads 3 of 5, two held samples, 10 nA
     - 132
     - 300
   * - two stages, two held samples, 10 nA
     - 1700 overshoot at 0.34 ms, 15 at 1.2 ms
     - 40
   * - two stages, one held sample of swapped polarity, 10 nA
     - 63
     - 31

The variant's tail, top fold sources, bottom mirror and Miller capacitors are
parameters of the shared block files, whose defaults are the drawn devices.
The sizing flow's netlist editor then failed its test on the amplifier's own
netlists (XMPT needs numeric w and nf), because it read ``{4*ftail}`` as text.
It now evaluates such values at the subcircuit's defaults before it edits a
device, and fails on an expression that the defaults do not resolve.

Benches from power-up
~~~~~~~~~~~~~~~~~~~~~

No bench that judges the ripple loop presets, forces or holds a node of it.
The noise bench alone holds the integrator, through 1 GOhm, at the levels that
the loop settled to in its own run from power-up, and only for the .noise
operating point, where a standing clock would leave c1 and c2 floating; it
judges noise and not the loop, and it stops if those levels still move. The
timing bench reads xfer, p1 and p2 inside the variant and drives none of
them. Every transient bench of the variant ramps the supplies from 0 V in
10 us and starts clk at 20 us, or starts from the operating point that the circuit leaves, and judges
only after the loop has settled by itself. Where the loop must hold a
correction, the bench draws 25 nA from tl (``itl xdut.tl 0 25n``), about
3.6 mV at the input at tt, or three sigma of the standing offset. The SAR's
conversions are synchronous with clk, an odd number of half periods apart, and
its switch tracks from 6 us to 14 us after a clk edge at 25 kHz. Those three
figures are parameters of the sampling and timing decks.

.. list-table::
   :header-rows: 1

   * - Bench
     - Start
     - Judged
   * - chop_offset
     - power-up, clk from 20 us
     - three periods from 900 us after clk starts, mean and half-period
       levels
   * - chop_startup
     - power-up in slow mode (event 1), or in fast mode with clk held high and
       then slow mode with clk from 100 us (event 2), 25 nA from tl
     - ripple over four periods 1 ms after clk starts, mean at 1 ms against
       2 ms
   * - chop_sample
     - power-up, eight conversions from 700 us after clk starts, five half
       periods apart
     - every held sample, and the last three pairs against a run without
       conversions
   * - chop_drift
     - power-up, clk stopped 400 us after it starts, 25 nA from tl
     - out against the input when the next edge is due and 2 ms later
   * - chop_timing
     - power-up at 1.62 V and 1.98 V
     - edges 5 to 11, xfer against the SAR's tracking, and xfer in the gaps
   * - chop_recover
     - power-up or the standing operating point, clk running in slow mode
     - the last 2 us of each of 11 events, away from mid-supply

The drift is read as out against the input, so it is referred to the input
with no weight of the correction to estimate. The kick figure is the mean of
the held samples over whole pairs against the input, less the mean of out
against the input at the same instants in a second run without conversions.
Each held sample is read 5 ns before its switch opens, because the switch's
own charge injection belongs to the SAR. The start-up mean is the change
between the two readings, so it catches a loop that is still moving and not a
settled offset, which the offset rows judge.

The timing bench takes a transfer that is still open at the next edge as
ending there, which fails the margin. It exits with an error if an edge has no
transfer at all. Run with the window of today's loop (``run``) in place of
xfer on a copy of the deck, it read a margin of -8.7 us, since that window ends
15.7 us to 16.7 us after its edge. The sampling instant of the next edge comes
16 ns after that edge at tt.

On the sampled loop, whose transfer pulse xfer follows each clk edge, the
timing deck read the end of xfer 2.5 us to 3.1 us after the edge at tt, a
margin of 5.39 us at 1.62 V and 4.87 us at 1.98 V against tracking from 8 us,
and no transfer in a gap. Tracking now runs from 6 us to 14 us, and the CI run
of revision 982460f read these margins, with no transfer in a gap at any
corner or supply. xfer ends 2.1 us to 4.5 us after its edge, latest at ss_hot
and 1.98 V, since the transfer timer is discharged from the supply to its
detector's trip by an ibias copy.

.. list-table:: chop_timing margin (us), schematic, CI run of 982460f
   :header-rows: 1

   * - Corner
     - 1.62 V
     - 1.98 V
   * - tt
     - 3.38
     - 2.87
   * - ss_cold
     - 2.61
     - 2.03
   * - ss_hot
     - 2.31
     - 1.53
   * - ff_hot
     - 3.90
     - 3.44

These failures were met with the benches.

- ngspice expands ``$&`` only for a vector, so ``$&abs(reading)`` stopped the
  sampling deck. The magnitude is taken into a vector first.
- ``signoff sim`` runs every sample of a row that has samples unless
  ``--samples`` is given, and the first offset run took 30 runs at once. Give
  ``--samples 0`` or a small count while working.
- The windowed loop had no net xfer, so the timing deck stopped with
  "no such vector" and its two rows were not measured.

The table gives the figures at tt on the windowed loop, which the sampled
loop replaced, without mismatch unless stated.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - chop_offset_sigma
     - 76.3 uV (30 samples, 1.2 ms of settling), 95.5 uV (3 samples, 0.8 ms)
     - 10 uV
   * - chop_offset_worst
     - 231 uV (30 samples)
     - 30 uV
   * - chop_ripple
     - 183 uV (30 samples)
     - 220 uV
   * - chop_startup_ripple
     - 101.7 uV (event 1), 1395.5 uV (event 2)
     - 220 uV
   * - chop_startup_mean
     - 0.22 uV (event 1), 12.8 uV (event 2)
     - 10 uV
   * - chop_sample_error
     - 7963 uV
     - 220 uV
   * - chop_kick_offset
     - 84.9 uV
     - 10 uV
   * - chop_drift
     - 1.95 uV (low), 1.34 uV (high)
     - 10 uV
   * - chop_recovery
     - 0 events, worst error 0.85 mV (event 8)
     - 0

From power-up the windowed loop settled in about 500 us with 25 nA drawn from tl, and
then left a mean error of -29 uV and a ripple of 101 uV. The one sample
that was run at both settling times read -180.0 uV after 1.2 ms and -181.7 uV
after 0.8 ms, so 0.8 ms is enough for it. From fast mode with clk held, the
correction pair's tail is off and the window never opens, and the ripple is
still 1.4 mV 1 ms after clk starts. The sampling deck's input rests at
0.6 VDD, where the output against the input at 11.5 us after each edge grows
from 4.8 mV to 8 mV over 1.5 ms with or without conversions and with or
without the 10 pF load, while at mid-supply it stays under 1 uV. Because the
window of this loop runs from 4 us to 15.5 us, it also integrates every
conversion.

A copy of the netlist with the gates of the hold switches XHA and XHB on vss,
so that the integrator never moves, read a start-up ripple of 7239 uV in both
events at tt, and a start-up mean of 0.21 uV and 0.25 uV, so it is the ripple
row that catches a loop that never integrates. The planted fault
``tests/faults/chop_integrator_open.patch`` ties off the sampled loop's
transfer switches in the same way, and reads 7235 uV of start-up ripple and
0.65 uV of start-up mean in event 1 at tt.

The first sampled loop, with one preamplifier stage and two held samples, read
these figures at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - chop_offset_worst
     - -34.9 uV and -47.8 uV (samples 1 and 2)
     - 30 uV
   * - chop_ripple
     - 49.1 uV and 159.9 uV (samples 1 and 2)
     - 220 uV
   * - chop_startup_ripple
     - 181.0 uV (event 1), 167.7 uV (event 2)
     - 220 uV
   * - chop_startup_mean
     - 2.89 uV (event 1), 2.58 uV (event 2)
     - 10 uV
   * - chop_sample_error
     - 85.0 uV
     - 220 uV
   * - chop_kick_offset
     - 52.2 uV (54.4 uV with conversions, 2.1 uV without)
     - 10 uV
   * - chop_drift
     - 2.50 uV (low), 2.47 uV (high)
     - 10 uV
   * - chop_timing
     - 5.39 us (1.62 V), 4.87 us (1.98 V)
     - at least 1 us
   * - chop_gap_windows
     - 0 at both supplies
     - 0

Crossings of the variant
~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings-chop`` first runs the variant's shortest benches (idle,
timing and the 11 recovery events) on the schematic at four crossings: ff
with 1.62 V, 70 C and low passives (ff_hot_low), ss with 1.98 V, 0 C and high
passives (ss_cold_high), and ff at 0 C with low passives at 1.62 V and 1.98 V
(ff_cold_low and ff_cold_high). It then runs the loop bench at every crossing
of 1.62 V and 1.98 V with 0 C and 70 C, for tt, and for ss and ff with high
and with low passives, in both modes and with clk held at either level
(``crossings/putrail_chop_loop_crossings.toml``, 160 runs), which takes in
the four crossings above. On the netlists of revision 982460f both passed
every row, in 248 s and 93 s on 3 cores. The thinnest phase margin is 60.2 deg with the transistors and
passives of the corners (ff_cold_low, slow mode) and 59.0 deg with passives
against transistors (ss with low passives, 1.62 V, 0 C, slow mode). The least
UGF is 173 kHz slow and 1477 kHz fast, both at ss_hot. The standing phase
moves no phase margin by more than 0.02 deg.

.. list-table:: make crossings-chop, schematic, netlists of revision 982460f (UGF and phase margin from the loop run)
   :header-rows: 1

   * - Row
     - ff_hot_low
     - ss_cold_high
     - ff_cold_low
     - ff_cold_high
   * - chop_idd_slow (uA)
     - 5.69
     - 4.99
     - 5.01
     - 5.78
   * - chop_idd_fast (uA)
     - 25.7
     - 24.9
     - 23.2
     - 26.2
   * - chop_ugf_slow (kHz)
     - 241.9
     - 220.1
     - 273.7
     - 312.8
   * - chop_ugf_fast (kHz)
     - 1605
     - 2273
     - 1786
     - 2209
   * - chop_pm, slow and fast (deg)
     - 67.0, 72.1
     - 69.7, 82.4
     - 60.2, 65.4
     - 64.6, 71.5
   * - chop_timing (us)
     - 3.90
     - 2.03
     - 4.14
     - 3.80
   * - chop_gap_windows
     - 0
     - 0
     - 0
     - 0
   * - chop_recovery (events)
     - 0 of 11
     - 0 of 11
     - 0 of 11
     - 0 of 11

Phase margin at 0 C
~~~~~~~~~~~~~~~~~~~

With Miller capacitors of 1.9 pF and Rz of 15 kOhm the follower's phase margin
missed 55 deg with fast transistors at 0 C: 48.1 deg in fast mode and
51.7 deg in slow mode at 1.62 V, and 54.2 deg in fast mode at 1.98 V
(``signoff run signoff/putrail_chop_cold.toml`` on revision 80b580c,
schematic). The configuration's four corners and the two crossings run at
that time never put fast or typical transistors at 0 C, and at those four
corners the margin was only 4 deg to 5 deg over the limit. The tail of 6.5
master units raises gm1, and with it the UGF, by about 30 % against
``putrail``, and the 64 um by 2 um cascodes load the fold nodes, while the
Miller capacitors had grown by only 13 %. The margin falls as the UGF rises,
with the temperature falling (gm1 of devices in weak inversion), with
low-capacitance corners (Cc) and with the supply falling. ss with low
passives, a crossing of passives against transistors, read 46.6 deg.

The fix is Miller capacitors of 2.45 pF (``wcc=35`` on ``putrail_output``),
1.44 times those of ``putrail``, and Rz of 19.4 kOhm (``lrz=40``, a parameter
of ``putrail_output`` whose default is the drawn 30.7 um, so ``putrail`` is
unchanged). No other device changed. The table gives the attempts, each the
loop bench at the 20 crossings of the loop crossing run in both modes with
clk held high (80 runs each, about 20 s on 8 cores), on copies of the
netlists. "Corners" means tt, ss with high passives and ff with low passives,
as in the configurations, and "all" adds ss with low passives and ff with high
passives.

.. list-table:: Compensation attempts, schematic, least over the crossings
   :header-rows: 1

   * - Cc (pF), wcc
     - Rz length (um)
     - Phase margin, corners (deg)
     - Phase margin, all (deg)
     - UGF slow, fast (kHz)
   * - 1.92, 31
     - 30.7
     - 48.1
     - 46.6
     - 217, 1546
   * - 1.92, 31
     - 40
     - 52.9
     - 51.6
     - 218, 1777
   * - 1.92, 31
     - 50
     - 54.8
     - 49.2 (ff, high passives, fast)
     - 218, 2006
   * - 2.18, 33
     - 36, 40, 44
     - 56.3, 57.0, 57.6
     - 55.2, 55.8, 56.3
     - 194, 1503 to 1730
   * - 2.31, 34
     - 36, 40, 44
     - 58.0, 58.7, 59.3
     - 56.9, 57.4, 58.0
     - 183, 1431 to 1652
   * - 2.45, 35
     - 30.7
     - 58.7
     - 57.6
     - 173, 1259
   * - 2.45, 35
     - 36, 40, 44
     - 59.6, 60.2, 60.9
     - 58.4, 59.0, 59.5
     - 173, 1364 to 1577
   * - 2.59, 36
     - 30.7, 36
     - 60.1, 61.0
     - 59.0, 59.8
     - 164, 1199 to 1300
   * - 2.89, 38
     - 30.7
     - 62.7
     - 61.6
     - 148, 1089

Slow mode needs the larger Cc, since a longer Rz alone helps fast mode and
barely moves slow mode, and at 50 um it costs the fast loop with high
passives about 17 deg. At 2.89 pF the slow UGF misses 150 kHz at ss_hot.

The first fix kept Rz at 15 kOhm with 2.45 pF, because a longer Rz moves the
fast-mode zero toward the fast UGF. Its clean-clone CI run (revision c9db704)
met every phase margin and missed ``chop_offset_sigma_corners`` at ff_hot,
10.08 uV against 10 (9.39 uV with 1.9 pF). Nine of the ten samples moved by
less than 1.4 uV, and sample 7 moved from 7.8 uV to 15.7 uV. Runs of 2.6 ms
show that sample's mean wandering by about 3 uV from one 160 us window to the
next (10.7 uV to 14.5 uV with 2.45 pF, 7.5 uV to 10.8 uV with 1.9 pF), so the
row sits near its limit at ff_hot whatever the compensation. With Rz
lengthened, the same ten samples (``signoff sim ... chop_offset --corner
ff_hot --samples 10``) read a sigma of 8.77 uV with 2.31 pF and 40 um,
9.08 uV with 2.31 pF and 44 um, and 8.83 uV with 2.45 pF and 40 um, and the
last is kept. 1 / (2 pi Rz Cc) is then 3.4 MHz with typical passives and
2.6 MHz with high passives, against fast UGFs of 1.48 MHz to 2.70 MHz over the
crossings.

.. list-table:: Phase margin (deg) at the crossings, slow and fast mode, schematic, 1.9 pF and 15 kOhm (80b580c) against 2.45 pF and 19.4 kOhm (982460f)
   :header-rows: 1

   * - Transistors, passives
     - Supply, temperature
     - Before
     - After
   * - tt
     - 1.62 V, 0 C
     - 55.5, 56.3
     - 63.5, 73.5
   * - tt
     - 1.62 V, 70 C
     - 62.1, 62.7
     - 69.4, 79.5
   * - tt
     - 1.98 V, 0 C
     - 58.9, 62.2
     - 67.2, 78.0
   * - tt
     - 1.98 V, 70 C
     - 65.0, 67.7
     - 72.3, 84.1
   * - ss, high
     - 1.62 V, 0 C
     - 59.0, 64.0
     - 66.7, 80.6
   * - ss, high
     - 1.62 V, 70 C
     - 64.8, 69.7
     - 71.7, 86.1
   * - ss, high
     - 1.98 V, 0 C
     - 61.9, 69.7
     - 69.7, 82.4
   * - ss, high
     - 1.98 V, 70 C
     - 67.2, 74.6
     - 74.1, 89.6
   * - ff, low
     - 1.62 V, 0 C
     - 51.7, 48.1
     - 60.2, 65.4
   * - ff, low
     - 1.62 V, 70 C
     - 59.3, 55.1
     - 67.0, 72.1
   * - ff, low
     - 1.98 V, 0 C
     - 55.9, 54.2
     - 64.6, 71.5
   * - ff, low
     - 1.98 V, 70 C
     - 62.8, 60.4
     - 70.4, 77.6
   * - ss, low
     - 1.62 V, 0 C
     - 50.8, 46.6
     - 59.0, 63.5
   * - ss, low
     - 1.62 V, 70 C
     - 57.2, 52.6
     - 64.7, 69.2
   * - ss, low
     - 1.98 V, 0 C
     - 53.3, 51.8
     - 61.8, 69.4
   * - ss, low
     - 1.98 V, 70 C
     - 59.6, 57.0
     - 67.1, 74.2
   * - ff, high
     - 1.62 V, 0 C
     - 60.3, 65.9
     - 68.3, 81.4
   * - ff, high
     - 1.62 V, 70 C
     - 67.1, 72.5
     - 74.1, 88.2
   * - ff, high
     - 1.98 V, 0 C
     - 64.7, 71.5
     - 72.9, 79.2
   * - ff, high
     - 1.98 V, 70 C
     - 70.5, 77.8
     - 77.5, 89.4

The larger capacitors lower the slow UGF by about 20 %, so the slow loop
settles the SAR's kick and each chop edge more slowly. In the clean-clone CI
run of revision 982460f every variant row held at every corner, against the
run of a38a617: the held-sample error rose from 59.9 uV to 82.0 uV and the
settled ripple at the extreme corners from 136 uV to 160 uV (both ss_cold,
limit 220 uV), the start-up mean change from 2.9 uV to 4.3 uV (limit 10 uV),
and the offset sigma at ff_hot fell from 9.39 uV to 8.83 uV.
``signoff/putrail_chop_cold.toml`` keeps the two cold fast corners in CI, and
read 60.2 deg at worst in that run.

Bench times on the variant
~~~~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone CI run of revision 982460f, with every row at every
corner, the variant's configuration took 1321 s for its rows and 299 s for its
two planted faults, beside ``putrailbuffer.toml`` on the same 8 cores. The
table gives each run's time in that run, read from the times of each run's
files, with every core busy. The offset runs take more than half of the
variant's CPU time. The run of revision a38a617, before the Miller capacitors
and Rz grew, took 1153 s and 207 s, with each bench's sum between 38 % lower
and 8 % higher than in the table. ``putrailbuffer.toml``, which did not
change, took 954 s for its rows in that run against 1256 s in this one, so
much of the difference is the machine's speed in the two runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Shortest (s)
     - Longest (s)
     - Sum (s)
   * - chop_drift
     - 8
     - 37.3
     - 44.9
     - 333
   * - chop_idle
     - 8
     - 9.7
     - 53.0
     - 235
   * - chop_loop
     - 16
     - 3.2
     - 13.8
     - 126
   * - chop_noise
     - 4
     - 45.9
     - 67.8
     - 220
   * - chop_offset
     - 60
     - 74.4
     - 124.9
     - 5602
   * - chop_recover
     - 44
     - 2.6
     - 117.4
     - 1053
   * - chop_sample
     - 4
     - 200.7
     - 247.2
     - 881
   * - chop_startup
     - 8
     - 176.7
     - 221.0
     - 1589
   * - chop_timing
     - 8
     - 28.5
     - 34.7
     - 256

In that run ngspice found the standing operating point of ``chop_recover``'s
event 6 (fast mode with clk held, then slow mode) at tt and ff_hot only by
its transient fallback, after gmin and source stepping failed, and the
sign-off noted it (at ff_hot alone in the run of a38a617). The event judges the
recovery from whatever state the circuit starts in, and it recovered.

At the tt-only stage, before the corners were added, the configuration took
91 s for its rows and 13 s for its planted fault.

The idle bench first ran 400 us, and with the window the current still moved
by 2.3 % between its two windows. It now runs 800 us.

The benches that start from power-up were timed one run at a time at tt with
two or three runs at once, each on one thread.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Run time (s)
   * - chop_offset
     - 0.98 ms
     - 26 to 35
   * - chop_startup
     - 2.18 ms and 2.26 ms
     - 56
   * - chop_sample
     - 2 runs of 2.33 ms
     - 119
   * - chop_drift
     - 2.43 ms, 2 ms of it with clk stopped
     - 12 to 13
   * - chop_timing
     - 0.26 ms
     - 10 to 19
   * - chop_recover
     - 0.2 ms to 2.25 ms
     - 2 to 29

The planted fault ``tests/faults/chop_bottom_phases_crossed.patch`` crosses
CH3's phases. Below about 0.6 V at the input, where the P pair carries the
signal, the follower's loop turns positive, and ``chop_recovery`` counts a
stuck event in 10 of its 11 runs at tt. Only the return to 0.7 VDD, where the
N pair carries the signal, passes.
