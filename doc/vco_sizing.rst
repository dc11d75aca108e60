Sizing of the 0.6 V ring VCO
============================

This note describes the VCO block that ``furlong size`` sized and that the repository lays out and takes through
sign-off. It gives the target, the attempts that led to it, the chosen devices and the constraint that binds them,
the wiring rounds between the sizer and the layout, and the figures of the extracted block. Read the sizing tool
note for how the model and the sizer work, and the device fit note for the fitted devices.

The design
----------

The block is the five-stage current-starved ring of the plan. Each stage is an inverter pair M2 and M3 between the
starving nfet M1 and the starving pfet M4. M11 (gate VCTRL) and M10 (gate VDD) draw the reference current from the
pfet diode M12 on vbp. M13 mirrors it into the nfet diode M14 on vbn, every M4 mirrors M12 and every M1 mirrors
M14. Two inverters, MP1 and MN1 into MP2 and MN2, drive OUT from the last ring node n5, and the gate of MC loads n5
for start-up.

The block departs from the plan in its bodies and its bias. Every device is conventional, with its body on its
rail, and every M4 mirrors M12. The plan first had M1 and M14 as DTMOS nfets in a deep n-well with their summed body
current under 10 % of the mirror current, which no sizing holds (section "DTMOS M1 and M14" below). It then dropped
that limit and biased the pull-up from a DTMOS replica of M1, and no sizing of that bias holds the pull-up and
pull-down currents within 20 % of each other at every corner (section "DTMOS with the replica bias"). The layout has no deep n-well. The sizer offers M2 as conventional only, because a DTMOS M2 would need a p-well island in every
stage. The third review in the design review table read the requirements and this changed plan and tried to break
it. Its findings are rows R3-1 to R3-10 there.

.. list-table:: Devices of ``design/vco/sizing.json``
   :header-rows: 1

   * - Device
     - Role
     - Size
   * - M1 (x5)
     - starving nfet
     - 2 um x 0.5 um
   * - M2 (x5)
     - inverter nfet
     - 2 um x 0.15 um
   * - M3 (x5)
     - inverter pfet
     - 96 fingers of 1 um x 0.25 um
   * - M4 (x5)
     - starving pfet
     - 64 fingers of 1 um x 0.25 um
   * - M10
     - fixed leg
     - stack of 48 of 0.42 um x 5 um
   * - M11
     - control leg
     - stack of 8 of 0.42 um x 5 um
   * - M12
     - pfet mirror diode
     - 64 fingers of 1 um x 0.25 um
   * - M13
     - pfet mirror output
     - 64 fingers of 1 um x 0.25 um
   * - M14
     - nfet mirror diode
     - 2 um x 0.5 um
   * - MP1, MN1
     - first buffer inverter
     - 1 um x 0.15 um, 2 um x 0.5 um
   * - MP2, MN2
     - second buffer inverter
     - 1 um x 0.15 um, 2 um x 0.5 um
   * - MC
     - start-up load on n5
     - 10 um x 2 um

The gate area that ``design/vco/sizing.json`` records is 379.4 um2 with every stage counted. The layout's bounding
box is 2,927 um2 (the ``vco.area_um2`` figure of the sign-off run below), against 3,943 um2 for the block that the
sizer gave before the wiring was split and 5,314 um2 for the hand-sized first cut.

The target
----------

``design/vco/target.toml`` asks for fmax = 8 kHz within 10 % at tt and 27 C into 10 fF and at most 1,600 fJ per cycle
at fmax there, with the wiring of ``design/vco/wiring.json``. It holds, at the nine corners and temperatures of the
specification and at the crossings sf at 27 and 85 C and fs at -40 and 27 C, a tuning ratio of at least 4.6, power
at fmax of at most 120 nW, a duty cycle at OUT inside 40 to 60 % with three sigma of its mismatch spread, every off
switch leaking under 10 % of the starving current at fmin, a summed DTMOS body current under 10 % of the mirror
current, the starving and mirror devices at least 3 thermal voltages from their triode edge, pull-up and
pull-down currents within 20 % of each other, and the last ring node loaded at least 20 % above the others. The
committed sizing holds that last constraint with 33.1 % at ss and -40 C.

The step asked for 10 kHz and 100 fJ. The sizer reached neither once the layout's wiring was in the model, and the
next sections show how the target moved. No row of the specification was relaxed. Three of the sizer's own choices
were given up on the way.

- The saturation margin of 4 thermal voltages, which the previous target held, went to 3. At 10 kHz no sizing held
  4 or 3.5 thermal voltages on M4 at ss and -40 C, even without any crossing.
- sf at -40 C left the sizer's corners. No sizing held vbp above its floor there (the closest gave 6.1 to 11.9 mV
  against 80 mV), because the fast nfet legs draw a reference current that the slow pfet diode can carry only with
  all of its gate drive.
- fs at 85 C left the sizer's corners. No sizing held the off M3 under 10 % of the starving current at fmin there
  (the closest gave 13.6 to 23 %). By the committed fit, a pfet finger of 1 um by 0.25 um leaks 2.6 pA there with
  V_GS = 0, against 14 pA on at \|V_GS\| = 0.52 V at ss and -40 C, where M3 must still pass the fmax current.

Both crossings are run on the extracted block below.

Attempts
--------

