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
     - 128 fingers of 1 um x 0.25 um
   * - M10
     - fixed leg
     - stack of 48 of 0.42 um x 5 um
   * - M11
     - control leg
     - stack of 16 of 1 um x 5 um
   * - M12
     - pfet mirror diode
     - 128 fingers of 1 um x 0.25 um
   * - M13
     - pfet mirror output
     - 128 fingers of 1 um x 0.25 um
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

The gate area that ``design/vco/sizing.json`` records is 555.6 um2 with every stage counted. The layout's bounding box is 3,943 um2 (the
``vco.area_um2`` figure of ``signoff run signoff/vco.toml``), against 5,314 um2 for the hand-sized first cut.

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
doubled after each miss. The attempts started eight or 24 walks, and the sizer now starts 24.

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
     - met, the committed sizing (wiring round 6)

Why the saturation of M4 binds
------------------------------

At ss and -40 C, M3 must pass the fmax current of the stage while M4 keeps its drain-source voltage. With its gate at
0 V, M3's source sits at n V_T ln(I / I_0) above its gate, so doubling M3 raises M4's V_DS by only n V_T ln 2, about
18 mV for n = 1.3. It also doubles M3's share of the charge on every ring node and the leakage of the off M3 at ff
and 85 C, and the ring then needs more current for the same frequency, which takes back part of the gain. The wiring
makes it worse, because M3's drain and source lines run beside the ring node and its metal grows with M3. The
committed sizing's closest margins are M4 V_DS, 62.2 mV at ss and -40 C against 60.3 mV, the tuning ratio, 4.803 at
sf and 27 C against 4.6, and the energy, 1,476 fJ against 1,600 fJ.

.. list-table:: Model figures of the committed sizing from ``make size``, as ``design/vco/sizing.json`` records them, worst over the corners and crossings it holds
   :header-rows: 1

   * - Constraint
     - Worst figure
     - Where
   * - fmax
     - 7.899 kHz
     - tt, 27 C
   * - energy at fmax
     - 1,476 fJ
     - tt, 27 C
   * - power at fmax
     - 36.56 nW
     - ff, 85 C
   * - tuning ratio
     - 4.803
     - sf, 27 C
   * - duty cycle
     - 47.3 % with sigma 1.61 %
     - fs, -40 C
   * - vbp
     - 85.2 mV
     - ss, -40 C
   * - M4 V_DS
     - 62.2 mV
     - ss, -40 C
   * - balance
     - 1.18
     - fs, 27 C
   * - off leakage at fmin
     - 2.54 %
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

At 10 kHz the loop diverges. More current needs a larger M3, whose wiring needs more current again, until no sizing
holds M4's saturation at ss and -40 C. At 8 kHz it settles. Rounds 5 and 6 both move fmax by less than 2 %. The
committed ``design/vco/wiring.json`` is round 5, which the committed sizing read. The committed layout is round 6's.
Its own wiring, 74.8 to 79.5 fF on the ring nodes, would move the prediction by -0.44 %.

Predicted and extracted at tt and 27 C
--------------------------------------

The extracted figures come from ``signoff sim`` of a copy of ``benches/tuning.sp`` whose ``compose control_points``
line lists the points below,
at tt and 27 C on the merged extracted netlist (``signoff sim`` with ``--corner tt --at temp=27 --samples 0 -j 1``, control points 0, 0.15, 0.2, 0.3, 0.4,
0.45 and 0.6 V, because the tuning post script needs 0, 0.2, 0.4 and 0.6 V). The predictions come from ``python3 -m furlong
predict``, which reads the committed sizing and wiring.

.. list-table::
   :header-rows: 1

   * - VCTRL
     - Predicted frequency
     - Extracted frequency
     - Predicted power
     - Extracted power
   * - 0 V
     - 1.462 kHz
     - 1.636 kHz (-10.6 %)
     - 1.921 nW
     - 2.189 nW (-12.2 %)
   * - 0.15 V
     - 1.462 kHz
     - 1.636 kHz (-10.6 %)
     - 1.922 nW
     - 2.189 nW (-12.2 %)
   * - 0.3 V
     - 1.469 kHz
     - 1.645 kHz (-10.7 %)
     - 1.931 nW
     - 2.202 nW (-12.3 %)
   * - 0.45 V
     - 1.771 kHz
     - 2.016 kHz (-12.2 %)
     - 2.338 nW
     - 2.699 nW (-13.4 %)
   * - 0.6 V
     - 7.899 kHz
     - 8.464 kHz (-6.7 %)
     - 11.66 nW
     - 12.74 nW (-8.5 %)

The energy per cycle at fmax on the extracted block at tt and 27 C is 1,505 fJ, 12.74 nW at 8.464 kHz in the same run, against the target's 1,600 fJ. The percentages are the
prediction's error against the extracted figure. The model is 6.7 to 12.2 % low in frequency and 8.5 to 13.4 % low
in power.

