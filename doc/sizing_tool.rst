Sizing tool
===========

``furlong size`` and ``furlong predict`` are the second step of the sizing tool. They stand on the committed device
fit (see the device fit note). ``furlong size`` searches the devices of the ring VCO for a target frequency at every
corner and temperature of the specification and at the process crossings that the target names, and writes
``design/vco/sizing.json``, a generated file that you commit. ``furlong predict`` gives the frequency and power of a
sizing at any corner, temperature and control voltage.

The delay and power model
-------------------------

The tool keeps equations 4 to 9 of the DTMOS ring oscillator paper as written, in ``furlong/model.py``, for hand
calculations and reports. Equation 4 sums the two gate areas, C_tot = (5/2) C'ox (Wp Lp + Wn Ln) + C_load, with
C'ox = 8.32 fF per um2 from the kit's oxide thickness of 4.148 nm. Equations 5 to 8 give t1 = C_tot V_SP / I_D4,
t2 = C_tot (Vdd - V_SP) / I_D1 and f_osc = I_D / (N C_tot Vdd), and equation 9 gives P = Vdd I_D.

The prediction does not use equation 4. It solves the block at one corner, temperature and control voltage from the
fitted terms alone, in the steps below.

.. list-table::
   :header-rows: 1

   * - Step
     - What the model does
   * - Reference
     - solves the diode node of M12 where M12's current and the body current of any DTMOS pfet on it balance the top currents of the legs M10 and M11, each stack solved element by element (see "Stacked legs"). Without a replica that node is vbp. With one it is vbr
   * - Mirror
     - solves vbn where M13 balances M14 and the body current of every DTMOS nfet on vbn, the five M1 taken with both junctions forward
   * - Replica
     - where the sizing has the replica M15 and the diode M16, solves vbp where M16 and the body current of any DTMOS pfet on vbp balance M15 at its drain on vbp, and solves vbn again with M15's body at that drain
   * - Stage
     - solves the node between M4 and M3 and the node between M2 and M1 for the current of each chain, with the input swept from 0 to 0.6 V and the output at 0.3 V
   * - Edge currents
     - takes the pull-up with the input at 0 V and the pull-down with the input at 0.6 V, each less the leakage of the other chain, which is then off
   * - Switching point
     - finds the input at which the two chains carry equal currents
   * - Soft switching
     - adds to each edge the time the input takes to turn one chain fully on, as the integral of the missing fraction of the edge current over the input's swing, where the input slows as it nears its rail
   * - Charge sharing
     - takes from each edge the charge that the node inside the stage gives the output from the time the input crosses the switching point to the time the output does, and counts what it gives up before then as supply current
   * - Node capacitance
     - sums the next stage's gate charge over the swing with its source overlap and twice its drain overlap, this stage's drain junctions over their swing and twice its drain overlap, the buffer's input and the start-up capacitor on the last node, and the wiring of each node from a wiring file, apart for the rise and the fall
   * - Power
     - sums the two bias branches, the charge of the ring nodes per cycle, the current through both chains while an input crosses, the buffer with its load, the leakage of the off chains, the body current of any DTMOS inverter device, and the collector current of the NPN under any DTMOS nfet
   * - Buffer
     - follows the last node through a period, rising for half of it and falling for the other half at its chain's current at each level, and takes the current through both inverters on their transfer curves at each level
   * - Duty cycle
     - takes the time OUT is high from the rises and falls of the nodes, and its spread from the threshold mismatch of the devices that set them

The period is the sum over the five nodes of the rise and the fall. A rise takes C_k V_SP less the shared charge
over the pull-up current, and the soft switching of the input adds its lag over the pull-down current that drives
that input. The fall is the same with the roles turned round. With no lag, no shared charge and equal currents, the
period is equation 7 times the five stages, and the frequency is equation 8.