Each attempt is one ``furlong size`` run on a copy of the target. When the sizer found no sizing, it named the
constraint and corner of the closest design, as the table shows. The energy target started at 100 fJ and was
doubled after each miss. The attempts started eight or 24 walks, and the sizer now starts 24. The last row
is the same target with the model whose wiring is split by the net at each capacitor's other end (sizing tool note).
With the summed wiring, the round 6 block was predicted 6.7 to 12.2 % under its extracted frequency.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 22 38

   * - fmax target
     - Energy target
     - Saturation margin
     - Crossings held, wiring read
     - Result, with the closest design's binding constraint
   * - 10 kHz
     - 100 to 800 fJ
     - 4 V_T
     - sf and fs at all three temperatures, none
     - none. Energy 402 and 636 fJ at tt and 27 C for the two lowest targets, then balance 1.44 and vbp 6.1 mV at sf
       and -40 C
   * - 10 kHz
     - 800 to 6,400 fJ
     - 4 V_T
     - the same, none, with wider mirror lists
     - none. vbp 6.1 to 11.9 mV at sf and -40 C against 80 mV
   * - 10 kHz
     - 100 to 3,200 fJ
     - 4 V_T
     - all but sf at -40 C, none
     - none. Energy 420 fJ for 100 fJ, then off leakage 13.6 to 23 % at fs and 85 C
   * - 10 kHz
     - 100 to 3,200 fJ
     - 4 V_T
     - all but sf at -40 C and fs at 85 C, none
     - none. Energy 420 to 523 fJ for 100 to 400 fJ, then M4 V_DS 67.9 to 71.6 mV at ss and -40 C against 80.4 mV
   * - 10 kHz
     - 400 and 800 fJ
     - 4 V_T
     - no crossing, none
     - none. Energy 485 fJ for 400 fJ, M4 V_DS 67.6 mV at ss and -40 C for 800 fJ
   * - 10 kHz
     - 100 to 800 fJ
     - 3.5 V_T
     - sf 27 and 85 C, fs -40 and 27 C, none
     - none. Energy 485 fJ for 100 to 400 fJ, M4 V_DS 68.1 mV at tt and -40 C against 70.3 mV for 800 fJ
   * - 10 kHz
     - 400 and 800 fJ
     - 3 V_T
     - the same, none
     - 800 fJ met (wiring round 1). Energy 488 fJ for 400 fJ
   * - 10 kHz
     - 800 to 6,400 fJ
     - 3 V_T
     - the same, round 1
     - 3,200 fJ met with 24 walks (wiring round 2). M4 V_DS 47.2 to 59.6 mV at ss and -40 C against 60.3 mV
       below it
   * - 10 kHz
     - 3,200 and 6,400 fJ
     - 3 V_T
     - the same, round 2
     - none. M4 V_DS 58.1 and 60.2 mV at ss and -40 C against 60.3 mV
   * - 8 kHz
     - 800 and 1,600 fJ
     - 3 V_T
     - the same, round 1
     - 1,600 fJ met (wiring round 4). Energy 932 fJ for 800 fJ
   * - 8 kHz
     - 800 and 1,600 fJ
     - 3 V_T
     - the same, round 4
     - 1,600 fJ met (wiring round 5). Energy 926 fJ for 800 fJ
   * - 8 kHz
     - 1,600 fJ
     - 3 V_T
     - the same, round 5
     - met (wiring round 6), the block before the wiring was split
   * - 8 kHz
     - 1,600 fJ
     - 3 V_T
     - the same, round 6 and then round 7, split
     - met (wiring rounds 7 and 8), the sizing committed before the leg model
   * - 8 kHz
     - 1,600 fJ
     - 3 V_T
     - the same with the leg model and its three constraints, round 7, split
     - met (wiring round 9), the sizing committed before the hot-corner terms
   * - 8 kHz
     - 1,600 fJ
     - 3 V_T
     - the same with the hot-corner terms of the model, round 7, split
     - met (wiring round 10), the committed sizing

Why the saturation of M4 binds
------------------------------

At ss and -40 C, M3 must pass the fmax current of the stage while M4 keeps its drain-source voltage. With its gate at
0 V, M3's source sits at n V_T ln(I / I_0) above its gate, so doubling M3 raises M4's V_DS by only n V_T ln 2, about
18 mV for n = 1.3. It also doubles M3's share of the charge on every ring node and the leakage of the off M3 at ff
and 85 C, and the ring then needs more current for the same frequency, which takes back part of the gain. The wiring
makes it worse, because M3's drain and source lines run beside the ring node and its metal grows with M3. The
committed sizing's closest margins are the balance of the edges, 1.17 at fs and -40 C against 1.2, M4 V_DS, 63.3 mV
at ss and -40 C against 60.3 mV, the tuning ratio, 4.882 at sf and 27 C against 4.6, and the energy, 1,429 fJ against
1,600 fJ.

.. list-table:: Model figures of the committed sizing from ``make size``, as ``design/vco/sizing.json`` records them, worst over the corners and crossings it holds
   :header-rows: 1

   * - Constraint
     - Worst figure
     - Where
   * - fmax
     - 8.050 kHz
     - tt, 27 C
   * - energy at fmax
     - 1,429 fJ
     - tt, 27 C
   * - power at fmax
     - 37.93 nW
     - ff, 85 C
   * - tuning ratio
     - 4.882
     - sf, 27 C
   * - duty cycle
     - 48.3 % with sigma 1.74 %
     - fs, -40 C
   * - vbp
     - 65.8 mV
     - ss, -40 C
   * - M4 V_DS
     - 63.3 mV
     - ss, -40 C
   * - balance
     - 1.17
     - fs, -40 C
   * - off leakage at fmin
     - 2.74 %
     - ff, 85 C
   * - leaked share of a leg
     - 1.29 %
     - ss, 85 C
   * - leg charge time
     - 0.326 periods of fmin
     - sf, 85 C
   * - sign-off budget
     - 84 devices, 50.8 core-minutes
     - every corner

Wiring rounds
-------------

Each round sizes with the wiring file of an earlier layout, emits, lays out, extracts with ``make extract`` and runs
``furlong wiring``. The fmax columns give the sizing's fmax at tt and 27 C from ``furlong predict``, with the
wiring it was sized with and with the wiring of its own layout, and the move between the two.

.. list-table::
   :header-rows: 1

   * - Round
     - Target
     - Wiring read
     - Ring-node wiring of its layout
     - fmax, wiring read
     - fmax, own wiring
     - Move
   * - 1
     - 10 kHz, 800 fJ
     - none
     - 83.0 to 87.9 fF
     - 10.84 kHz
     - 5.75 kHz
     - -47 %
   * - 2
     - 10 kHz, 3,200 fJ
     - round 1
     - 142.8 to 147.0 fF
     - 9.16 kHz
     - 7.68 kHz
     - -16 %
   * - 3
     - 10 kHz, 3,200 and 6,400 fJ
     - round 2
     - no sizing
     -
     -
     -
   * - 4
     - 8 kHz, 1,600 fJ
     - round 1
     - 74.3 to 78.7 fF
     - 8.71 kHz
     - 9.09 kHz
     - +4.4 %
   * - 5
     - 8 kHz, 1,600 fJ
     - round 4
     - 74.2 to 77.9 fF
     - 7.974 kHz
     - 7.984 kHz
     - +0.12 %
   * - 6
     - 8 kHz, 1,600 fJ
     - round 5
     - 74.8 to 79.5 fF
     - 7.899 kHz
     - 7.864 kHz
     - -0.44 %
   * - 7
     - 8 kHz, 1,600 fJ, split wiring
     - round 6, split
     - 74.3 to 78.1 fF
     - 8.149 kHz
     - 7.907 kHz
     - -3.0 %
   * - 8
     - 8 kHz, 1,600 fJ, split wiring
     - round 7, split
     - 74.0 to 77.7 fF
     - 7.817 kHz
     - 7.824 kHz
     - +0.09 %
   * - 9
     - 8 kHz, 1,600 fJ, split wiring, leg model
     - round 7, split
     - 74.3 to 78.1 fF
     - 8.037 kHz
     - 8.029 kHz
     - -0.09 %
   * - 10
     - 8 kHz, 1,600 fJ, split wiring, hot-corner terms
     - round 7, split
     - 74.3 to 78.1 fF
     - 8.050 kHz
     - 8.050 kHz
     - 0 %

