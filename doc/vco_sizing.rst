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

The block departs from the plan in its bodies. Every device is conventional, with its body on its rail. The plan had
M1 and M14 as DTMOS nfets in a deep n-well, but every DTMOS finger that the target offers for vbn loses more than
10 % of its own current to its body at 85 C at ss or tt, so the diode M14 alone breaks the limit of 10 % on the
summed body current of vbn. The sizer leaves them out (its log names each finger and its loss), and the layout has
no deep n-well. The sizer offers M2 as conventional only, because a DTMOS M2 would need a p-well island in every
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
     - 1 um x 0.5 um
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

The gate area that ``design/vco/sizing.json`` records is 380.4 um2 with every stage counted. The layout's bounding
box is 2,927 um2 (the ``vco.area_um2`` figure of the sign-off run below), against 3,943 um2 for the block that the
sizer gave before the wiring was split and 5,314 um2 for the hand-sized first cut.

The target
----------

``design/vco/target.toml`` asks for fmax = 8 kHz within 10 % at tt and 27 C into 10 fF and at most 1,600 fJ per cycle
at fmax there, with the wiring of ``design/vco/wiring.json``. It holds, at the nine corners and temperatures of the
specification and at the crossings sf at 27 and 85 C and fs at -40 and 27 C, a tuning ratio of at least 4.6, power
at fmax of at most 120 nW, a duty cycle at OUT inside 40 to 60 % with three sigma of its mismatch spread, every off
switch leaking under 10 % of the starving current at fmin, a summed DTMOS body current under 10 % of the mirror
current, the starving and mirror devices at least 3 thermal voltages from their triode edge, and pull-up and
pull-down currents within 20 % of each other.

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
     - met (wiring rounds 7 and 8), the committed sizing

Why the saturation of M4 binds
------------------------------

At ss and -40 C, M3 must pass the fmax current of the stage while M4 keeps its drain-source voltage. With its gate at
0 V, M3's source sits at n V_T ln(I / I_0) above its gate, so doubling M3 raises M4's V_DS by only n V_T ln 2, about
18 mV for n = 1.3. It also doubles M3's share of the charge on every ring node and the leakage of the off M3 at ff
and 85 C, and the ring then needs more current for the same frequency, which takes back part of the gain. The wiring
makes it worse, because M3's drain and source lines run beside the ring node and its metal grows with M3. The
committed sizing's closest margins are M4 V_DS, 66.3 mV at ss and -40 C against 60.3 mV, the tuning ratio, 4.975 at
sf and 27 C against 4.6, and the energy, 1,416 fJ against 1,600 fJ.

.. list-table:: Model figures of the committed sizing from ``make size``, as ``design/vco/sizing.json`` records them, worst over the corners and crossings it holds
   :header-rows: 1

   * - Constraint
     - Worst figure
     - Where
   * - fmax
     - 7.817 kHz
     - tt, 27 C
   * - energy at fmax
     - 1,416 fJ
     - tt, 27 C
   * - power at fmax
     - 36.57 nW
     - ff, 85 C
   * - tuning ratio
     - 4.975
     - sf, 27 C
   * - duty cycle
     - 48.1 % with sigma 1.76 %
     - fs, -40 C
   * - vbp
     - 70.4 mV
     - ss, -40 C
   * - M4 V_DS
     - 66.3 mV
     - ss, -40 C
   * - balance
     - 1.17
     - fs, 27 C
   * - off leakage at fmin
     - 2.63 %
     - ff, 85 C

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

At 10 kHz the loop diverges. More current needs a larger M3, whose wiring needs more current again, until no sizing
holds M4's saturation at ss and -40 C. At 8 kHz it settles. Rounds 5 and 6 both move fmax by less than 2 %.

Rounds 7 and 8 size the same target with the split wiring. Round 7 read the split wiring of round 6's layout. It
halved M4, M12 and M13, took M11 as a stack of 8 of 0.42 um x 5 um and M2 of 2 um x 0.15 um. The shorter M4 rows
carry less wiring on each inner pull-up node that holds still (34.9 against 66.5 fF), so its own layout moved fmax
by -3.0 %. Round 8 read round 7's layout, went back to M2 of 1 um x 0.5 um, and moved by +0.09 %, under the 2 % that
ends the loop. The committed
``design/vco/wiring.json`` is round 7's layout, which the committed sizing read. The committed layout is round 8's.

