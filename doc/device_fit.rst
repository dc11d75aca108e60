Device fit
==========

``furlong fit`` is the first step of the sizing tool. It sweeps the kit's ``nfet_01v8`` and ``pfet_01v8`` in ngspice
and fits a subthreshold current model to each sweep, so that the sizer stands on the kit's own device data. It reads
the grid ``design/fit.toml`` and writes ``design/fit/sky130.json``, a generated file that you commit.

What is swept
-------------

Each size of the grid is swept at every corner and temperature of the grid, with its body on its source
(conventional) and on its gate (DTMOS). The gate runs from 0 to 0.6 V in steps of 10 mV at two drain voltages,
0.1 V (about four thermal voltages at 27 C) and 0.6 V, with the signs turned round for the pfet. The models are
``libs.tech/combined/sky130.lib.spice`` of the kit, run with the start-up file that ``signoff`` uses
(``ngbehavior=hsa``, ``ng_nomodcheck`` and one thread) and ``gmin`` set to 1e-14 S, a hundred times under
ngspice's default. The section on the fitting window says why.

Every device carries the junction areas that the kit's xschem symbol gives a single finger
(as = ad = 0.29 W and ps = pd = 2 (W + 0.29) um). The deck reader refuses an instance without them, because the
kit's wrapper then takes zero areas and its body diode follows another model (design review DR-1).

Source, drain and body each have a voltage source of their own. The channel current is the current out of the source
less the source junction's share of the body current, which the device reports as ``ibs``. With the body on its
source that share is zero, and the gmin floor of the drain junction never enters the channel current. The body
current is the current into the body.

The fit also carries the kit's threshold matching constants, which it reads from
``libs.tech/combined/continuous/models_global.spice``. They are 3.356 mV um for ``nfet_01v8`` and 5.856 mV um for
``pfet_01v8``, taken as sigma(V_th) = A / sqrt(W L). The sizer turns them into the spread of the duty cycle (see the
sizing tool note). The kit scales the nfet's constant further with width and length, which the fit does not carry
(design review R3-1).

The sweep's operating points also give the gate capacitance ``cgg``, the overlap capacitances ``cgdo`` and ``cgso``,
the junction capacitances ``capbd`` and ``capbs``, and the gate charge over the swing from 0 to 0.6 V, all at the
higher drain voltage.

Each size is also run once at each corner without ``ng_nomodcheck``. A size whose model prints a fatal message is
marked refused at that corner and is not swept there (design review DR-8).

The grid
--------

+---------------+---------------------------------+---------------------------------------+
| Device        | W of one finger (um)            | L (um)                                |
+===============+=================================+=======================================+
| ``nfet_01v8`` | 0.42, 1, 2, 2.5, 10             | 0.15, 0.5, 1, 2, 5, 20                |
+---------------+---------------------------------+---------------------------------------+
| ``pfet_01v8`` | 0.42, 1, 2, 5, 10               | 0.15, 0.25, 0.35, 0.5, 1              |
+---------------+---------------------------------+---------------------------------------+

The corners are tt, ss, ff, sf and fs, and the temperatures -40, 27 and 85 C. The grid holds every finger of the
first-cut sizing, which is now a test input, and every finger that the sizer's target offers. A size outside the
kit's model bins is refused before anything runs.

The model
---------

The channel current is the EKV interpolation on the paper's terms I_S, n and V_th, with a DIBL coefficient that
lowers the threshold with the drain voltage:

    I_D = I_S (W/L) [F(u) - F(u - V_DS / V_T)],  u = (V_GS - V_th + DIBL V_DS) / (n V_T),  F(u) = ln^2(1 + e^(u/2))