At 10 kHz the loop diverges. More current needs a larger M3, whose wiring needs more current again, until no sizing
holds M4's saturation at ss and -40 C. At 8 kHz it settles. Rounds 5 and 6 both move fmax by less than 2 %.

Rounds 7 and 8 size the same target with the split wiring. Round 7 read the split wiring of round 6's layout. It
halved M4, M12 and M13, took M11 as a stack of 8 of 0.42 um x 5 um and M2 of 2 um x 0.15 um. The shorter M4 rows
carry less wiring on each inner pull-up node that holds still (34.9 against 66.5 fF), so its own layout moved fmax
by -3.0 %. Round 8 read round 7's layout, went back to M2 of 1 um x 0.5 um, and moved by +0.09 %, under the 2 % that
ends the loop.

Round 9 sizes the same target with the leg model of the sizing tool note, which gives the legs the current that
ngspice gives them and holds their leakage, charge time and sign-off budget. It kept M3, M4, M12, M13 and the legs
of round 8, and took M1 and M14 of 1 um x 2 um and M2 of 2 um x 0.5 um. Its layout carries the ring-node wiring of
round 8 within 0.03 fF, and fmax moved by -0.09 %. Under the leg model ``furlong predict`` gives the round 8
sizing 8.010 kHz at tt and 27 C, and the sizer's constraints, judged once on it at every corner and crossing with
the sizer's own functions, all hold, with 1,420 fJ per cycle and 8.5 um2 less gate area. The walks did not end on
it.

Round 10 sizes the same target with the terms of the sizing tool note's section "The model at the hot corners". It
took M1 and M14 of 2 um x 0.5 um and M2 of 2 um x 0.15 um and kept the rest, which is the sizing of round 7. Its
layout is round 7's layout. The extracted netlist has the SHA-256 that ``design/vco/wiring.json`` records, so the
wiring that the sizing read is its own and fmax did not move. The committed ``design/vco/wiring.json`` and the
committed layout are both round 7's.

Predicted and extracted at tt and 27 C
--------------------------------------

The ``predict`` bench of sign-off runs the extracted block at each control point of the prediction row and compares
its frequency with the one that ``design/vco/sizing.json`` recorded when the sizer wrote it. The figures below come
from the whole sign-off run of the section "Sign-off figures". The power comes from the tuning bench of the same run, which runs
0, 0.3 and 0.6 V among its points, against the power that the sizing recorded.

.. list-table::
   :header-rows: 1

   * - VCTRL
     - Recorded frequency
     - Extracted frequency
     - Error
     - Recorded power
     - Extracted power
   * - 0 V
     - 1.5211 kHz
     - 1.5783 kHz
     - -3.62 %
     - 2.041 nW
     - 2.088 nW
   * - 0.15 V
     - 1.5213 kHz
     - 1.5785 kHz
     - -3.62 %
     -
     -
   * - 0.3 V
     - 1.5312 kHz
     - 1.5885 kHz
     - -3.60 %
     - 2.054 nW
     - 2.101 nW
   * - 0.45 V
     - 1.9171 kHz
     - 1.9776 kHz
     - -3.06 %
     -
     -
   * - 0.6 V
     - 8.0505 kHz
     - 8.0472 kHz
     - +0.04 %
     - 11.50 nW
     - 11.92 nW

The error is the prediction's, 100 (f_pred - f_ext) / f_ext. The row of the specification allows 25 %, and the
project's goal allows 10 %, because a clean error below -16.7 % would hide the planted fault (design review DR-5).
The power is 2 to 4 % under the extracted figure. The energy per cycle at fmax on the extracted block is
1,481 fJ, 11.92 nW at 8.047 kHz, against the target's 1,600 fJ. The round 9 block, committed before the hot-corner
terms, gave errors of +0.43, +0.43, +0.43, +0.77 and +3.42 % at the same points. Before the leg model, the round 8
block gave -2.78, -2.79, -2.85, -4.36 and +1.66 % in its sign-off run at gmin = 1e-12 S, and -1.60, -1.60, -1.67,
-3.44 and +1.88 % at 1e-14 S (next section).

The planted fault ``half_starving_pfet`` halves M4 in the sizing file and builds the schematic, the layout and the
extraction again from it, while the recorded prediction stays. In the same sign-off run it gave these figures, and
the prediction row failed at every point, as the fault asks.

.. list-table::
   :header-rows: 1

   * - VCTRL
     - Extracted frequency with the fault
     - Error
   * - 0 V
     - 1.1179 kHz
     - +36.07 %
   * - 0.15 V
     - 1.1180 kHz
     - +36.08 %
   * - 0.3 V
     - 1.1251 kHz
     - +36.10 %
   * - 0.45 V
     - 1.4011 kHz
     - +36.83 %
   * - 0.6 V
     - 5.6597 kHz
     - +42.24 %

Sign-off at the fit's gmin
--------------------------

``signoff/vco.toml`` now sets ``gmin=1e-14`` in its ``[spice]`` options, the gmin at which the device fit runs
(design review DR-14). Two whole ``signoff run signoff/vco.toml`` runs of the round 8 block, the one committed before
the leg model, compare the two settings. The first ran inside ``.ci/run`` on a clean clone of commit 6b47ceb at
ngspice's default of 1e-12 S, and the second ran in the working tree with ``gmin=1e-14`` and nothing else changed.
Both ended SIGNOFF PASS. Most rows moved by more than 1 %.

.. list-table::
   :header-rows: 1

   * - Row
     - Values that moved by more than 1 %
     - Largest move
     - Where
   * - fmin
     - 13 of 15
     - -5.03 %, 0.8650 to 0.8215 kHz
     - fs, 27 C
   * - tuning_ratio
     - 12 of 15
     - +4.59 %, 5.215 to 5.454
     - fs, 27 C
   * - fmax
     - 1 of 15
     - -1.34 %, 0.8656 to 0.8540 kHz
     - fs, -40 C
   * - power_fmax
     - 5 of 15
     - -4.18 %, 1.510 to 1.446 nW
     - fs, -40 C
   * - duty
     - 35 of 105
     - -4.30 %, 54.33 to 52.00 %
     - ss, -40 C
   * - duty_mismatch
     - 93 of 334
     - -3.50 %, 53.92 to 52.04 %
     - tt, -40 C, sample 1
   * - startup
     - 7 of 30
     - 1.333 to 0.396 cycles
     - fs, -40 C, VCTRL = 0 V
   * - prediction
     - 5 of 5
     - 2.79 to 1.60 % error
     - tt, 27 C, VCTRL = 0.15 V