Predicted and extracted at tt and 27 C
--------------------------------------

The ``predict`` bench of sign-off runs the extracted block at each control point of the prediction row and compares
its frequency with the one that ``design/vco/sizing.json`` recorded when the sizer wrote it. The figures below come
from the whole sign-off run of the next section. The power comes from the tuning bench of the same run, which runs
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
     - 1.4969 kHz
     - 1.5396 kHz
     - -2.78 %
     - 1.879 nW
     - 2.125 nW
   * - 0.15 V
     - 1.4971 kHz
     - 1.5400 kHz
     - -2.79 %
     -
     -
   * - 0.3 V
     - 1.5055 kHz
     - 1.5497 kHz
     - -2.85 %
     - 1.890 nW
     - 2.138 nW
   * - 0.45 V
     - 1.8362 kHz
     - 1.9198 kHz
     - -4.36 %
     -
     -
   * - 0.6 V
     - 7.8173 kHz
     - 7.6896 kHz
     - +1.66 %
     - 11.07 nW
     - 11.80 nW

The error is the prediction's, 100 (f_pred - f_ext) / f_ext. The row of the specification allows 25 %, and the
project's goal allows 10 %, because a clean error below -16.7 % would hide the planted fault (design review DR-5).
The power is 6 to 12 % under the extracted figure. The energy per cycle at fmax on the extracted block is
1,535 fJ, 11.80 nW at 7.690 kHz, against the target's 1,600 fJ.

The planted fault ``half_starving_pfet`` halves M4 in the sizing file and builds the schematic, the layout and the
extraction again from it, while the recorded prediction stays. In the same sign-off run it gave these figures, and
the prediction row failed at every point, as the fault asks.

.. list-table::
   :header-rows: 1

   * - VCTRL
     - Extracted frequency with the fault
     - Error
   * - 0 V
     - 1.1155 kHz
     - +34.19 %
   * - 0.15 V
     - 1.1158 kHz
     - +34.17 %
   * - 0.3 V
     - 1.1225 kHz
     - +34.12 %
   * - 0.45 V
     - 1.3797 kHz
     - +33.09 %
   * - 0.6 V
     - 5.3612 kHz
     - +45.81 %

Sign-off figures
----------------

``bash .ci/run`` on a clean clone of main at commit 9c43e3c ran ``signoff run signoff/vco.toml`` on the committed
block, with the corners ``fs`` and ``ff_low_supply`` of the next section. It ended SIGNOFF PASS, with lock, DRC, LVS,
extraction, the specification, the goal and the fault passed. Its spec check took 396 s, and the whole ``.ci/run``
9 min 36 s on 8 cores. A sign-off run of the same block in the working tree, before the open prediction row was
dropped, gave the same figures. The ``brief:`` rows of ``signoff/pending`` are parts of the plan that are not built
yet, which ``signoff`` does not judge, so the first release is not done. The table gives the worst figure of each
binding row from that run, over every corner, temperature and mismatch sample.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
   * - tuning_ratio
     - at least 4
     - 4.863
     - ff, -40 C
   * - power_fmax
     - at most 150 nW
     - 38.74 nW
     - ff, 85 C
   * - duty
     - 40 to 60 %
     - 54.35 % (least 48.01 %)
     - ss, -40 C
   * - duty_mismatch
     - 40 to 60 %, 16 samples
     - 55.09 % (least 47.67 %)
     - tt, -40 C, sample 4
   * - startup
     - at most 20 cycles
     - 1.385 cycles
     - tt, -40 C, VCTRL = 0 V
   * - prediction
     - at most 25 %, goal 10 %
     - 4.36 %
     - tt, 27 C, VCTRL = 0.45 V

At ff and -40 C the model gives a tuning ratio of 5.297 and the extracted block 4.863, 8.2 % less. The sizer's margin of 15 % over
the limit of 4 absorbs that error, and the extracted ratio stays 21.6 % above the limit.

Crossings
---------

