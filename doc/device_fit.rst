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
(``ngbehavior=hsa``, ``ng_nomodcheck`` and one thread) and ``gmin`` set to 1e-12 S.

Every device carries the junction areas that the kit's xschem symbol gives a single finger
(as = ad = 0.29 W and ps = pd = 2 (W + 0.29) um). The deck reader refuses an instance without them, because the
kit's wrapper then takes zero areas and its body diode follows another model (design review DR-1).

Source, drain and body each have a voltage source of their own. The channel current is the current out of the source
less the source junction's share of the body current, which the device reports as ``ibs``. With the body on its
source that share is zero, and the gmin floor of the drain junction never enters the channel current. The body
current is the current into the body.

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

The corners are tt, ss and ff, and the temperatures -40, 27 and 85 C. The grid holds every finger of the first-cut
sizing. A size outside the kit's model bins is refused before anything runs.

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
(1e-12 S times |V_DS|) and runs to 0.6 V. It must span at least 1.5 decades of current at each drain voltage. While
the worst residual, 100 (I_fit - I_swept) / I_swept, is over 10 % anywhere in the window, the end with the larger
residual is dropped, the top on a tie, and the fit runs again. A point whose window can't be found, or shrinks under
1.5 decades, is marked out of range with its reason and is not fitted. The sizer may use a fit only inside its window.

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
voltages in it. Progress is printed as each run finishes. The whole grid, 6 model checks and 33 sweeps, took
1 min 39 s on 8 cores with ``--jobs 8``.

Bad input stops the fit with a message and exit code 1 before anything is written: a missing or garbled grid, a kit
that is not under ``$PDK_ROOT`` (``nokit``), an unknown device, a size outside the kit's bins, an unknown slice,
and ngspice missing or failing. The output is written whole at the end or not at all.

The output
----------

The first line of ``design/fit/sky130.json`` names the generator and holds the settings of the fit. Each further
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
| ``report``        | swept channel and body current at |V_GS| = 0.3, 0.4 and 0.6 V and |V_DS| = 0.6 V       |
+-------------------+----------------------------------------------------------------------------------------+
| ``capacitance``   | ``cgg_ff`` at |V_GS| = 0 to 0.6 V in 0.1 V steps, ``capbd_ff`` and ``capbs_ff`` at 0,  |
|                   | 0.3 and 0.6 V, ``cgdo_ff``, ``cgso_ff`` and ``gate_charge_fc``                         |
+-------------------+----------------------------------------------------------------------------------------+

Results
-------

The figures in this section come from the committed ``design/fit/sky130.json`` of the whole grid. Of its 990 points,
868 are fitted, 116 are out of range and 6 are refused.

The plan's table of body connections at 0.6 V (section 1.3 of the architecture) is reproduced below from the same
file, for W = L = 1 um at |V_DS| = 0.6 V. Every figure lies within 3.1 % of the plan's but four of the
conventional pfet. There the plan gives 1.1, 1.2, 47 and 5 pA where the channel read at the source carries 0.48,
0.56, 45.4 and 3.93 pA. Each of the plan's four is within 3.5 % of the channel current plus the gmin floor of the
drain junction, which the fit reads at the body source as 0.60 pA at ss and -40 C and at tt and 27 C, and as
1.03 pA at ff and 85 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - |V_GS|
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
     - 68.5 pA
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
     - 74.5 pA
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

Two limits of the fit bear on the first-cut sizing.

* Every conventional pfet of L = 0.25 um or longer is out of range at -40 C at every corner. A finger of W = 1 um
  and L = 0.25 um carries at most 0.91 nA at 0.6 V there, less than 1.5 decades above the window's start of 60 pA.
  The ring and mirror pfets M3, M4, M12 and M13 of the first cut are of that size. At L = 0.15 um the pfet of
  W = 1 um is fitted at every corner and temperature.
* A fitted point's window can end below 0.6 V where the residual passes 10 %. That happens at 101 of 267 fitted DTMOS
  nfet points and 63 of 208 fitted DTMOS pfet points, but at only 4 of 266 conventional nfet and 8 of 127
  conventional pfet points. For the first-cut M1 and M14 (W = L = 2 um) the window ends at 0.59 V at tt and 85 C and
  at ff and 27 C, and at 0.57 V at ff and 85 C. It reaches 0.6 V at the other six.

The control legs M10 and M11 fit up to 0.6 V within 6.6 % at every corner and temperature.

Tests
-----

``make test`` runs ``tests/test_fit.py``. It holds the model against a hand calculation of equations 2 and 3, fits a
committed sweep of ``nfet_01v8`` W = L = 1 um at ff and 85 C (``tests/cases/fit_sweep``, written by
``tests/cases/make_fit_sweep.py``), and checks the window rules with cases just past each limit. It also sweeps the
slice ``ci`` of the grid again and compares it with the same points of the committed fit. The runs are
deterministic, so the tolerances only cover the rounding of the file: 0.1 % on currents, capacitances, I_S and
I_sat, 0.1 mV on V_th and DIBL, 0.001 on n and ideality, and 0.02 percentage points on residuals. The slice holds
the control leg (W = 1 um, L = 20 um at tt), the broken bin (W = 0.42 um, L = 20 um at ss), the short pfet
(W = 1 um, L = 0.15 um at ss) and the pfet at the gmin floor (W = L = 1 um at ss).