The worst figures of the binding rows moved less. The tuning ratio's least value went from 4.863 to 4.936 (ff and
-40 C), the power at fmax from 38.74 to 38.66 nW (ff and 85 C), the duty cycle's greatest from 54.35 to 52.55 % and
the start-up's greatest stayed at 1.385 cycles.

ngspice puts gmin across the drain and source junctions of every device, times its finger count. The inner nodes of
the legs, which the design review named, move fmin by only 0.2 to 1.0 %. Transients and operating points of the
extracted block at both settings, with a resistor of the difference placed across each class of junction in turn,
traced the rest at fs and 27 C with VCTRL = 0 V. They ran once from decks that are not committed. Each ring node carries 96 M3 drain fingers to VDD, 96 pS at the
default, which leak up to 58 pA into the node while it is low, against a starving current of about 0.5 nA. That
speeds the rising edges, +3.46 % on fmin. The 160 pfet fingers on each node between M4 and M3 add +2.55 %. On vbp,
the 64 drain fingers of M12 take 13.5 pA of the 530 pA reference, and the mirrored current falls by 1.8 %, -2.24 %
on fmin. On vbn, those of M13 add +1.17 %. All the resistors together reproduce the default's fmin within 0.1 % at
fs and -40, 27 and 85 C, ss and 85 C, and tt and -40 and 27 C, the six points that were run. The power at fmax falls by a near-constant 0.06 to 0.10 nW, the gmin current
from VDD to VSS, which passes 1 % only where the power is small.

The start-up count at -40 C fell because of how the bench counts edges, not because the ring settles sooner. At
1e-14 S, OUT makes one short low pulse about 1 ms after power-up, and the period after it is 4.2 % short, inside the
bench's 5 % tolerance, so the count starts there. At both settings the ring is steady from the edge near 3.8 ms at
tt and -40 C.

Sign-off figures
----------------

``signoff run signoff/vco.toml`` in the working tree of this change ran on the committed block, with the corners
``fs`` and ``ff_low_supply`` of the next section and gmin = 1e-14 S. It ended SIGNOFF PASS, with lock, DRC, LVS,
extraction, the specification, the goal and the fault passed. The rows hold at a supply of 0.6 V, and at ff also at
0.57 V. M10's gate is on VDD, so fmin rises much faster with the supply than fmax, and with the supply 5 % high
(0.63 V) the tuning ratio fails, below 4 at tt and 27 C (section "A supply 5 % high"), so the block needs its supply
held at 0.6 V. Its spec check took 376 s, and the whole run 6 min 30 s on 8 cores, 49.6 core-minutes of user and
system time, against the 50.8 that the sizer's budget law gives its 84 devices and the 80 of the budget. The
``brief:`` rows of ``signoff/pending`` are parts of the plan that are not built yet, which ``signoff`` does not judge,
so the first release is not done. The table gives the worst figure of each binding row from that run, over every
corner, temperature and mismatch sample.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
   * - tuning_ratio
     - at least 4
     - 4.916
     - ff, -40 C
   * - power_fmax
     - at most 150 nW
     - 40.43 nW
     - ff, 85 C
   * - duty
     - 40 to 60 %
     - 47.20 % (greatest 52.50 %)
     - ff at 0.57 V, 85 C
   * - duty_mismatch
     - 40 to 60 %, 16 samples
     - 54.39 % (least 46.86 %)
     - tt, -40 C, sample 3
   * - startup
     - at most 20 cycles
     - 1.393 cycles
     - ss, -40 C, VCTRL = 0.6 V
   * - prediction
     - at most 25 %, goal 10 %
     - 3.62 %
     - tt, 27 C, VCTRL = 0.15 V

At ff and -40 C the model gives a tuning ratio of 5.146 and the extracted block 4.916, 4.5 % less. The sizer's
margin of 15 % over the limit of 4 absorbs that error, and the extracted ratio stays 22.9 % above the limit.

The leg model moved the model's fmin at -40 C to the extracted block's. With the round 8 block, the model before
it gave 0.3013 kHz at tt and -40 C and 0.1524 kHz at ss and -40 C, 15.2 and 15.9 % under that block's 0.3552 and
0.1812 kHz at gmin = 1e-14 S. With the leg model ``furlong predict`` gave the round 9 block 0.3495 and 0.1799 kHz
there, 1.2 % and 0.8 % under its extracted 0.3538 and 0.1813 kHz. With the hot-corner terms it gives the committed
block 0.3476 and 0.1751 kHz, 3.3 % and 1.9 % under its extracted 0.3594 and 0.1785 kHz.

A supply 5 % high
~~~~~~~~~~~~~~~~~

``signoff sim signoff/vco.toml tuning --corner tt --at vdd=0.6,0.63 --at temp=27 --samples 0`` on the extracted
block of commit 2cfb24b (57 s with ``-j 2``) gave fmin 2.351 kHz, fmax 8.845 kHz and a tuning ratio of 3.763 at
0.63 V, tt and 27 C. At 0.6 V it gave the fmin and fmax of the section "Predicted and extracted at tt and 27 C"
within 0.01 %.

Delay ratio of a ring node
~~~~~~~~~~~~~~~~~~~~~~~~~~

The tuning bench prints the rise delay of ring node n2 over its fall delay at VCTRL = 0.6 V, each delay from a
crossing of VDD/2 at n1 to the next crossing of n2, and the stretch row ``delay_ratio`` records it (design review
DR-17). The table holds it from ``signoff run signoff/vco.toml`` on commit 0d6b031, which ended SIGNOFF PASS in
32 min 18 s on 8 cores shared with other jobs, beside the model's figure from ``furlong predict`` of the committed
sizing, which takes each node's share of the ring's rise and fall times.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp. (C)
     - Delay ratio, bench
     - Delay ratio, model
   * - tt
     - -40
     - 0.906
     - 0.731
   * - tt
     - 85
     - 0.506
     - 0.953
   * - ss
     - -40
     - 0.904
     - 0.752
   * - ss
     - 85
     - 0.508
     - 0.938
   * - ff
     - -40
     - 0.907
     - 0.712
   * - ff
     - 85
     - 0.504
     - 0.979
   * - fs
     - -40
     - 0.620
     - 0.923
   * - fs
     - 85
     - 0.248
     - 1.511
   * - ff at 0.57 V
     - -40
     - 0.924
     - 0.721
   * - ff at 0.57 V
     - 85
     - 0.495
     - 1.002