Deep in weak inversion F(u) is e^u, and I_D is equation 2 of the DTMOS ring oscillator paper with V_th lowered by
DIBL V_DS. In strong inversion F(u) is (u/2)^2, the square law. The fit also records g_m / I_D = 1 / (n V_T) of
equation 3. The body diode of a DTMOS device is one saturation current and ideality for each of its two junctions:

    I_B = I_sat [(e^(V_BS / (m V_T)) - 1) + (e^((V_BS - V_DS) / (m V_T)) - 1)]

Both are fitted by least squares on the logarithm of the current, over both drain voltages at once.

The fitting window
------------------

The window starts at the first gate voltage from which every sweep stays at least 100 times above its gmin floor
(1e-14 S times \|V_DS\|) and runs to 0.6 V. The window therefore starts no lower than 0.6 pA at \|V_DS\| = 0.6 V and
0.1 pA at 0.1 V. It must span at least 1.5 decades of current at each drain voltage. While the worst residual,
100 (I_fit - I_swept) / I_swept, is over 10 % anywhere in the window, the end with the larger residual is dropped,
the top on a tie, and the fit runs again. A point whose window can't be found, or shrinks under 1.5 decades, is
marked out of range with its reason and is not fitted. The sizer may use a fit only inside its window.

The sweeps run with gmin = 1e-14 S because gmin only sets the floor of the window. It never enters the channel
current, which is read at the source less ``ibs``. With ngspice's default of 1e-12 S the window started at 60 pA at
\|V_DS\| = 0.6 V, and every conventional pfet of L = 0.25 um or longer was out of range at -40 C. That left the sizer
only pfets of L = 0.15 um, which leak more at ff and 85 C than they carry at ss and -40 C. The window's rules are
unchanged. Only the floor under them is a hundred times lower.

The body diode's window also starts no lower than \|V_GS\| = 0.1 V. Under that forward bias the reverse current of
the drain junction sets the body current, and the two forward junctions of the diode model can't follow it. Without
that bound the lower floor would let the window reach V_GS = 0, where the model's current is negative.

Running the fit
---------------

Run the whole grid from the repository root with ``make fit``, which is ``python3 -m furlong fit``. Options:

+--------------------+----------------------------------------------------------------------+
| Option             | Effect                                                               |
+====================+======================================================================+
| ``--grid PATH``    | the grid, ``design/fit.toml`` by default                             |
+--------------------+----------------------------------------------------------------------+
| ``--jobs N``       | ngspice runs at once, one thread each, all cores by default          |
+--------------------+----------------------------------------------------------------------+
| ``--slice NAME``   | only the runs of a ``[slice.NAME]`` table of the grid                |
+--------------------+----------------------------------------------------------------------+
| ``--output PATH``  | ``design/fit/sky130.json``, or ``build/fit/NAME.json`` for a slice   |
+--------------------+----------------------------------------------------------------------+
| ``--work PATH``    | the folder of the runs, ``build/fit/runs`` by default                |
+--------------------+----------------------------------------------------------------------+

Each ngspice run has a folder of its own under the work folder. The model check runs one deck for each device and
corner, and the sweep one deck for each device, corner and length, with every width, both bodies and both drain
voltages in it. Progress is printed as each run finishes. The whole grid, 10 model checks and 55 sweeps, took
2 min 57 s on 8 cores. Adding sf and fs left the points of tt, ss and ff byte for byte as they were.

Bad input stops the fit with a message and exit code 1 before anything is written: a missing or garbled grid, a kit
that is not under ``$PDK_ROOT`` (``nokit``), a kit without a threshold matching constant for a device, an unknown
device, a size outside the kit's bins, an unknown slice, and ngspice missing or failing. The output is written
whole at the end or not at all.

The output
----------

The first line of ``design/fit/sky130.json`` names the generator and holds the settings of the fit, the counts of
fitted, out-of-range and refused points, and the matching constants as ``matching_v_um`` in V um. Each further
line is one point: a device, W, L, body, corner and temperature.