The corners ``fs`` and ``ff_low_supply`` (ff with the supply 5 % low, 0.57 V) are part of ``signoff/vco.toml``, so
the sign-off run above holds them at -40, 27 and 85 C. sf is not, and ``signoff sim`` ran the tuning and start-up
benches once on the extracted block at sf and -40, 27 and 85 C, with no mismatch sample, from a configuration in
``build/`` that includes ``signoff/vco.toml`` and adds the corner (48 s with ``-j 6``). The table gives the figures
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
     - 2.193 (fmax 1.029 kHz, fmin 0.469 kHz)
     - 2.46 nW
     - 52.1 to 53.1 %
     - 1.31 cycles
   * - sf
     - 27 C
     - 4.761
     - 19.39 nW
     - 52.7 to 53.0 %
     - 1.41 cycles
   * - sf
     - 85 C
     - 5.368
     - 34.94 nW
     - 52.9 to 53.0 %
     - 0.45 cycles
   * - fs
     - -40 C
     - 5.057
     - 1.51 nW
     - 51.3 to 51.6 %
     - 1.33 cycles
   * - fs
     - 27 C
     - 5.215
     - 6.40 nW
     - 48.9 to 49.6 %
     - 0.36 cycles
   * - fs
     - 85 C
     - 6.703
     - 18.29 nW
     - 48.0 to 48.2 %
     - 0.28 cycles
   * - ff, 0.57 V
     - -40 C
     - 7.375
     - 5.37 nW
     - 51.1 to 51.6 %
     - 1.36 cycles
   * - ff, 0.57 V
     - 27 C
     - 6.838
     - 16.30 nW
     - 49.8 to 50.5 %
     - 0.43 cycles
   * - ff, 0.57 V
     - 85 C
     - 8.310
     - 33.61 nW
     - 48.4 to 49.4 %
     - 0.34 cycles

The start-up column gives the worst of VCTRL = 0 and 0.6 V, against 20 cycles. fs and ff at 0.57 V hold every
row, with the duty cycle under mismatch still at tt alone. sf misses the tuning ratio at -40 C, 2.193 against 4, so
sf is not a corner of the configuration, and ``signoff/pending`` lists the case. At sf and -40 C the fast nfet
legs pull vbp down until the slow pfet mirror runs out of gate drive, and fmax stops rising with VCTRL, as the sizer
found when it tried to hold that crossing. The block before the wiring was split gave 2.613 there. No passive
crossing applies, because the block holds no resistor or capacitor device of the kit, and the extraction has one
corner.

The first cut
-------------

The hand-sized first cut is kept as ``tests/cases/first_cut_sizing.toml``, a test input of the model and the emitter.
Three of its facts still bear on the design review. Its DTMOS M1 and M14 did not meet the limit of 10 % of the
mirror current on the summed body current at ss and ff and 85 C. Its sizes were run once without ``ng_nomodcheck``
at ss, tt and ff and at -40 and 85 C, and none printed a fatal model error. The committed sizing uses fitted sizes
only, and the fit runs its own check without ``ng_nomodcheck`` at all five corners and refuses a size that fails it
(device fit note). The parasitic NPN under its DTMOS nfets (n+ source, p-well at vbn, deep n-well at VDD) drew an
estimated 0.4 nA, or 0.25 nW, at ff and 85 C at VCTRL = 0.6 V. The committed block has no DTMOS device, so it has
no such NPN.

What stays open
---------------

- The step's target of 10 kHz and 100 fJ per cycle is not met. The block runs at 7.690 kHz and 1,535 fJ at fmax at
  tt and 27 C on the extracted netlist, against its own target of 8 kHz within 10 % and 1,600 fJ.
- sf at -40 C misses the tuning ratio, and the sizer does not hold sf at -40 C or fs at 85 C.
- The sizer holds M4 at 3 thermal voltages from its triode edge, not the 4 of the earlier target.
- The sizer's duty spread takes the kit's Pelgrom constants without the kit's width and length factors, which are
  large for small nfets (design review R3-1). The specification's 16 samples pass, with the duty cycle from 47.67 to
  55.09 %, but they reach only about two sigma.
- The model's power is 6 to 12 % under the extracted block at tt and 27 C, so the sizer's energy figure reads low
  by as much.
- The block has no DTMOS device and no deep n-well, which the first release asks for.
- The block is 2,927 um2, 45 % smaller than the first cut. M3 with 96 fingers and M4 with 64 in each stage set its
  width, and the saturation of M4 at ss and -40 C is what keeps them that large.