The two disagree, and with temperature they move apart. The bench's node rises faster than it falls, and more so
when hot, because the node between M4 and M3 shares its charge with the output as soon as M3 turns on, so the
output crosses VDD/2 early and then creeps to the rail. The model spreads that shared charge over the whole edge up
to the switching point, so its ratio stays near 0.7 to 1 and rises with temperature instead. The model's frequency
holds, since the period is the sum of both edges, but its split of the period into edges does not, and the model's
delay ratio is no guard of the balance until it does.

Crossings
---------

The corners ``fs`` and ``ff_low_supply`` (ff with the supply 5 % low, 0.57 V) are part of ``signoff/vco.toml``, so
the sign-off run above holds them at -40, 27 and 85 C. sf is not, and ``signoff sim`` ran the tuning and start-up
benches once on the extracted block at sf and -40, 27 and 85 C, with no mismatch sample, from a configuration in
``build/`` that includes ``signoff/vco.toml`` and adds the corner (52 s for both benches with ``-j 6``). The table gives the figures
of the binding rows that those benches measure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Tuning ratio
     - Power at fmax
     - Duty cycle
     - Start-up
   * - sf
     - -40 C
     - 2.216 (fmax 1.034 kHz, fmin 0.467 kHz)
     - 2.38 nW
     - 51.2 to 51.7 %
     - 1.32 cycles
   * - sf
     - 27 C
     - 4.787
     - 19.59 nW
     - 51.9 to 52.0 %
     - 1.43 cycles
   * - sf
     - 85 C
     - 5.697
     - 35.93 nW
     - 51.7 to 52.0 %
     - 1.41 cycles
   * - fs
     - -40 C
     - 5.166
     - 1.45 nW
     - 49.6 to 50.6 %
     - 0.41 cycles
   * - fs
     - 27 C
     - 5.541
     - 6.43 nW
     - 47.9 to 48.8 %
     - 0.36 cycles
   * - fs
     - 85 C
     - 7.133
     - 18.70 nW
     - 47.4 to 47.4 %
     - 0.31 cycles
   * - ff, 0.57 V
     - -40 C
     - 7.500
     - 5.36 nW
     - 49.5 to 50.7 %
     - 1.38 cycles
   * - ff, 0.57 V
     - 27 C
     - 7.148
     - 16.65 nW
     - 48.3 to 49.2 %
     - 0.45 cycles
   * - ff, 0.57 V
     - 85 C
     - 9.226
     - 35.16 nW
     - 47.2 to 47.6 %
     - 1.32 cycles

The start-up column gives the worst of VCTRL = 0 and 0.6 V, against 20 cycles. fs and ff at 0.57 V hold every
row, with the duty cycle under mismatch still at tt alone. sf misses the tuning ratio at -40 C, 2.216 against 4, so
sf is not a corner of the configuration, and ``signoff/pending`` lists the case. At sf and -40 C the fast nfet
legs pull vbp down until the slow pfet mirror runs out of gate drive, and fmax stops rising with VCTRL, as the sizer
found when it tried to hold that crossing. The round 9 block gave 2.221 there, the round 8 block 2.193 at
gmin = 1e-12 S, and the block before the wiring was split 2.613. No passive crossing applies, because the block holds no resistor or capacitor device of the kit, and
the extraction has one corner.

The first cut
-------------

The hand-sized first cut is kept as ``tests/cases/first_cut_sizing.toml``, a test input of the model and the emitter.
Three of its facts still bear on the design review. Its DTMOS M1 and M14 did not meet the limit of 10 % of the
mirror current on the summed body current at ss and ff and 85 C. Its sizes were run once without ``ng_nomodcheck``
at ss, tt and ff and at -40 and 85 C, and none printed a fatal model error. The committed sizing uses fitted sizes
only, and the fit runs its own check without ``ng_nomodcheck`` at all five corners and refuses a size that fails it
(device fit note). The parasitic NPN under its DTMOS nfets (n+ source, p-well at vbn, deep n-well at VDD) was
first estimated at 0.4 nA at ff and 85 C at VCTRL = 0.6 V. The model now carries it from the fit of the kit's NPN
and gives 0.309 nA, 0.185 nW, there, with vbn at 0.292 V (``test_the_npn_under_each_dtmos_nfet_enters_the_supply``).
The committed block has no DTMOS device, so it has no such NPN.

DTMOS M1 and M14
----------------

``design/vco/target_dtmos.toml`` asks for the plan's block with DTMOS M1 and M14 in the deep n-well. It keeps every
constraint of the committed target, the limit of 10 % on the summed body current of vbn among them, and asks for
fmax = 10 kHz within 10 % at tt and 27 C into 10 fF and at most 400 fJ per cycle at fmax there. It offers vbn only
DTMOS fingers of 2 and 10 um by 0.5 and 1 um, up to 32 of them for M1 and up to 128 for M14, counted apart. M12, M13
and M4 are counted apart too, M13 up to 2,048 fingers, M10 and M11 take stacks of up to 64 with W = 1 um and
L = 20 um among the elements, and the buffer and MC are searched sizes. Run it with

    python3 -m furlong size design/vco/target_dtmos.toml --output build/sizing_dtmos.json

which takes about 10 minutes on one core. No sizing meets it, so nothing of it is laid out. The layout script draws
DTMOS M1 and M14 in one p-well island inside the deep n-well (layout guide). Builds of up to 32 fingers each, of
0.42 to 2 um, passed DRC, LVS and extraction in ``signoff run``, and no build with fingers of 10 um or with more
than 32 was run.

The body current binds. Sharing diffusions lowers a DTMOS finger's body share far less than the plan expected. Its
section 1.3 gives 3.2 % for four fingers of 2 um by 0.5 um at ss and 85 C and 5 nA, and the project's model and
ngspice give about three times that. ``test_dtmos_body_share_against_ngspice`` runs those fingers at ss and 85 C
with V_DS = 0.3 V at the gate voltage that carries 5 nA.

.. list-table::
   :header-rows: 1

   * - Fingers
     - Gate
     - Body share, model
     - Body share, ngspice
   * - 1
     - 0.265 V
     - 14.76 %
     - 13.95 %
   * - 4
     - 0.215 V
     - 10.29 %
     - 9.83 %

The diode M14 thus takes most of the 10 % by itself, and the five M1 add their own share scaled by their current
over that of M14. Holding the sum under 10 % takes an M14 that carries tens of times the current of M1, and M13 must
supply it.

Each attempt below is one run of the DTMOS target with only its energy goal changed. The energy target started at
400 fJ and was doubled after each miss. The columns give the closest sizing's summed body current on vbn at ss and
85 C, its energy per cycle at fmax at tt and 27 C, and the constraint that the sizer's last message names.