+-------------------+----------------------------------------------------------------------------------------+
| Field             | Contents                                                                               |
+===================+========================================================================================+
| ``status``        | ``fitted``, ``out_of_range`` or ``refused``, with ``reason`` for the last two          |
+-------------------+----------------------------------------------------------------------------------------+
| ``channel``       | ``i_s_a``, ``n``, ``vth_v``, ``dibl``, ``gm_over_id_per_v``, the window ``vgs_first``  |
|                   | to ``vgs_last``, and for each drain voltage the worst residual ``worst_pct`` and the   |
|                   | residual at the top of the window ``last_pct``                                         |
+-------------------+----------------------------------------------------------------------------------------+
| ``body_diode``    | for DTMOS, ``i_sat_a`` and ``ideality`` with their window and residuals, or the reason |
|                   | why the body current is out of range                                                   |
+-------------------+----------------------------------------------------------------------------------------+
| ``report``        | swept channel and body current at \|V_GS\| = 0.3, 0.4 and 0.6 V and \|V_DS\| = 0.6 V   |
+-------------------+----------------------------------------------------------------------------------------+
| ``capacitance``   | ``cgg_ff`` at \|V_GS\| = 0 to 0.6 V in 0.1 V steps, ``capbd_ff`` and ``capbs_ff``      |
|                   | at 0, 0.3 and 0.6 V, ``cgdo_ff``, ``cgso_ff`` and ``gate_charge_fc``                   |
+-------------------+----------------------------------------------------------------------------------------+

Results
-------

The figures in this section come from the committed ``design/fit/sky130.json`` of the whole grid. Of its 1,650
points, 1,588 are fitted, 56 are out of range and 6 are refused. The 990 points of tt, ss and ff are the ones that
the three-corner fit gave, 950 fitted, 34 out of range and 6 refused, and the figures of that fit below hold as they
were.

The plan's table of body connections at 0.6 V (section 1.3 of the architecture) is reproduced below from the same
file, for W = L = 1 um at \|V_DS\| = 0.6 V. Every figure lies within 3.4 % of the plan's but four of the
conventional pfet. There the plan gives 1.1, 1.2, 47 and 5 pA where the channel read at the source carries 0.48,
0.56, 45.4 and 3.93 pA. The fit reads the drain junction of the conventional pfet at the body source as 6.0 fA at
ss and -40 C, which is its gmin floor alone, as 6.9 fA at tt and 27 C, and as 0.43 pA at ff and 85 C. Each of the
plan's four is within 3.0 % of the channel current plus that junction current plus 0.6 pA, the floor that
ngspice's default gmin of 1e-12 S adds at 0.6 V. The plan's four therefore read as drain currents of a run at the
default gmin.

.. list-table::
   :header-rows: 1

   * - Corner
     - \|V_GS\|
     - nfet conventional
     - nfet DTMOS channel
     - nfet DTMOS body
     - pfet conventional
     - pfet DTMOS channel
     - pfet DTMOS body
   * - ss, -40 C
     - 0.6 V
     - 51.4 nA
     - 2.03 uA
     - 320 pA
     - 0.48 pA
     - 450 pA
     - 67.9 pA
   * - tt, 27 C
     - 0.6 V
     - 322 nA
     - 3.95 uA
     - 74.2 nA
     - 160 pA
     - 13.5 nA
     - 21.6 nA
   * - ff, 85 C
     - 0.6 V
     - 922 nA
     - 5.80 uA
     - 1.78 uA
     - 3.49 nA
     - 101 nA
     - 665 nA
   * - tt, 27 C
     - 0.4 V
     - 2.96 nA
     - 47.6 nA
     - 189 pA
     - 0.56 pA
     - 26.1 pA
     - 74.3 pA
   * - ff, 85 C
     - 0.4 V
     - 21.9 nA
     - 193 nA
     - 12.0 nA
     - 45.4 pA
     - 877 pA
     - 5.76 nA
   * - ff, 85 C
     - 0.3 V
     - 2.30 nA
     - 15.0 nA
     - 978 pA
     - 3.93 pA
     - 43.6 pA
     - 534 pA

