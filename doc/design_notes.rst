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

Common-mode sweep at the rails
------------------------------

A follower cannot bring out to 0 V or VDD into the 100 kOhm load, so at
those two input levels the loop gain never reached unity and the sweep read
100 %. The cmsweep bench now shifts the level in the loop break, so out stays
at mid-supply while the inputs see every common mode from 0 V to VDD.

Operating regions at the crossings
----------------------------------

Operating points of the follower in fast mode were listed with ngspice's
``show`` at ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 70 C) with the input at
0.15 V, mid-supply and VDD minus 0.15 V, on the sized netlists. The buffer and
loop benches ran at both corners in the sign-off and met their rows. Apart
from the lower halves of the split starved diodes and the self-cascoded feet
of the ibias mirror, which run in triode by design, these devices sit at or
below 50 mV above Vdsat:

.. list-table::
   :header-rows: 1

   * - Corner and input
     - Device
     - Vds (V)
     - Vdsat (V)
     - Note
   * - ss_cold, every input
     - XAB.XMSK, PMOS stack sink
     - 0.059
     - 0.058
     - At the edge of saturation, which is the headroom limit of the PMOS stack
   * - ss_cold, 0.15 V
     - XSUM.XMBL and XMBR, bottom mirror
     - 0.139
     - 0.099
     - The P pair adds 1.2 uA to each
   * - ss_cold, VDD minus 0.15 V
     - XAB.XMAP and XMAN, floating pair
     - 0.079
     - 0.042 and 0.048
     - The output PMOS sources the load current, so gp and gn sit close together
   * - ff_hot, every input
     - XSUM.XMBL and XMBR, bottom mirror
     - 0.144
     - 0.100 to 0.125
     - Still saturated, and the fast-mode gain at ff_hot is 99.9 dB