.. list-table::
   :header-rows: 1

   * - Energy target
     - Body current, ss, 85 C
     - Energy, tt, 27 C
     - Binding constraint of the closest sizing
   * - 400 fJ
     - 32 %
     - 1,591 fJ
     - M1 30 mV outside its fitted window at fs and -40 C
   * - 800 fJ
     - 29.1 %
     - 2,214 fJ
     - body current at ss and 85 C
   * - 1,600 fJ
     - 21.5 %
     - 3,660 fJ
     - energy at tt and 27 C
   * - 3,200 fJ
     - 19.7 %
     - 5,391 fJ
     - body current at ss and 85 C
   * - 6,400 fJ
     - 16.8 %
     - 6,571 fJ
     - body current at ss and 85 C
   * - 12,800 fJ
     - 16.8 %
     - under the target
     - body current at ss and 85 C, with power at fmax 157.6 nW at sf and 85 C

The walks stop at M14 of 4 to 16 times M1. From 3,200 fJ up, the closest sizing also draws more than the sizer's
120 nW at fmax at ff or sf and 85 C. Four more runs fix M1 at one finger of 10 um and M14 at a count of the same
finger, with an energy goal of 25,600 fJ.

.. list-table::
   :header-rows: 1

   * - M14 over M1
     - Body current, ss, 85 C
     - Power at fmax, worst
   * - 16
     - 16.3 %
     - 178.7 nW, ff, 85 C
   * - 32
     - 12.6 %
     - 306.4 nW, sf, 85 C
   * - 64
     - 10.8 %
     - 355.5 nW, ff, 85 C
   * - 128
     - under 10 %
     - 581.3 nW, ff, 85 C

Only M14 at 128 times M1 holds the body current, and it draws nearly four times the specification's 150 nW at fmax
at ff and 85 C. The block therefore keeps conventional M1 and M14, and the DTMOS row stays open in
``signoff/pending`` with the best figure, 10.8 % at M14 of 64 times M1.

Conventional and DTMOS bodies
-----------------------------

You can build the committed sizing with two sets of bodies. ``vco_conventional`` has every body on its rail, which
is the signed-off block under another name, and ``vco_dtmos`` has M1 and M14 as DTMOS nfets in the p-well island of
vbn inside a deep n-well, as the plan's default design had them. ``furlong emit --body conventional`` and
``--body dtmos`` write their views from ``design/vco/sizing.json``, the layout script draws both, and every sign-off
run checks both in DRC and LVS and extracts them. The DTMOS variant is 3,178.5 um2, against 2,927.2 um2 for the
block.

The benches ``conventional`` and ``dtmos`` run the tuning bench on each extracted variant at every corner and
temperature, and ``dtmos_body`` reads the current that vbn feeds into the DTMOS bodies at VCTRL = 0.6 V, where vbn
is highest. In a whole ``signoff run`` of the same benches on 2026-12-26, the rows ``conventional_ratio`` and
``conventional_power`` equalled ``tuning_ratio`` and ``power_fmax`` to the last printed digit at all 15 corners and
temperatures. The tables below come from ``signoff sim signoff/vco.toml conventional dtmos
dtmos_body --samples 0`` on commit 4c0332e, written by ``python3 -m furlong.comparison``. Energy is per cycle at
fmax, the duty cycle spans the seven control points, and the body share is the body current over the current that
M13 feeds into vbn.

.. include:: body_comparison.rst

What DTMOS changes
~~~~~~~~~~~~~~~~~~

At -40 and 27 C the bodies take little, under 0.05 % of the mirror current at -40 C and 2.6 to 6.3 % at 27 C. There
the DTMOS variant runs 2 to 10 % faster than the conventional one at an energy per cycle within 3 % of it. The
DTMOS devices need less gate voltage for the same current, so vbn sits lower (0.355 against 0.458 V at tt and
-40 C in ``furlong predict --body dtmos``), and the short pfet M13, whose drain is vbn, carries about 11 % more
current with the larger drain voltage. The ring follows the mirror's current.

At 85 C the bodies take 37 to 57 % of the mirror current, and M14 and the five M1 share what remains. The
pull-down current falls, so fmax drops by 17 to 35 % and the energy per cycle rises by 17 to 40 %. The duty cycle
moves up by 2.6 to 5.4 points, because the falling edges slow while the rising ones keep their pfet current. The
body current grows about twentyfold from 27 to 85 C at each corner.

So at 0.6 V on SKY130, DTMOS on the starving devices buys no speed or energy per cycle. The frequency of a
current-starved ring is set by its mirror current, not by the threshold of its devices, so a lower threshold only
moves vbn, while the body current that it costs grows far beyond the plan's 10 % at 85 C.

The paper "Ultra Low Power Sub-Threshold Ring Oscillator" compares five-stage inverter rings in 45 nm. Its Table 2
gives swapped-body (SBB) and dynamic-threshold (DT) delay cells at 0.3 to 0.5 V. DT draws 3 to 5 % less power than
SBB at each supply and runs 16 to 58 % slower, so its energy per cycle is higher, as in the hot rows here. Its
Table 3 reports reductions of 5 to 77 %, but from 0.35 V up its SBB column repeats the SBB frequencies of Table 2 in
MHz, so those percentages compare unlike figures and are not used here. Its Table 1 gives the conventional ring at
0.66 to 1 V only, at GHz and microwatts, which has no counterpart at 0.6 V here.

SKY130 at 0.6 V differs from those 45 nm figures in two ways.

- In the paper every inverter device is DTMOS, so the devices that switch gain drive, and their body junctions load
  the ring nodes, which slows the ring. Here the DTMOS devices sit on the DC node vbn, so the ring nodes carry no
  body junction and the current is the mirror's.
- The paper gives neither a temperature nor a body current, so it can't show the loss that dominates here at
  85 C. A SKY130 nfet junction forward biased by vbn at 0.25 to 0.36 V passes nanoamperes at 85 C, the same order
  as the currents of this ring.

DTMOS with the replica bias
---------------------------

The plan's second answer to the body current keeps DTMOS M1 and M14, drops the 10 % limit, and biases the pull-up
from a replica (design review DR-17). Biased from M12, the pull-up keeps the whole reference while the pull-down
loses the body share of vbn, so the two edges part at 85 C. With the replica, M12 and M13 hold the reference on a
node of their own, vbr. M15, a DTMOS copy of M1 on vbn in the same p-well island, carries what the bodies leave to
the channels, and M16, a pfet diode on vbp, turns that current into the bias of every M4.