The DTMOS nfet at 0.4 V and ff, 85 C loses 6.2 % of its channel current to its body, as the plan says. The pfet of
W = 1 um at ss and -40 C carries 2.86 nA at L = 0.15 um and 16.6 pA at L = 0.35 um with 0.6 V on its gate, as the
plan's 2.85 nA and 17 pA.

Where the fit stops short
~~~~~~~~~~~~~~~~~~~~~~~~~

These limits of the fit bore on the first-cut sizing, and they still bound the sizer's search.

* Every point out of range is a conventional pfet at -40 C. At tt, ss and ff they are all 15 of L = 1 um, 13 of
  L = 0.5 um (all but W = 0.42 um at tt and ff) and 6 of L = 0.35 um (W = 1 to 10 um at ss, and W = 5 and 10 um at
  tt). Eight of them, all of L = 1 um and among them W = L = 1 um at ss (design review DR-9), stay under the
  window's start at \|V_DS\| = 0.6 V up to \|V_GS\| = 0.6 V. The other 26 span under 1.5 decades. At sf there are
  16 more, every width of L = 0.35, 0.5 and 1 um and W = 5 um of L = 0.25 um, and at fs 6 more, W = 1 to 10 um of
  L = 1 um and W = 5 and 10 um of L = 0.5 um. Seven of the sf points, W = 1 to 10 um of L = 1 um and W = 2 to 10 um
  of L = 0.5 um, stay under the window's start.
* Every conventional pfet of L = 0.25 um or shorter is fitted at every corner and temperature but W = 5 um,
  L = 0.25 um at sf and -40 C, and every DTMOS body diode is fitted. A finger of W = 1 um and L = 0.25 um carries
  0.16 nA with 0.6 V on its gate at ss and -40 C, 2.4 decades above the window's start, and 44.1 pA at sf and
  -40 C, 1.9 decades above it. The ring and mirror pfets M3, M4, M12 and M13 of the first cut are of that size.
  The M3 finger of the committed sizing, W = 0.42 um and L = 0.35 um, is out of range at sf and -40 C, so a
  crossing there would leave it out of the sizer's search.
* A fitted point's window can end below 0.6 V where the residual passes 10 %. At tt, ss and ff that happens at
  138 of 225 fitted DTMOS pfet points, 53 of 267 fitted DTMOS nfet points, 29 of 191 conventional pfet points and
  5 of 267 conventional nfet points. At sf and fs it happens at 81 of 150, 50 of 180, 30 of 128 and 5 of 180 in the
  same order. Every fitted body diode's window reaches 0.6 V. The window of the first-cut pfet finger reaches
  0.6 V only at ss and -40 C, ss and 27 C, tt and -40 C, and sf at all three temperatures, and ends as low as
  0.46 V at fs and 85 C. For the first-cut M1 and M14 (W = L = 2 um) the channel window reaches 0.6 V at every
  corner and temperature but sf and 85 C, where it ends at 0.59 V. Their body diode's window starts at 0.43 V at
  -40 C, at 0.19 V at 27 C, and at its bound of 0.1 V at 85 C, at all five corners.

The first cut's control legs M10 and M11 (W = 1 and 2.5 um, L = 20 um) fit up to 0.6 V within 4.8 % at every
temperature of tt, ss and ff, and within 6.3 % at sf and fs, where the worst is W = 2.5 um at sf and 85 C.

Stacked legs
------------

The reference legs M10 and M11 are stacks of equal nfets in series from vbp to VSS. A stack does not carry the
current of one device of the summed length. Each element above the bottom one has its source above the body, most
of them have a drain voltage of a few millivolts, and every inner node loses the reverse current of its two
junctions to the body. The kit's model gives these three effects other weights than the fitted channel, whose
sweeps hold the source on the body and the drain at 0.1 or 0.6 V. The ``[legs]`` table of ``design/fit.toml``
therefore adds two more kinds of run, and the fit adds the terms below to every fitted conventional point of a leg
size.