The wiring of a ring node counts by the net at the capacitor's other end. Wiring to a net that holds still during
the edge (a rail, a bias net, the legs, the buffer or another stage's inner node) counts once, and so does wiring to
the node that the stage drives and to ring nodes further on. Wiring to the stage's input counts twice, because the
input moves the other way through the whole edge. Wiring to the stage's own pull-up node counts on the fall only,
because the conducting M3 bridges it on the rise, and wiring to its pull-down node counts on the rise only. The
nodes inside the stage carry their own wiring into the charge they share, but only the part to nets that hold
still, because both ring nodes on their other capacitors move during the edge. The ring takes the charge of its
rising edges from VDD.

A stack of k equal devices in series, the legs M10 and M11, is solved element by element (see "Stacked legs"). A
conventional device of the stage whose source sits off its body has its threshold raised by
(n - 1) V_SB. Where a DTMOS body diode is out of range at one temperature, its saturation current is carried along
ln I_sat = a - b / T from the two nearest fitted temperatures. With the committed fit every body diode is fitted.

The model leaves some currents and capacitances out.

* The gate current of M11, so the power drawn from VCTRL is taken as zero.
* The p-well to deep n-well junction of a DTMOS island, which Magic does not extract either.
* The wiring, unless the sizing names a wiring file, which ``furlong wiring`` writes from the extracted netlist.
* The junction leakage of the drains and sources of the ring, the buffer and the mirrors, under 0.1 nA in all at
  85 C in the branch split of "The model at the hot corners".

Three terms of the model matter at 85 C and hardly show at 27 C. The short buffer pfets leak a few nA when they are
off, and the last ring node moves so slowly that both buffer inverters sit on their transfer curves through each
edge. At fs and 85 C the buffer then draws nearly as much current as the five stages. The inverter device of a
stage starts to conduct before its input reaches the switching point, while the other chain still holds the output,
so the charge that the node inside the stage gives up before then flows to the rail. The output gets only the charge
between the inner node's level when the input crosses the switching point and its level when the output does, and
the supply refills the rest. An input that nears its rail slows, because its own chain runs out of drain voltage,
and that lengthens the soft switching of the stage it drives.

The duty cycle at OUT
~~~~~~~~~~~~~~~~~~~~~

Each node's rise and fall take the ring's totals in proportion to the node's capacitance. The last node is high
while the odd stages fall and the even stages rise. OUT follows the last node through the buffer, which switches at
its own threshold, the input at which MP1 and MN1 carry equal currents, and not at the ring's switching point. The
model adds to the time OUT is high the difference between the two, times the last node's capacitance and the sum of
the inverse edge currents.

The spread is one sigma of the duty cycle from threshold mismatch, with sigma(V_th) = A / sqrt(W L) for each
device's whole gate area and the kit's constants A that the fit carries. A threshold spread turns into a current
spread through the slope of the fitted current at the device's own bias. The spread sums, as independent terms,
the pull-up current of each stage (M4), its pull-down current (M1), the switching point of the inverter that reads
each node, the buffer's threshold, and the pull-down current of all stages together (M13 and M14).

The spread is an estimate. The switching-point term takes half the root sum of the squared M3 and M2 threshold
spreads, and the buffer's term does the same with MP1 and MN1, which holds only where the two devices have equal
current slopes. Mismatch of the oxide thickness and of the mobility is left out, and so are the width and length
factors by which the kit raises the nfet's threshold mismatch (design review R3-1). A fit without matching constants
gives a spread that is not a number.

Sizing a block
--------------

Run the sizer from the repository root:

    make size

which is ``python3 -m furlong size design/vco/target.toml``. The target is a TOML file in three parts. The block's
supply, load, corners, temperatures and the limits of power and tuning ratio are the specification's, read from
the limits file that ``[block]`` names.

.. list-table::
   :header-rows: 1

   * - Table
     - Contents
   * - ``[block]``
     - ``name``, ``stages``, the ``specification`` limits file, the ``fit``, optionally the ``npn`` fit and a ``wiring`` file, and optionally ``crossings = [[process, temperature], ...]``, the extra corners to hold beside the specification's
   * - ``[goal]``
     - ``fmax_khz`` at tt and 27 C with its ``fmax_tolerance_pct``, ``energy_fj`` per cycle at fmax at tt and 27 C, ``power_margin_pct``, ``ratio_margin_pct``, ``balance_pct``, ``saturation_thermal_voltages``, ``duty_sigmas``, ``off_leakage_pct``, ``leg_leak_pct``, ``leg_charge_periods``, ``signoff_core_minutes`` and ``start_asymmetry_pct``, and optionally ``body_pct``. A target without ``body_pct`` holds no body current and only reports the body share of vbn
   * - ``[budget]``
     - the run time law of the sign-off: a whole ``signoff run`` of ``devices`` devices took ``core_minutes`` of user and system time, and the time grows as the device count to the power ``exponent``
   * - ``[search.NAME]``
     - for each group (``mirror`` for M4, M12, M13 and M16, ``vbn`` for M1, M14 and M15, ``M3``, ``M2``, ``M10``, ``M11``) the ``bodies``, finger ``widths`` and ``lengths`` to try, and the finger counts of each device, or the ``stacks`` of M10 and M11. The replica M15 and the diode M16 come together. A target that lists counts for both sizes the replica bias, and one that lists neither biases every M4 from M12. A buffer device or MC may have a group of its own, named after it, with its counts under its name
   * - ``[fixed.NAME]``
     - each of the buffer MP1, MN1, MP2, MN2 and the start-up capacitor MC that has no search group, taken as it is

A design meets the target when every constraint below holds at every corner and temperature of the specification
and at each crossing of the target, at both ends of the control range. A crossing is a process of tt, ss, ff, sf or
fs with a temperature that the fit holds. The committed target names sf at 27 and 85 C and fs at -40 and 27 C.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Holds
   * - ``fmax``
     - fmax at tt and 27 C within the tolerance of the goal
   * - ``energy``
     - power at fmax over fmax at tt and 27 C at most ``energy_fj``
   * - ``power_fmax``
     - power at fmax at most the specification's limit less the power margin
   * - ``tuning_ratio``
     - fmax over fmin at least the specification's limit plus the ratio margin
   * - ``duty``
     - the duty cycle at OUT, widened by ``duty_sigmas`` times its spread, inside the limits of the specification's ``duty`` row, at both ends of the control range
   * - ``headroom``
     - the diode nodes of M12 and M16 at least the saturation count of thermal voltages, so M10, M11 and M15 stay saturated
   * - ``saturation``
     - V_DS of M4 and M1 with the output at half the supply, and of M13, at least as many thermal voltages
   * - ``body_current``
     - where the target has ``body_pct``, summed body current on vbn under the body share of M13's current, and on the pfet diode nodes of M10 and M11's
   * - ``clamp``
     - a node that drives DTMOS gates reaches within 10 % of its rail
   * - ``balance``
     - the larger edge current within the balance share of the smaller, with the body current of vbn in both edges where the replica carries it to the pull-up
   * - ``fit_window``
     - every biased device inside its fitted window, M11 only at the top of the control range
   * - ``off_leakage``
     - at fmin, each off inverter switch leaking under ``off_leakage_pct`` of the starving current that it works against
   * - ``stall``
     - each edge current above the leakage of the off chain
   * - ``leg_leak``
     - the share of a leg's top current that leaves through its inner junctions at most ``leg_leak_pct``, for M10 at both ends of the control range and M11 at the top, where each carries its current
   * - ``leg_charge``
     - the channel charge of a leg over its top current at most ``leg_charge_periods`` periods of fmin, M10 at the bottom of the control range and M11 at the top
   * - ``signoff_budget``
     - the core-minutes of a whole sign-off run by the ``[budget]`` law at most ``signoff_core_minutes``, for the devices of the extracted netlist once its fingers are merged, one for each role of each stage, bias branch and buffer, and one for each element of the legs
   * - ``start_asymmetry``
     - the capacitance of the last ring node at least ``start_asymmetry_pct`` above the mean of the other nodes on both edges, so that the ring starts from its own asymmetry after the supply ramp (architecture, section 1.4). The figure comes from the model's node capacitances, and no start-up bench stands behind the 20 % of the committed target

Every finger that the search may use is fitted at every corner, temperature and crossing, so refused and
out-of-range sizes never enter it. Where the target has ``body_pct``, a DTMOS finger of the mirror or of vbn whose
diode alone loses more than the body share at every drive at some corner is left out before the search, and the
sizer says so. The diode is judged with
the most fingers that its group offers it, since fingers that share their diffusions lose a little less than one
finger alone. The sizer takes the least
gate area among the designs that meet the target, with every stage counted.

Stacked legs
~~~~~~~~~~~~

M10 and M11 are stacks of equal nfets. The model climbs a stack from VSS. The bottom element carries a trial
current, each element's drain voltage is solved from its source voltage and current, and each inner node adds the
reverse current of its two junctions, with ngspice's gmin across each, before the next element. The trial current
is halved in log 26 times between e^-50 and e^1.5 times the current of one long device until the top node meets the
leg's top voltage, vbp. The mirror sees the top current. The element's channel is the fitted one with the stack
terms of the device fit note (body effect, drain factor, scale), and its junction is the fitted one at the corner
and temperature. A single device takes the plain fitted channel, and a stack without stack terms is refused.

The sizer would solve the same legs many thousand times, so each leg's top and bottom current is solved once for
each gate voltage over 49 top voltages from 0 V to the supply and kept. Between them the model interpolates in log.
``test_tables_follow_the_solver`` holds the interpolation within 0.2 % of the solver.

.. list-table:: ``tests/test_leg.py`` at V_GS = 0.6 V and a top of 0.241 V against ngspice operating points at gmin = 1e-14 S
   :header-rows: 1

   * - Stack
     - Top current, worst error
     - Leaked share at ss and 85 C, model against ngspice
   * - 16 of 0.42 um x 5 um
     - -0.26 % (tt, 27 C and ss, -40 C)
     - 0.140 % against 0.148 %
   * - 48 of 0.42 um x 5 um
     - +0.82 % (ss, 85 C)
     - 1.289 % against 1.326 %
   * - 192 of 0.42 um x 5 um
     - +1.09 % (ss, 85 C)
     - 18.06 % against 18.35 %
   * - 512 of 0.42 um x 5 um
     - +0.78 % (ff, 85 C)
     - 67.40 % against 67.74 %
   * - 16 of 1 um x 20 um
     - -0.19 % (ss, -40 C)
     - 0.392 % against 0.414 %
   * - 48 of 1 um x 20 um
     - +0.28 % (ss, 85 C)
     - 3.551 % against 3.633 %
   * - 192 of 1 um x 20 um
     - +0.41 % (ff, 85 C)
     - 40.15 % against 40.46 %
   * - 512 of 1 um x 20 um
     - +0.33 % (tt, 27 C)
     - 90.83 % against 90.84 %

Each case runs at tt and 27 C, ss and -40 C, ss and 85 C, and ff and 85 C, and must hold its top current within
3 % and its leaked share within a tenth of itself or half a point, whichever is larger.

The parasitic NPN
~~~~~~~~~~~~~~~~~

Each DTMOS nfet in the deep n-well is the emitter of a vertical NPN whose collector is the well on VDD (design review
R2-2). The model adds its collector current from ``design/fit/npn.json``, which ``furlong npn`` fits to the kit's
``npn_05v5`` (device fit note), with the nfet's source and drain areas as the emitter. M1 and M14 count at V_BE = vbn
all the time. An M2 body follows its input, so each M2 counts at the full supply for half of the cycle. A sizing with
a DTMOS nfet and no NPN fit is refused.

The search
~~~~~~~~~~

The sizer first pairs M10 and M11 and keeps the pairs whose current ratio reaches the tuning ratio with margin at
every corner. In each step of 1 % in reference current it keeps the pairs that no other pair beats on both area and
ratio. It then builds every choice of finger and
count of the stage and mirror devices, every second count where a list is long, with M14 at two and at 32 times
the count of M1 and each searched buffer device at the first size of its lists. With the replica, M15 starts at the
count of M1 and M16 at the count of M4, so the pull-up carries what M1 carries. It scales each one three times at
tt and 27 C: the pair of M10 and M11 is picked for the fmax target, and M13 for balanced edges, or M16 where the
replica sets the pull-up. The scaling passes
need only the edges, so they leave out the supply current and the duty cycle. The 200 best at
tt and 27 C are judged at every corner, and the best 24 start walks. Each step of a walk tries every other finger, each
count one, four and sixteen places along its list, and the whole pfet mirror with M16 at twice and half its size, each scaled
again, and moves to the one with the least summed violation, or once a walk meets the target, the least area. The
walks stop when none moves. Each step prints a progress line. The sizer judges its batches of 4,000 designs at the
corners on as many processes as ``--jobs`` gives, every core by default. Each batch is worked whole by one process,
so the sizing is the same for any count of jobs.

When no walk meets the target, the sizer judges the closest design again at every corner and crossing. It prints
one line for each constraint that the design misses, at the corner where it misses it most, with the figure and the
limit, the worst miss first. It then prints the design's devices as count, finger width over length, stack and
body, such as ``M3 128x0.42/0.35`` or ``M10 1x1/20 stack 48``. It exits with status 1, writes nothing, and its last
message names the constraint and corner that the closest design fails worst. The output is written whole or not at
all. When a design meets the target, the sizer prints the three figures of its legs before it writes the file: the
worst leaked share, the worst charge time in periods of fmin, and the device count with its core-minutes of
sign-off. A last line gives the gate area of the design, the part of it in the legs, and the energy per cycle at
fmax at tt and 27 C.

The sizing file
~~~~~~~~~~~~~~~

The first line of ``design/vco/sizing.json`` names its generator, target and fit.

.. list-table::
   :header-rows: 1

   * - Field
     - Contents
   * - ``devices``
     - every device with its model, total width, length, finger count, body and stack
   * - ``prediction``
     - frequency, power and every model term at tt and 27 C into 10 fF at the control points of the specification's prediction row
   * - ``corners``
     - fmax, fmin, tuning ratio, power at fmax, vbp, least V_DS, body share, balance, energy per cycle, duty cycle and its spread at the worse end of the control range, the off leakage share, and the leaked share and charge time of the legs at each corner, temperature and crossing
   * - ``legs``
     - the worst leaked share and charge time of the legs with their corners, the device count of the merged netlist, the core-minutes of sign-off that the budget gives it, and the legs' gate area
   * - ``constraints``
     - the corner where each constraint comes closest, its figure and limit, and its margin as a fraction of the limit
   * - ``search``
     - the count of pairs of M10 and M11, choices, walks, designs tried and walks that met it

Predicting a sizing
-------------------

``furlong predict`` reads ``design/vco/sizing.json`` by default and prints a table:

    python3 -m furlong predict --corner ff --temperature 85

It also reads a hand-written sizing in TOML, such as the first cut, which is now a test input of the model and the
emitter, with ``--sizing tests/cases/first_cut_sizing.toml``.

.. list-table::
   :header-rows: 1

   * - Option
     - Effect
   * - ``--sizing PATH``
     - the sizing, ``design/vco/sizing.json`` by default
   * - ``--body``
     - ``sized`` by default, the bodies that the sizing gives, or the bodies of a variant, ``conventional`` with
       every body on its rail or ``dtmos`` with DTMOS M1 and M14 and every other body on its rail
   * - ``--fit PATH``
     - the fit that the sizing names, or ``design/fit/sky130.json``
   * - ``--wiring PATH``
     - a wiring file as ``furlong wiring`` writes it, or the one the sizing names
   * - ``--npn PATH``
     - the NPN fit that the sizing names, or ``design/fit/npn.json``
   * - ``--corner``, ``--temperature``
     - tt, ss, ff, sf or fs, and tt and 27 C by default; a corner or temperature outside the fit is an error
   * - ``--vctrl V ...``
     - the control points, 0, 0.15, 0.3, 0.45 and 0.6 V by default
   * - ``--load-ff``
     - the load on OUT, 10 fF by default
   * - ``--json``
     - every model term of each point as JSON

The prediction holds only where the model was fitted and written. ``furlong predict`` stops with exit status 1 and
prints nothing but the reason when an input falls outside these ranges.

.. list-table::
   :header-rows: 1

   * - Input
     - Range
   * - control voltage
     - 0 V to the sizing's supply
   * - load on OUT
     - 0 fF or more
   * - temperature
     - one of the fit's temperatures, -40, 27 and 85 C in the committed fit
   * - supply of the sizing
     - the fit's drain voltages, 0.1 to 0.6 V in the committed fit
   * - stage count of the sizing
     - an odd whole number of at least 3

``furlong emit`` reads the sizing in the same way and writes nothing when the stage count is wrong or the supply is
not above 0 V and at most the 1.8 V rating of the kit's ``01v8`` devices. A stack or finger count must be a whole
number for both. With ``--body conventional`` or ``--body dtmos`` it writes the views of a variant of the same
sizing, the cell ``vco_conventional`` or ``vco_dtmos`` with its subcells, symbols and layout parameters named after
it, and a first line that names the option. The VCO sizing note compares the two variants of the committed sizing.

Wiring file
-----------

``furlong wiring`` sums the wiring capacitance of the block from Magic's extracted netlist and writes
``design/vco/wiring.json``, a generated file that ``furlong size`` and ``furlong predict`` read when the target, the
sizing or ``--wiring`` names it. Run it from the repository root once the layout is extracted:

    make wiring

which is ``python3 -m furlong wiring build/extracted/vco.spice`` and extracts the layout first if it has changed.
The wiring of a net is the sum of every capacitor in ``.subckt vco`` with that net on either terminal, so a
capacitor between two ring nodes counts on both. The tool also splits the wiring of each ring node and of each
stage's inner nodes by the net at the other end, which the model weighs as the section on the model describes. A
value may carry a SPICE suffix such as ``0.44f``, and a line may continue on the next with ``+``.

.. list-table::
   :header-rows: 1

   * - Option
     - Effect
   * - ``NETLIST``
     - the extracted netlist, ``build/extracted/vco.spice`` by default
   * - ``--output PATH``
     - the wiring file, ``design/vco/wiring.json`` by default
   * - ``--stages N``
     - the stage count of the ring, 5 by default, which gives the ring nodes n1 to nN
   * - ``--run TEXT``
     - the run that the netlist came from, such as the wiring round

.. list-table::
   :header-rows: 1

   * - Field
     - Contents
   * - ``generated``
     - the generator, the netlist and the run, and a warning not to edit the file
   * - ``netlist``, ``netlist_sha256``
     - the path and SHA-256 of the netlist that was read
   * - ``run``
     - the text of ``--run``, or null
   * - ``stages``
     - the stage count
   * - ``wiring_ff``
     - the wiring in fF to four significant digits of each ring node ``n1`` to ``n5``, of ``vbp`` and ``vbn``, and of OUT as ``out``
   * - ``coupling_ff``
     - for each ring node, its wiring in fF split into ``held``, ``input`` (the ring node before it), ``output`` (the
       one after it), ``ring`` (any other ring node), ``pull_up`` and ``pull_down`` (its own stage's inner nodes);
       for each inner node ``xstageK_sp`` and ``xstageK_sn``, its wiring split into ``held``, ``input`` and
       ``output`` (its stage's input and output nodes)

When the netlist is missing, garbled or incomplete, the tool exits with status 1, writes nothing and leaves an
existing wiring file as it was. A capacitor whose nodes or value cannot be read is garbled, and so is any other line
inside the subcircuit that is not a device, resistor, comment or ``.ends``. The message names the line. A netlist
with no ``.subckt vco`` or no ``.ends`` is incomplete, and so is one where a listed net has no capacitor and no
device terminal, a stage's inner node among them. The message names the net. The output is written whole or not at
all. ``furlong size`` and ``furlong predict`` refuse a wiring file for another stage count, one without the split,
and a split that lacks a kind or holds a value that is not a capacitance.

A block with the replica bias of design review DR-17 has an inner net vbr in its bias cell, which the flat netlist
names ``xbias_vbr``. When the netlist holds that net, ``wiring_ff`` also carries ``vbr``, before ``vbp``, summed from
``xbias_vbr``. The tool refuses a netlist that mixes the two bias branches, one with ``xbias_vbr`` whose M13 takes
its gate from vbp, or one without it that holds the replica M15 from vbn into vbp.

Checks of the model
-------------------

The hand calculation
~~~~~~~~~~~~~~~~~~~~

For the first cut at tt and 27 C with VCTRL = 0.6 V, the model gives a pull-up current of 11.69 nA and a pull-down
current of 12.63 nA, a switching point of 0.358 V and 1,293 fF over the five nodes, 244.2 fF on each of the first
four and 315.8 fF on the last. These come from ``python3 -m furlong predict --sizing tests/cases/first_cut_sizing.toml --json``.
The paper's equations then give, by hand:

.. list-table::
   :header-rows: 1

   * - Calculation
     - Frequency
     - Note
   * - equations 4 and 8, 11.69 nA into 1,044 fF
     - 3.73 kHz
     - equation 4 with 200 x 0.25 + 1 x 0.15 um2
   * - equation 8 into the fitted 258.5 fF a node
     - 15.07 kHz
     - the fitted node capacitance
   * - equations 5 and 6 with the two currents
     - 15.54 kHz
     - t1 = 7.92 us and t2 = 4.95 us a stage
   * - the model, with soft switching and shared charge
     - 11.82 kHz
     - rise 44.86 us and fall 39.72 us a period
   * - the schematic in ngspice
     - 11.56 kHz
     - below

Equation 9 gives 7.01 nW for the ring alone. The model's 31.78 nW adds 4.04 nA through M10, 24.27 nA through M11,
15.08 nA through M13 and 0.33 nA in the buffer to the ring's 9.26 nA, a supply current of 52.98 nA. The schematic run
draws 31.78 nW. The test ``tests/test_model.py`` holds equations 4 to 9 against these hand values, and the node
capacitance against a sum of the fit's terms by hand.

The second simulation
~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/vco.toml tuning --schematic --corner tt --at temp=27 --samples 0 -j 1`` ran the first cut's
schematic, without parasitics, into 10 fF. The table holds it against ``furlong predict --sizing
tests/cases/first_cut_sizing.toml --vctrl 0 0.1 0.2 0.3 0.4 0.5 0.6``, and against the extracted block of ``signoff sim
signoff/vco.toml tuning --corner tt --at temp=27 --samples 0 -j 1`` on the layout of the first cut.

.. list-table::
   :header-rows: 1

   * - VCTRL (V)
     - Model (kHz, nW)
     - Schematic (kHz, nW)
     - Extracted (kHz, nW)
     - Model against schematic
     - Model against extracted
   * - 0
     - 2.264, 5.12
     - 2.311, 5.14
     - 1.542, 5.35
     - -2.1 %
     - +46.8 %
   * - 0.3
     - 2.276, 5.15
     - 2.322, 5.17
     - 1.550, 5.38
     - -2.0 %
     - +46.8 %
   * - 0.4
     - 2.423, 5.50
     - 2.467, 5.52
     - 1.644, 5.74
     - -1.8 %
     - +47.4 %
   * - 0.5
     - 3.931, 9.27
     - 3.880, 9.14
     - 2.565, 9.41
     - +1.3 %
     - +53.3 %
   * - 0.6
     - 11.82, 31.8
     - 11.56, 31.8
     - 7.593, 32.3
     - +2.3 %
     - +55.7 %

The model meets the schematic within 2.3 % in frequency and 1.4 % in power, with the terms of "The model at the
hot corners". With the legs solved element by element and none of those terms it met it within 3.7 % and 1.7 %, and
before the leg model within 4.7 % and 7.6 %. ``tests/test_model.py`` holds it within
10 % of the committed post log of the schematic run at 0, 0.3 and 0.6 V, which catches a factor of two or the edges
swapped. Against the extracted first cut the model, without wiring, is 47 to 56 % high, outside the 25 % of the
specification. The wiring is to blame. The capacitors of Magic's extracted netlist add up to 147 to 152 fF on each
ring node. A wiring file of 148 fF on each node, written by hand for this comparison, brought the model before the leg model
to 1.334 kHz at 0 V, 13.5 % under the extracted block, and 7.14 kHz at 0.6 V, 6.0 % under it. That comparison was
not run again.

The figures of this section come from the model before the leg model, and were not run again with it. A wiring
file that adds each node's summed wiring as one capacitor to ground leaves the model about 11 % low. On
the round 6 block of the VCO sizing note, ``signoff sim signoff/vco.toml tuning --corner tt --at temp=27 --samples 0``
on the extracted netlist gave 1.636, 1.645 and 8.464 kHz at 0, 0.3 and 0.6 V, where the summed wiring of that layout
gave 1.456, 1.463 and 7.864 kHz, 11.0 %, 11.1 % and 7.1 % low. Three changes to the extracted netlist, each run once
in ngspice at 0 V, show where the sum goes wrong. Moving every capacitor between a ring node and its own stage's
inner node to ground at both ends slowed the ring by 2.6 %, so that wiring counts less than once. Doing the same to
the capacitors between ring nodes sped it up by 4.8 %, so they count more than once. The inner nodes carry 66 fF
each to nets that hold still, mostly VDD, which the sum left out of the shared charge. With the split of the
previous section the model gives 1.671, 1.679 and 8.631 kHz for that block, 2.0 to 2.1 % high. On the two changed
netlists, through ``furlong wiring`` of each, it gives 1.611 and 1.769 kHz at 0 V against 1.594 and 1.715 kHz, 1.1 and
3.1 % high. The committed block's prediction row in sign-off is in the VCO sizing note.

The model at the hot corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Until the terms of this section came in, the model held the extracted block within a few percent at 27 C and fell
behind it at 85 C. On the block of wiring round 9 in the VCO sizing note, it predicted fmin 18.1 % and fmax 12.7 %
high at fs and 85 C, and power at fmax 17.7 % low, against a whole sign-off run of that block.

You can split the supply current of the extracted block by branch with

    signoff sim design/vco/branches.toml branches --corner fs --at temp=85 --samples 0

The configuration includes ``signoff/vco.toml`` and adds a bench whose command, ``python3 -m furlong.branches``,
rewrites the extracted netlist with a zero-volt source in each device terminal on VDD, VSS or VCTRL and at the top
of each leg. It runs VCTRL = 0 and 0.6 V, each with the probe of the benches and 20 steady periods, and prints the
mean current of each source over the last whole cycles. A source on VDD, VCTRL or a leg's top reads the current into
the block, and one on VSS the current back out. The command refuses a run whose branches on VDD or on VCTRL miss the
current of their source by more than 0.1 % of the supply current. The four runs below each took about 20 s. On a
block with the replica bias, which the net ``xbias_vbr`` marks, M12 and the legs hang from vbr, and M15 and M16 get
branches of their own. A device that belongs only to the other bias branch stops the command.

The tables hold the round 9 block at tt and 27 C and at tt, fs and ff at 85 C. Each cell gives the extracted
current, then the model's from ``furlong predict --json`` of that block's sizing, and for the branches that moved,
the model's before this section's terms. M4 carries the charge of the ring nodes, the short-circuit current of the
stages and the leakage of the off chains. The bodies and wiring are every body terminal and the wiring capacitors on
VDD, VSS and VCTRL.

.. list-table:: Extracted / model / model before, at VCTRL = 0.6 V
   :header-rows: 1

   * - Branch (nA)
     - tt, 27 C
     - tt, 85 C
     - fs, 85 C
     - ff, 85 C
   * - frequency (kHz)
     - 7.771 / 7.986 / 8.037
     - 16.64 / 16.57 / 17.35
     - 9.353 / 9.397 / 10.54
     - 24.15 / 23.89 / 25.38
   * - M10 leg, at its top
     - 1.106 / 1.107
     - 1.783 / 1.802
     - 1.004 / 1.016
     - 2.599 / 2.621
   * - M11 leg, at its top
     - 6.539 / 6.508
     - 10.6 / 10.52
     - 5.923 / 5.883
     - 15.52 / 15.37
   * - M12
     - 7.645 / 7.615
     - 12.38 / 12.32
     - 6.922 / 6.899
     - 18.12 / 18
   * - M13 into M14
     - 6.173 / 6.214
     - 11.64 / 11.66
     - 7.069 / 7.04
     - 17.22 / 17.21
   * - M4 of the five stages
     - 5.43 / 4.865 / 4.881
     - 13.5 / 12.43 / 12.76
     - 9.659 / 8.719 / 9.446
     - 20.6 / 18.76 / 19.47
   * - MP1 and MP2
     - 0.236 / 0.305 / 0.1749
     - 2.947 / 3.202 / 1.209
     - 6.831 / 6.329 / 1.737
     - 8.436 / 7.851 / 2.481
   * - bodies and wiring
     - 0.0024 / 0
     - 0.073 / 0
     - 0.075 / 0
     - 0.074 / 0
   * - supply
     - 19.48 / 19 / 18.88
     - 40.53 / 39.61 / 37.95
     - 30.54 / 28.99 / 25.12
     - 64.43 / 61.82 / 57.16

.. list-table:: Extracted / model / model before, at VCTRL = 0 V
   :header-rows: 1

   * - Branch (nA)
     - tt, 27 C
     - tt, 85 C
     - fs, 85 C
     - ff, 85 C
   * - frequency (kHz)
     - 1.51 / 1.489 / 1.516
     - 2.52 / 2.475 / 2.713
     - 1.3 / 1.337 / 1.536
     - 3.631 / 3.57 / 3.962
   * - M10 leg, at its top
     - 1.107 / 1.108
     - 1.784 / 1.802
     - 1.005 / 1.016
     - 2.6 / 2.621
   * - M12
     - 1.107 / 1.108
     - 1.779 / 1.802
     - 1.001 / 1.017
     - 2.595 / 2.622
   * - M13 into M14
     - 1.02 / 1.019
     - 1.93 / 1.94
     - 1.214 / 1.25
     - 2.952 / 2.951
   * - M4 of the five stages
     - 1.093 / 1.001 / 1.005
     - 2.748 / 2.5 / 2.622
     - 2.193 / 2.051 / 2.195
     - 4.333 / 3.853 / 4.067
   * - MP1 and MP2
     - 0.186 / 0.24 / 0.0975
     - 2.736 / 2.858 / 0.963
     - 6.398 / 5.894 / 1.452
     - 7.96 / 7.198 / 2.049
   * - bodies and wiring
     - 0.0023 / 0
     - 0.078 / 0
     - 0.083 / 0
     - 0.08 / 0
   * - supply
     - 3.407 / 3.367 / 3.229
     - 9.256 / 9.101 / 7.327
     - 10.87 / 10.21 / 5.913
     - 17.91 / 16.62 / 11.69

The bias branches were right all along, within 1.1 % at VCTRL = 0.6 V. The buffer carried the missing current. At
fs and 85 C its two inverters drew 6.83 nA at 0.6 V and 6.40 nA at 0 V, about 22 % and 59 % of the supply, where the
model had 1.74 and 1.45 nA. The buffer pfets of 1 um x 0.15 um leak 3.6 nA each when off at fs and 85 C, and the
first inverter passes up to 23 nA near its threshold, where the slow last node spends a good part of each edge. The
frequency came right with the charge-sharing and slow-input terms of the model's table. A run of the branch deck at
fs, 85 C and VCTRL = 0 V that also saved the nodes of stage 2 showed its inner pull-up node already 0.1 V below VDD
when the input crossed the switching point. That is about 10 fC that the pull-down, still on, takes to VSS, and the
old model had given it to the output.

What stays open is the current of the stages. With the frequency within 3 % at 85 C, M4 of the five stages still
carries 7 to 13 % more in the extracted block than in the model, at 27 C as well as at 85 C.

The extracted corners
~~~~~~~~~~~~~~~~~~~~~

``tests/cases/extracted_corner_figures.csv`` holds fmin, fmax and power at fmax of the committed block at the 15
corners and temperatures of ``signoff/vco.toml``. ``tests/cases/make_extracted_corner_figures.py`` writes it from the
``spec/values.csv`` of a finished ``signoff run``, since ``report.json`` keeps only the worst figure of each row.
``tests/test_corners.py`` runs ``furlong predict`` of the committed sizing over the tuning bench's control points and
holds each figure within 5 % of the table. A figure that misses stays in as a listed miss with its error, and does
not fail CI. Write the table again whenever the committed block changes.

The committed block of wiring round 10 gives these worst errors at each temperature, with the table written from
the final ``signoff run`` of the VCO sizing note. The model before is the one of commit 5e20b68, run on the same
sizing with its refusal of VCTRL above the supply lifted for ``ff_low_supply``.

.. list-table:: Worst error of ``furlong predict`` against the extracted block, before and after the hot-corner terms
   :header-rows: 1

   * - Temperature
     - fmin
     - fmax
     - Power at fmax
   * - -40 C
     - -5.76 % (ff, 0.57 V) to -5.97 % (ff, 0.57 V)
     - +1.42 % (fs) to -2.49 % (ff, 0.57 V)
     - -3.44 % (fs) to -3.43 % (fs)
   * - 27 C
     - -5.41 % (ff, 0.57 V) to -7.75 % (ff, 0.57 V)
     - +5.13 % (fs) to -2.97 % (ff, 0.57 V)
     - -5.12 % (fs) to -3.61 % (ss)
   * - 85 C
     - +16.72 % (fs) to -5.83 % (ff, 0.57 V)
     - +10.29 % (fs) to -8.00 % (ff, 0.57 V)
     - -18.67 % (fs) to -6.38 % (fs)

Nine of the 45 figures miss the 5 % and are listed in the test, all of them low and all at ff, at ff with the low
supply, or in the power at fs and 85 C. The model now reads slow at ff where it read fast at fs before. On the round 9
block, whose M1 is 1 um x 2 um and M2 2 um x 0.5 um, the same terms leave one figure out of 5 %, the power at fs and
85 C at -5.0 %, and the worst fmin and fmax errors are within 3.6 %. The committed block's M1 of 2 um x 0.5 um and
M2 of 2 um x 0.15 um gave -5.8 % and -5.4 % in fmin at ff with the low supply before these terms as well, so part of
that error lies in how the model takes the short devices at ff. On the committed block the branch split at tt and
27 C, at ff with the low supply and 27 C, and at ff and 85 C agrees with the model's bias branches within 2 %, and
finds the current of the five stages 12 to 17 % over the model's.

The committed sizing
--------------------

The target of ``design/vco/target.toml`` asks for fmax = 8 kHz within 10 % at tt and 27 C, at most 1,600 fJ per
cycle there, and a saturation margin of 3 thermal voltages, with the wiring of ``design/vco/wiring.json``. Beside the
nine corners and temperatures of the specification it holds the crossings sf at 27 and 85 C and fs at -40 and 27 C.
It also holds each leg's leaked share under 5 %, its charge time under two periods of fmin, and the sign-off under
80 core-minutes by the law of its ``[budget]`` table. ``make size`` wrote the committed ``design/vco/sizing.json``
from it in 5 min 25 s on one core. The VCO sizing note gives the attempts that led to this target. The legs of the
committed sizing leak at most 1.29 % (ss, 85 C), fill their channels in at most 0.326 periods of fmin (sf, 85 C),
and give 84 devices, 50.8 core-minutes of sign-off by the budget law. Every DTMOS finger that the target offers for vbn loses more than 10 % of its own
current to its body at 85 C, and the sizer leaves them all out, so M1 and M14 are conventional. M2 is offered
conventional only. The sizing has no DTMOS device, and the layout of M1 and M14 has no deep n-well.

The committed sizing is the block that is laid out and taken through sign-off. The VCO sizing note gives its
devices and figures, and ``signoff/pending`` lists the rows that are still open.

The earlier 5 kHz target
~~~~~~~~~~~~~~~~~~~~~~~~

An earlier target asked for fmax = 5 kHz within 10 % at tt and 27 C, with a saturation margin of 4 thermal voltages
and a smaller search space, and without the energy, duty, off-leakage and crossing constraints. A first attempt at
10 kHz with that search space, ``python3 -m furlong size`` on a copy with ``fmax_khz = 10.0``, reached no sizing of the
1,181 designs it tried. It ended with "the closest fails headroom at ss, -40 C (vbp 71.4 mV against vbp at least
4 V_T)". At ss and -40 C the pfets of L = 0.25 um carry little current for their gate charge. A faster ring needs more
current into the same node capacitance, which the mirror can carry only with less headroom, and a stronger pfet of
L = 0.15 um leaks enough at ff and 85 C to break the balance of the edges. The target was therefore halved to 5 kHz,
which the sizer reached with the devices below.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (W x L, fingers or stack, body)
   * - M1
     - 0.42 um x 1 um, conventional
   * - M2
     - 1 um x 0.15 um, conventional
   * - M3
     - 32 fingers of 1 um x 0.25 um, conventional
   * - M4
     - 16 fingers of 1 um x 0.25 um, conventional
   * - M10
     - stack of 16 of 0.42 um x 5 um
   * - M11
     - stack of 2 of 0.42 um x 5 um
   * - M12
     - 384 fingers of 1 um x 0.25 um, conventional
   * - M13
     - 16 fingers of 1 um x 0.25 um, conventional
   * - M14
     - 0.42 um x 1 um, conventional

The buffer and start-up capacitor are the first cut's. Eight of the nine DTMOS fingers of vbn in the search lose
more than 10 % of their current to the body at ss or tt and 85 C at every drive, and the sizer leaves them out. The
ninth, W = 0.42 um and L = 1 um, stays in the search, and the least gate area that meets the target has conventional
M1 and M14. The plan's default of DTMOS M1 and M14 is thus hard to hold within its own body limit at 85 C. The
figures that follow come from the ``design/vco/sizing.json`` that ``make size`` wrote for that target, which the
8 kHz sizing has since replaced. The gate area is 223 um2 with every stage counted. The predictions at tt and 27 C
are 0.724 kHz and 2.17 nW at 0 V and 5.08 kHz and 18.4 nW at 0.6 V. The worst figures over the nine corners and
temperatures are below.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Worst
     - Where
   * - power at fmax
     - 50.9 nW
     - ff, 85 C
   * - tuning ratio
     - 6.58
     - ff, -40 C
   * - vbp
     - 82.9 mV
     - ss, -40 C
   * - V_DS of M4
     - 80.6 mV
     - ss, -40 C
   * - balance
     - 1.07
     - ss, 27 C

The saturation of M4 and the headroom of vbp at ss and -40 C bound that sizing.

The benchmark
-------------

``make benchmark`` times one ``furlong size`` of the committed target against one tuning run of the extracted block
at tt and 27 C on the same machine, and prints the ratio. It needs ``make`` first, and it is not a test. On the
8-core machine of an earlier step, with the 5 kHz target and the first cut's extracted block, the sizer took 161.5 s
and the tuning run 19.6 s, a ratio of 8.2.

Tests
-----

``make test`` runs ``tests/test_model.py`` and ``tests/test_size.py``. They hold the paper's equations against hand
values, the model against the schematic run, the sizer on a reachable and an unreachable target of
``tests/cases/``, the power and the fmax tolerance just inside and just past their limits on a target whose search
space holds one design, the worst corner of a constraint in both orders, bad targets and fits, which must fail with
no output, and the committed sizing, which the sizer must write again byte for byte. The model's tests and those of
``furlong predict`` take the first cut, ``tests/cases/first_cut_sizing.toml``, as their sizing.

For the duty cycle, the tests hold the model within 2 percentage points of the schematic run of the first cut at
0 and 0.6 V, the duty by hand from the model's own terms, and a spread that is not a number when the fit has no
matching constants. ``python3 -m pytest -s tests/test_model.py -k duty`` printed a model duty of 50.19 % against
50.79 % measured at 0 V, and 50.21 % against 51.21 % at 0.6 V. The energy, duty and off-leakage constraints are
held just inside and just past their limits, the off leakage only at fmin and the energy only at tt and 27 C. A
garbled crossing and an energy goal of zero must fail with no output. The unreachable target's test checks the
last message of a failure, not the lines that come before it.

``tests/test_leg.py`` holds the leg model against ngspice (the table of "Stacked legs"), the channel charge of a
48-element leg against the summed channel charge of its elements in ngspice, each element of a solved stack by hand,
the tables against the solver, and the refusal of a stack without stack terms and of a garbled junction.
``tests/test_legfit.py`` holds the refusal of a garbled leg plan or run, of a junction sweep off the plan's drain
voltages, of a fit just past its residual, and of a stack fit with fewer than 6 points above the gmin floor. It also
fits the committed junction and stack sweeps of 0.42 um x 5 um at ss and 85 C again and holds their terms within 1 %
of ``design/fit/sky130.json``. ``tests/test_imports.py`` fails on a circle of imports among the modules of
``furlong``. ``tests/test_size.py`` puts the leaked share, the charge time and
the sign-off budget each just inside and just past its limit, checks the budget law by hand, and checks that the
control leg's leakage at fmin does not count. The reachable and single-design targets of ``tests/cases/`` were
moved with the leg model. The reachable one offers wider mirror lists, and the single design has M11 as a stack of
3 and an fmax goal of 3.8 kHz, since with legs that carry ngspice's current its old design missed the saturation of
M4 at ss and -40 C by 0.6 mV.
