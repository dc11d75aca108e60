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