.. list-table::
   :header-rows: 1

   * - Term
     - Where it enters
     - Fitted from
   * - ``body_effect``
     - the threshold rises by this many volts per volt of source above the body
     - the top and bottom currents of stacks of 4, 16 and 64 elements, gates at 0.3, 0.45 and 0.6 V, tops at 0.05 to 0.5 V
   * - ``linear``
     - the drain voltage in the reverse term is scaled from 1 in weak inversion to this factor in strong inversion, with a logistic step at the threshold
     - the same stacks
   * - ``scale``
     - multiplies the current of every element of a stack
     - the same stacks
   * - ``channel_charge_fc``
     - the channel charge of one element at each of the three gate voltages, with its source and drain on the body
     - the kit's ``qd`` and ``qs`` of one element in the same deck
   * - ``junctions``
     - the reverse current of a drain junction, area term times AD plus perimeter term times PD, times ``1 - exp(-V / (ideality V_T))``, plus ngspice's gmin times V
     - ``ibd`` of W = 0.42 and 10 um elements swept from 0.025 to 0.6 V, one table for each corner and temperature

The stack terms come from a least-squares fit of the log of both currents of every stack point that lies 100 times
above the gmin floor, with each element solved at its own drain voltage as the model does. A fit whose worst point
misses by more than 10 % is out of range, and the model refuses a stack of that element there. The junction's two
terms are solved for each ideality on a grid of 0.005 from 0.8 to 2.5, and the ideality with the least worst error
is kept. The leg runs add 39 stack decks and 5 junction decks to the grid, and the whole fit took 4 min 1 s on the
8-core machine (``python3 -m furlong fit --jobs 8``). The channel, body and capacitance terms of every
point stayed byte for byte as they were.

.. list-table:: Stack terms of ``design/fit/sky130.json`` over the 117 points of the 8 leg sizes
   :header-rows: 1

   * - Term
     - Least
     - Median
     - Greatest
   * - ``body_effect``
     - 0.240
     - 0.292
     - 0.317
   * - ``linear``
     - 0.138
     - 0.620
     - 1.283
   * - ``scale``
     - 1.055
     - 1.099
     - 1.138
   * - worst point
     - 1.65 %
     - 4.72 %
     - 8.23 % (W = 0.42 um, L = 20 um at sf and 85 C)

The body effect of 0.24 to 0.32 V/V is about half of n - 1 (0.45 to 0.58 at these points), the weight that the
channel's subthreshold slope alone would give it. W = 0.42 um and L = 20 um at ss has no stack terms, since the kit
refuses that size there (DR-8).

The junction is the same at all five corners. At 85 C it gives 2.07e-13 A per um2 and 1.83e-13 A per um, with an
ideality of 1.295, within 0.11 % of both widths. At 27 C the terms are about 440 times smaller, and at -40 C the
sweep lies at gmin.

The parasitic NPN
-----------------

A DTMOS nfet in a deep n-well is also a vertical NPN. Its n+ source and drain are the emitter, its p-well body, tied
to its gate, is the base, and the deep n-well on VDD is the collector. The collector current comes from VDD and
Magic does not extract it, so the sizer has to add it to the power budget (design review R2-2). ``furlong npn`` fits
that current to the kit's own NPN model and writes ``design/fit/npn.json``, a generated file that you commit.

It sweeps the kit's ``npn_05v5_W1p00L1p00`` and ``npn_05v5_W1p00L2p00``, of 1 and 2 um2 of emitter, at every corner
and temperature of ``design/fit.toml``. The emitter and substrate are on ground and the collector is at 0.6 V, while
V_BE runs from 0.1 to 0.6 V in steps of 10 mV. Each corner and temperature is one deck in a folder of its own, run
with the start-up file and gmin of the device sweeps. One saturation current density J_S and one emission
coefficient N_F are fitted to both sizes at once, by least squares on the logarithm of the collector current:

    I_C = J_S A_E e^(V_BE / (N_F V_T))