Sign-off figures
----------------

``signoff run signoff/vco.toml`` on the committed block, with the corners ``fs`` and ``ff_low_supply`` of the next
section, ran for 6 min 3 s on 8 cores (46.7 core-minutes) and ended SIGNOFF OPEN, with lock, DRC, LVS and
extraction passed and the specification open only on the prediction row, which waits for its bench. The table
gives the worst figure of each binding row from that run, over every corner, temperature and mismatch sample.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
   * - tuning_ratio
     - at least 4
     - 4.673
     - ff, -40 C
   * - power_fmax
     - at most 150 nW
     - 40.22 nW
     - ff, 85 C
   * - duty
     - 40 to 60 %
     - 54.67 % (least 48.57 %)
     - ss, -40 C
   * - duty_mismatch
     - 40 to 60 %, 16 samples
     - 55.85 % (least 46.97 %)
     - tt, -40 C, sample 2
   * - startup
     - at most 20 cycles
     - 1.568 cycles
     - tt, -40 C, VCTRL = 0 V

At ff and -40 C the model gives a tuning ratio of 4.956 and the extracted block 4.673, 5.7 % less. The sizer's
margin of 15 % over the limit of 4 absorbs that error, and the extracted ratio stays 16.8 % above the limit.

Crossings
---------

``signoff sim`` ran the tuning and start-up benches once on the extracted block at sf and fs and at ff with the
supply 5 % low (0.57 V), each at -40, 27 and 85 C and with no mismatch sample, from a copy of ``signoff/vco.toml``
that lists those corners (2 min 56 s with ``-j 3``). The table gives the figures of the binding rows that those
benches measure.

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
     - 2.613 (fmax 1.407 kHz, fmin 0.538 kHz)
     - 3.63 nW
     - 51.5 to 53.1 %
     - 1.48 cycles
   * - sf
     - 27 C
     - 4.688
     - 19.76 nW
     - 53.2 to 53.5 %
     - 0.69 cycles
   * - sf
     - 85 C
     - 5.230
     - 35.60 nW
     - 53.7 to 54.0 %
     - 0.61 cycles
   * - fs
     - -40 C
     - 6.398
     - 1.89 nW
     - 51.6 to 52.0 %
     - 1.47 cycles
   * - fs
     - 27 C
     - 5.983
     - 7.77 nW
     - 49.7 to 50.6 %
     - 0.47 cycles
   * - fs
     - 85 C
     - 7.552
     - 21.44 nW
     - 48.6 to 49.1 %
     - 0.25 cycles
   * - ff, 0.57 V
     - -40 C
     - 7.381
     - 5.41 nW
     - 51.6 to 51.9 %
     - 1.51 cycles
   * - ff, 0.57 V
     - 27 C
     - 6.539
     - 16.26 nW
     - 50.7 to 51.2 %
     - 0.60 cycles
   * - ff, 0.57 V
     - 85 C
     - 8.277
     - 34.74 nW
     - 49.2 to 50.3 %
     - 0.39 cycles

The start-up column gives the worst of VCTRL = 0 and 0.6 V, against 20 cycles. fs and ff at 0.57 V hold every
row, so ``signoff/vco.toml`` lists them as the corners ``fs`` and ``ff_low_supply``, and every later sign-off run
holds them, with the duty cycle under mismatch still at tt alone. sf misses the tuning ratio at -40 C, 2.613 against
4, so sf is not a corner of the configuration, and ``signoff/pending`` lists the case. At sf and -40 C the fast nfet
legs pull vbp down until the slow pfet mirror runs out of gate drive, and fmax stops rising with VCTRL, as the sizer
found when it tried to hold that crossing. No passive crossing applies, because the block holds no resistor or
capacitor device of the kit, and the extraction has one corner.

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

- The step's target of 10 kHz and 100 fJ per cycle is not met. The block runs at 8.464 kHz and 1,505 fJ at fmax at
  tt and 27 C on the extracted netlist, against its own target of 8 kHz within 10 % and 1,600 fJ.
- sf at -40 C misses the tuning ratio, and the sizer does not hold sf at -40 C or fs at 85 C.
- The sizer holds M4 at 3 thermal voltages from its triode edge, not the 4 of the earlier target.
- The sizer's duty spread takes the kit's Pelgrom constants without the kit's width and length factors, which are
  large for small nfets (design review R3-1). The specification's 16 samples pass, with the duty cycle from 46.97 to
  55.85 %, but they reach only about two sigma.
- The prediction row waits for its bench. The model is 6.7 to 12.2 % low in frequency at tt and 27 C.
- The block is 3,943 um2, 26 % smaller than the first cut. M3 with 96 fingers and M4 with 128 in each stage set its
  width, and the saturation of M4 at ss and -40 C is what keeps them that large.