.. list-table:: The bias branch with the replica
   :header-rows: 1

   * - Device
     - Role
     - Gate
     - Drain
     - Body
   * - M12
     - pfet diode of the reference
     - vbr
     - vbr
     - VDD
   * - M13
     - pfet mirror into vbn
     - vbr
     - vbn
     - VDD
   * - M14
     - nfet diode
     - vbn
     - vbn
     - vbn
   * - M15
     - replica of M1
     - vbn
     - vbp
     - vbn
   * - M16
     - pfet diode of the pull-up
     - vbp
     - vbp
     - VDD
   * - M10, M11
     - reference legs
     - VDD, VCTRL
     - vbr
     - VSS

The model, the sizer, the emitter, the layout script and the benches take a sizing with M15 and M16 as this
branch, and one without them as the branch of the signed-off block. ``design/vco/target_replica.toml`` asks for it.
It offers vbn DTMOS fingers only, 0.42, 1 and 2 um wide and 0.5, 1 and 2 um long, with 1 to 8 fingers of M1, 1 to
64 of M14 and 1 to 16 of M15. M16 shares the finger of M4, M12 and M13, from 1 to 512 of it. It asks for fmax = 8 kHz
within 10 % at tt and 27 C into 10 fF, holds no body limit, and keeps every other constraint of the committed
target, the balance of 20 % among them. Run it with

    python3 -m furlong size design/vco/target_replica.toml --output build/sizing_replica.json

which builds 252,000 choices of stage and mirror and takes about 40 minutes on one core.

What the replica holds
~~~~~~~~~~~~~~~~~~~~~~

The replica does what the plan asked of it. At ss and 85 C the first cut's bodies take 66 to 70 % of M13's
current. Biased from M12, its pull-up runs 2.3 to 2.6 times its pull-down there. With the replica the ratio is 1.07
to 1.16, within 10 % of the same sizing with every body on its rail
(``test_replica_carries_the_body_loss_of_vbn_to_the_pull_up``).

Attempts
~~~~~~~~

Each attempt is one run of the replica target with only its energy goal changed, all five with the code of commit
844c5b7, in whose model and sizer the replica works as it does now. The energy goal started at 800 fJ
per cycle at fmax and was doubled after each miss. No attempt met the target. The table gives every constraint that
the closest sizing misses, at the corner where it misses it most.

.. list-table::
   :header-rows: 1
   :widths: 10 8 46 36

   * - Energy goal
     - Sizings tried
     - Misses of the closest sizing, worst first
     - Closest sizing
   * - 800 fJ
     - 7,158
     - energy 1,782 fJ at tt and 27 C; balance 1.35 at ss and -40 C; pfet diode gate 20.4 mV at tt and -40 C; tuning ratio 2.56 at ff and -40 C
     - M4, M12, M13 and M16 at 32, 16, 32 and 32 fingers of 0.42 um by 0.35 um; M1, M14 and M15 at 1, 2 and 1 fingers of 1 um by 2 um
   * - 1,600 fJ
     - 7,502
     - energy 2,268 fJ at tt and 27 C; balance 1.28 at ss and -40 C; pfet diode gate 39.2 mV at ss and -40 C; M1 V_DS 58.3 mV at fs and -40 C; tuning ratio 4.53 at ff and -40 C
     - M4, M12, M13 and M16 at 128, 64, 128 and 96 fingers of 0.42 um by 0.35 um; M1, M14 and M15 at 4, 8 and 3 fingers of 0.42 um by 1 um
   * - 3,200 fJ
     - 8,925
     - M1 V_DS 37.3 mV at fs and -40 C; balance 1.26 at ff and -40 C
     - M4, M12, M13 and M16 at 128, 128, 256 and 192 fingers of 0.42 um by 0.35 um; M1, M14 and M15 at 4, 8 and 6 fingers of 0.42 um by 0.5 um
   * - 6,400 fJ
     - 7,907
     - balance 1.25 at ff and -40 C; M1 V_DS 53.1 mV at fs and -40 C
     - M4, M12, M13 and M16 at 256, 384, 512 and 384 fingers of 0.42 um by 0.35 um; M1, M14 and M15 at 8, 16 and 12 fingers of 0.42 um by 0.5 um
   * - 12,800 fJ
     - 8,543
     - the same as at 6,400 fJ
     - the same as at 6,400 fJ

From 6,400 fJ up the energy no longer binds, and the walks end on the same sizing, whose worst miss is the balance
at ff and -40 C. The saturation of M1 at fs and -40 C is the second miss of every attempt from 1,600 fJ.

Why the balance misses
~~~~~~~~~~~~~~~~~~~~~~

The replica takes the body loss out of the balance, but it also takes out a cancellation that the bias from M12
had. There, M4 and M13 both mirror the diode M12, so the pull-up and the pull-down carry the same error from the
drain voltage of that diode. With the replica, M13 feeds vbn from M12 and both edges follow vbn, but the pull-up
passes once more through a diode, M16. Its drain voltage is its gate drive, which falls by about 0.28 V from -40 to
85 C as the threshold falls, while M4 runs at 0.09 to 0.27 V. The short pfets lower their barrier with drain
voltage, so M4 carries about 0.6 times its share of M16's current at -40 C and about 1.1 times at 85 C. M15's drain
sits on vbp, which rises with temperature and adds a little more. Pull-up over pull-down therefore grows about 1.7
times from -40 to 85 C at one corner, and the sizer's balance allows 1.44 over all corners.

The model and ngspice agree on that drift. ``test_replica_edges_against_an_operating_point`` runs the first cut's
mirror, replica and one chain of each edge at tt with vbr held at the model's level.

.. list-table::
   :header-rows: 1

   * - Temperature
     - vbp, model
     - vbp, ngspice
     - Pull-up over pull-down, model
     - Pull-up over pull-down, ngspice
   * - -40 C
     - 0.0791 V
     - 0.0794 V
     - 0.691
     - 0.638
   * - 85 C
     - 0.3561 V
     - 0.3543 V
     - 1.090
     - 1.088

A script outside the tool, which is not committed, evaluated the model over the finger of M4, M12, M13 and M16 (0.42
and 1 um by 0.15, 0.25 and 0.35 um), M3 (32 and 96 fingers of 0.15 to 0.35 um) and the vbn finger (0.42 to 2 um by
0.5 to 2 um), and found no sizing whose pull-up over pull-down spreads less than 1.68 times over the nine corners
and temperatures. An M16 of its own
finger, shorter or longer than M4, spreads more, because the threshold then differs between the two and moves the
ratio with temperature in the same sense.