Because both sizes enter the one fit, the scaling with emitter area A_E comes from the kit and is not assumed. The
window starts at the first V_BE from which both collector currents stay at least 100 times above their gmin floor,
1e-14 S times 0.6 V, so at 0.6 pA, and runs to 0.6 V. It must hold at least 5 points, and it is not trimmed. A fit
whose worst residual passes 10 % anywhere in the window stops the run with an error that names the corner,
temperature, device and V_BE, and nothing is written.

The emitter of a DTMOS nfet is its drain and source together, ``ad + as`` of the xschem symbol's areas, which is
0.58 um2 for one finger of W = 1 um. ``furlong.npn.emitter_area`` gives it for a device of a sizing, and
``furlong.npn.collector_current`` gives the current of any emitter areas and V_BE at a corner and temperature of
the file. The drain is taken at the source's V_BE, which overstates its share whenever it sits above the source.

Running it
~~~~~~~~~~

Run ``make npn``, which is ``python3 -m furlong npn``. Progress is printed as each run finishes. The 15 runs of the
committed file took 9.7 s on 8 cores.

+--------------------+----------------------------------------------------------------------+
| Option             | Effect                                                               |
+====================+======================================================================+
| ``--grid PATH``    | the grid of corners and temperatures, ``design/fit.toml`` by default |
+--------------------+----------------------------------------------------------------------+
| ``--output PATH``  | the table, ``design/fit/npn.json`` by default                        |
+--------------------+----------------------------------------------------------------------+
| ``--work PATH``    | the folder of the runs, ``build/npn/runs`` by default                |
+--------------------+----------------------------------------------------------------------+
| ``--jobs N``       | ngspice runs at once, one thread each, all cores by default          |
+--------------------+----------------------------------------------------------------------+

The first line of the file names the generator and holds the settings of the sweep and the fit. Each further line
is one corner and temperature, with ``j_s_a_per_um2``, ``n_f``, the window ``vbe_first_v`` to ``vbe_last_v``, the
worst residual ``max_residual_pct`` and the worst residual of each size in ``worst_pct``. A reader refuses a
missing file, a file that is not JSON and a file without its points, and ``collector_current`` refuses a corner or
temperature that the file does not hold.

What the fit gives
~~~~~~~~~~~~~~~~~~

The figures below are those of ``design/fit/npn.json`` as ``python3 -m furlong npn`` wrote it.

+------------------+----------------------+--------+-------------------+----------------+
| Condition        | J_S (A/um2)          | N_F    | Window of V_BE    | Worst residual |
+==================+======================+========+===================+================+
| tt, 27 C         | 2.432e-18            | 1.0406 | 0.34 to 0.6 V     | 6.20 %         |
+------------------+----------------------+--------+-------------------+----------------+
| ff, 85 C         | 4.990e-15            | 1.0423 | 0.16 to 0.6 V     | 6.51 %         |
+------------------+----------------------+--------+-------------------+----------------+

The fit is the same at all five corners. The kit's NPN takes its saturation current and gain from the resistor
parameters, and the sections tt, ss, ff, sf and fs all load the nominal ones. Its spread lies in the resistor
corners, which the grid does not hold. At ll, for instance, the factor 1/sw_func_rdn^2 of the kit's model raises
the saturation current by (120/108)^2, or 1.23 times.

The worst residual of the whole file, 6.78 % at -40 C, comes from the area law. The kit gives the 2 um2 NPN a
saturation current of 7.98e-18 x 0.9095 A and the 1 um2 one 4.5584e-18 x 0.87913 A, a ratio of 1.81 and not 2,
so the fit lies between the two sizes and misses each by about 6 %.