A probe with the balance left out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To see the block that the replica would give, the replica target was run once more with ``balance_pct = 100``,
``energy_fj = 3200`` and vbn offered one finger of 2 um by 0.5 um. Every other constraint held. M1 and M15 take
one DTMOS finger of 2 um by 0.5 um and M14 two. M4, M12, M13 and M16 take 64, 64, 96 and 48 fingers of 1 um by
0.25 um, and M3 128 fingers of 0.42 um by 0.35 um. The sizer gave 2,065 fJ per cycle at fmax and a balance of 1.67
at ff and 85 C. The probe was emitted, drawn and extracted in a work tree of commit 0392622 and passed DRC, LVS and
extraction in ``signoff run signoff/vco.toml --only drc,lvs,pex`` (3,792.8 um2). ``signoff sim signoff/vco.toml
tuning body predict --samples 0 --corner tt,ss,ff`` on it gave the figures below, with the model's error beside
them from the sizer's wiring file, which still held the signed-off layout's wiring.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp. (C)
     - fmin (kHz)
     - fmax (kHz)
     - Ratio
     - Power at fmax (nW)
     - Body current (nA)
     - Body share (%)
     - Delay ratio, bench
     - Delay ratio, model
   * - tt
     - -40
     - 0.327
     - 1.53
     - 4.67
     - 5.16
     - 0.000431
     - 0.0131
     - 1.043
     - 0.784
   * - tt
     - 27
     - 1.47
     - 7.37
     - 5.01
     - 16.89
     - 0.234
     - 2.21
     - 0.726
     - 0.774
   * - tt
     - 85
     - 1.79
     - 11.9
     - 6.63
     - 30.62
     - 6.40
     - 32.4
     - 0.433
     - 0.894
   * - ss
     - -40
     - 0.174
     - 0.812
     - 4.68
     - 2.61
     - 0.000401
     - 0.0238
     - 1.020
     - 0.771
   * - ss
     - 27
     - 0.883
     - 4.52
     - 5.11
     - 10.21
     - 0.225
     - 3.49
     - 0.719
     - 0.752
   * - ss
     - 85
     - 0.990
     - 6.88
     - 6.95
     - 18.81
     - 5.42
     - 41.9
     - 0.426
     - 0.864
   * - ff
     - -40
     - 0.583
     - 2.67
     - 4.59
     - 9.51
     - 0.000443
     - 0.0074
     - 1.066
     - 0.810
   * - ff
     - 27
     - 2.38
     - 11.6
     - 4.89
     - 27.10
     - 0.237
     - 1.41
     - 0.731
     - 0.807
   * - ff
     - 85
     - 3.11
     - 19.5
     - 6.29
     - 49.98
     - 7.26
     - 24.3
     - 0.432
     - 0.934

The model's error against the extracted probe, from ``furlong predict`` over the tuning bench's control points:

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp. (C)
     - fmin
     - fmax
     - Power at fmax
     - Body current
   * - tt
     - -40
     - +5.2 %
     - +7.0 %
     - -2.2 %
     - +5.9 %
   * - tt
     - 27
     - +6.0 %
     - +8.6 %
     - -2.2 %
     - +22.8 %
   * - tt
     - 85
     - -7.7 %
     - -4.0 %
     - -3.7 %
     - +18.3 %
   * - ss
     - -40
     - +6.0 %
     - +7.1 %
     - -2.2 %
     - +4.5 %
   * - ss
     - 27
     - +6.1 %
     - +8.4 %
     - -2.5 %
     - +22.4 %
   * - ss
     - 85
     - -11.6 %
     - -7.1 %
     - -4.0 %
     - +16.6 %
   * - ff
     - -40
     - +4.6 %
     - +8.5 %
     - -1.5 %
     - +8.0 %
   * - ff
     - 27
     - +5.5 %
     - +8.8 %
     - -2.1 %
     - +22.8 %
   * - ff
     - 85
     - -4.8 %
     - -1.7 %
     - -4.6 %
     - +19.3 %

Every row of the specification that these benches judge held on the extracted probe: the tuning ratio from 4.59,
power at fmax up to 50.0 nW and the duty cycle from 49.2 to 54.3 %. The prediction errors at tt and 27 C were 5.9
to 8.6 %, inside the goal of 10 %. The model reads the body current of vbn 17 to 19 % high at 85 C and fmin up to
11.6 % low at ss and 85 C, so the model's body term is not yet within the 5 % that the plan asks of it.

The delay ratio of ring node n2 moved the other way from the model's. The bench measures it from crossings of
VDD/2 at the node and its input. At 85 C the node rises fast as the pull-up node inside the stage shares its charge
with it, then creeps to the rail, so its rise delay is less than half its fall delay even though the DC currents of
the two edges are about equal. The model takes each edge to the switching point and spreads the shared charge
over it, so its ratio stays near 0.8 to 0.9 and does not follow the bench at either end.

What stays open
---------------

- The step's target of 10 kHz and 100 fJ per cycle is not met. The block runs at 8.047 kHz and 1,481 fJ at fmax at
  tt and 27 C on the extracted netlist, against its own target of 8 kHz within 10 % and 1,600 fJ.
- sf at -40 C misses the tuning ratio, 2.216 against 4, and the sizer does not hold sf at -40 C or fs at 85 C.
- The sizer holds M4 at 3 thermal voltages from its triode edge, not the 4 of the earlier target.
- The sizer's duty spread takes the kit's Pelgrom constants without the kit's width and length factors, which are
  large for small nfets (design review R3-1). The specification's 16 samples pass, with the duty cycle from 46.86 to
  54.39 %, but they reach only about two sigma.
- The model's power is 2 to 4 % under the extracted block at tt and 27 C and up to 6.4 % under it at 85 C, so the
  sizer's energy figure reads low by as much. Its fmin and fmax read up to 8 % low at ff with the low supply (sizing
  tool note, section "The extracted corners").
- The block has no DTMOS device and no deep n-well, which the first release asks for. No sizing with DTMOS M1 and
  M14 holds the summed body current of vbn under 10 % at ss and 85 C within the power limit (section "DTMOS M1
  and M14"). With the replica bias, no sizing holds the pull-up and pull-down within 20 % at every corner, the best
  being 1.25 at ff and -40 C (section "DTMOS with the replica bias").
- The model's body current of vbn reads 17 to 19 % high against the body bench at 85 C on the extracted replica
  probe, and its fmin up to 11.6 % low at ss and 85 C, against the 5 % that the plan asks of it. Its delay ratio of
  a ring node does not follow the bench's.
- The block is 2,927 um2, 45 % smaller than the first cut. M3 with 96 fingers and M4 with 64 in each stage set its
  width, and the saturation of M4 at ss and -40 C is what keeps them that large.