``python3 -m pytest tests/test_npn.py -s`` holds the model against a second simulation. It takes an operating point
at ff and 85 C of a DTMOS ``nfet_01v8`` with the kit's 1 um2 NPN beside it, the NPN's emitter on the nfet's source,
its base on the body and its collector on VDD. The NPN's collector current is scaled by the area law to the nfet's
emitter of 0.58 um2. The test allows 10 %, which a factor of 2 or a V_BE of the wrong sign would break.

+-------------------------------------------+--------------------------------------------------+
| Quantity                                  | Value                                            |
+===========================================+==================================================+
| nfet                                      | W = L = 1 um, one finger, the xschem junction    |
|                                           | areas                                            |
+-------------------------------------------+--------------------------------------------------+
| Gate and body, source, drain, VDD         | 0.4 V, 0 V, 0.3 V, 0.6 V                         |
+-------------------------------------------+--------------------------------------------------+
| Collector current, ngspice                | 0.769 nA                                         |
+-------------------------------------------+--------------------------------------------------+
| Collector current, model                  | 0.728 nA, 5.4 % under ngspice                    |
+-------------------------------------------+--------------------------------------------------+

The tests also sweep ff and 85 C again and compare the fit with the file. On synthetic sweeps they check the
refusal just past 10 % and the fit just inside it, the window's start at 100 times the gmin floor, and each choice
of a worst point or a later start with its two values in both orders.

Tests
-----

``make test`` runs ``tests/test_fit.py``. It holds the model against a hand calculation of equations 2 and 3, fits a
committed sweep of ``nfet_01v8`` W = L = 1 um at ff and 85 C (``tests/cases/fit_sweep``, written by
``tests/cases/make_fit_sweep.py``), checks the window rules with cases just past each limit, and checks that the body
diode's window keeps to its lower bound. It checks that the committed fit covers the grid at all five corners and
carries the kit's matching constants, and that a kit without the matching file or a device's constant stops the
fit. It also sweeps the slice ``ci`` of the grid again and compares it with the
same points of the committed fit. The runs are deterministic, so the tolerances only cover the rounding of the file:
0.1 % on currents, capacitances, I_S and I_sat, 0.1 mV on V_th and DIBL, 0.001 on n and ideality, and 0.02 percentage
points on residuals. Currents under 10 fA are held to that floor, where the sweep meets gmin. Where a whole window
lies more than 14 n V_T below V_th, the interpolation is the weak-inversion exponential within 0.1 %, so the fit fixes
only I_S e^(-V_th / n V_T), and I_S and V_th can move together along it. The short DTMOS pfet at ss and -40 C is such
a point (V_th 2.29 V on one machine's fit and 2.33 V on another's, with the same current). There the test compares
that product within 0.1 % in place of I_S and V_th. The slice holds the control leg (W = 1 um, L = 20 um at tt), the broken bin (W = 0.42 um,
L = 20 um at ss), the short pfet (W = 1 um, L = 0.15 um at ss) and the pfet at the gmin floor (W = L = 1 um at ss).
The slice also sweeps the stacks of the control leg at tt and the junctions at tt and ss, and the test holds their
stack and junction terms within 0.1 % of the committed fit.

``tests/test_leg.py`` holds the leg model against ngspice operating points of stacks of 16, 48, 192 and 512
elements of 0.42 um x 5 um and 1 um x 20 um, gate at 0.6 V and top at 0.241 V, at tt and 27 C, ss and -40 C, ss and
85 C, and ff and 85 C, at the sign-off's gmin. The sizing tool note gives the figures.

``tests/test_legfit.py`` fits the junction and stack sweeps of nfet_01v8 W = 0.42 um, L = 5 um at ss and 85 C
(``tests/cases/leg_fit_sweep``, written by ``tests/cases/make_leg_fit_sweep.py``) and holds the junction and stack
terms within 1 % of the committed fit. It needs no ngspice.
