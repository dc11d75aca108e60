Phase noise of the ring VCO
===========================

This note describes the noise bench, which gives the phase noise of the extracted block ``vco`` at fmax for the
stretch row ``phase_noise``. The row reads ``noise.pn_dbc_hz`` at 1 kHz from the carrier, at tt and 27 C with the
10 fF load, and gates nothing. Read it with the VCO sizing note, which describes the block.

The bench
---------

ngspice has no periodic noise analysis, so the bench runs the block in a transient with noise sources and measures
the timing of its edges. The command ``python3 -m furlong.noise`` does this in the steps below, each simulation in a
folder of its own under the run folder.

.. list-table::
   :header-rows: 1

   * - Step
     - What it does
   * - Bias
     - finds vbp and vbn of the extracted block at VCTRL = 0.6 V, where it runs at fmax
   * - Stage densities
     - runs ``.noise`` on one ``vco_stage`` of the schematic netlist with vbp and vbn held at those voltages and its
       output held at VDD/2, once with the input at 0 V (pull-up) and once at 0.6 V (pull-down). The output is the
       current into the held node, so the analysis gives the drain-current noise of the conducting path, from the
       starving device and the inverter device in series, thermal and flicker.
   * - Mirror densities
     - runs ``.noise`` on ``vco_bias`` with a test current into vbp, and again into vbn, so that ngspice refers each
       node's noise to a current into it. vbp takes the noise of M10, M11 and M12. vbn keeps only the parts of M13
       and M14, because the transient carries the noise of vbp into vbn through M13.
   * - Fit
     - fits each density from 1 Hz to 100 kHz as a white level plus a flicker part A/f^alpha, to within 10 % rms
   * - Sources
     - writes a copy of the extracted block with a ``trnoise`` current source across the starving pfet M4 (VDD to
       the node between M4 and M3) and the starving nfet M1 (the node between M2 and M1 to VSS) of every stage, and one
       on each of vbp and vbn. Each carries its fitted density, with a sample time NT of 2 us.
   * - Ring
     - runs the noisy block from the supply ramp for 4,000 cycles after 20 cycles of settling, with the period probe of
       the tuning bench, ``trtol=1`` and 50 points a cycle
   * - Phase
     - takes the rising crossings of OUT at VDD/2, the carrier from the first to the last, and the excess phase of
       each edge against that carrier
   * - Figures
     - gives L(1 kHz) two ways. The first is the white-jitter relation L = f0^3 sigma_T^2 / f^2 from the rms period
       jitter. The second, the row's figure, averages the spectrum of the excess phase over half-overlapping Hann
       segments of 64 cycles, each less its straight line, divides out the sinc^2 of sampling once a cycle, and
       reads a straight line in log-log through the bins from 500 Hz to 2 kHz at 1 kHz.

Each source keeps its density through the whole cycle, so the bench treats the noise as stationary at the
operating point of a held output. The stage sources sit across the starving devices, where the drain noise of each
path flows, rather than at the ring nodes. A source there acts only while its path conducts, because the node inside
the stage can't move the output otherwise. A source on vbp or vbn moves every stage together, as the mirror's own
noise does. ``--placement node`` puts the stage sources at the ring nodes instead, and the results below give both.

The committed block has no replica in its bias. With the replica bias of design review DR-17, M12 is the diode of
an inner net vbr, and the replica M15 drives the diode M16 on vbp. The bench tells the branches apart by M15 and M16
in ``vco_bias`` and then sizes three mirror sources, on vbr, vbn and vbp. vbr keeps the noise of M12, M10 and M11,
vbn that of M13 and M14, and vbp that of M15 and M16. The source of vbr goes from VDD to ``xbias_vbr``, the flat
name of vbr in the extracted block. The bench stops when the extracted block and the schematic disagree on the
branch.

Running it
----------

Every ``signoff run`` runs the bench once at tt and 27 C. To run it alone, use::

    signoff sim signoff/vco.toml noise --corner tt --samples 0

To run it outside ``signoff`` on the extracted block that ``make`` leaves in ``build/``, give ``--kit``, which writes
a header of tt at 27 C and 0.6 V from the kit under ``PDK_ROOT``::

    python3 -m furlong.noise --kit --netlist build/extracted/vco_merged.spice --folder build/noise/run

.. list-table:: Options of ``python3 -m furlong.noise``
   :header-rows: 1

   * - Option
     - Effect
   * - ``--header``, ``--netlist``, ``--folder``
     - the models, the extracted block and the run folder, by default from ``signoff``'s environment
   * - ``--kit``
     - writes the header from the kit instead
   * - ``--schematic``
     - the schematic netlist that holds ``vco_stage`` and ``vco_bias``, by default ``build/vco.spice``
   * - ``--placement node``
     - puts the stage sources from each ring node to VSS, half of each path's density in each
   * - ``--sources trrandom``
     - draws the white sources from ``trrandom`` with a fixed seed, which repeats (needs ``--white-only``)
   * - ``--sources none``
     - gives every source zero amplitude, which shows the floor of the method
   * - ``--white-only``
     - leaves the flicker part out of every source
   * - ``--without-mirror``
     - leaves out the sources on vbp and vbn
   * - ``--sample-time``
     - NT of the sources, by default 2 us
   * - ``--cycles``
     - the measured cycles of the ring, by default 4,000
   * - ``--measure FOLDER``
     - measures a finished ring run again, over ``--cycles``

A run takes about 11 minutes on one core. ngspice draws ``trnoise`` afresh on every run whatever seed it is given,
so two runs of the bench differ a little. ``trrandom`` repeats.

What it prints
--------------

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
   * - ``pn_dbc_hz``
     - dBc/Hz
     - L(1 kHz) from the phase spectrum, the row's figure
   * - ``pn_jitter_dbc_hz``
     - dBc/Hz
     - L(1 kHz) from the period jitter
   * - ``jitter_ns``
     - ns
     - rms period jitter
   * - ``carrier_khz``
     - kHz
     - the carrier over the measured cycles
   * - ``power_nw``
     - nW
     - the power that the supply and VCTRL deliver over the measured cycles
   * - ``fom_dbc_hz``
     - dBc/Hz
     - the figure of merit of equation 10 of the DTMOS ring oscillator paper, L + 10 log10(P / 1 mW) - 20 log10(f0 / 1 kHz)
   * - ``PATH_current_na``, ``PATH_white_fa2_hz``, ``PATH_flicker_1khz_fa2_hz``, ``PATH_flicker_exponent``, ``PATH_white_over_2qi``
     - nA, fA2/Hz
     - the current and fitted density of each path (``pullup``, ``pulldown``) and mirror node (``vbp``, ``vbn``)

The bench also prints each device's part of each density at 1 kHz and 100 kHz, and every source line it adds.

The densities
-------------

The densities come from ``.noise`` at tt and 27 C with VCTRL = 0.6 V, where vbp is 0.2168 V and vbn 0.4080 V. Every
run of the record printed the same values. For vbp and vbn the current is that of the diode, M12 or M14.

.. list-table::
   :header-rows: 1

   * - Source
     - Current (nA)
     - White (fA2/Hz)
     - White over 2qI
     - Flicker at 1 kHz (fA2/Hz)
     - Flicker exponent
   * - pull-up path, M4 and M3
     - 6.351
     - 1,798
     - 0.88
     - 81.6
     - 1.00
   * - pull-down path, M1 and M2
     - 5.902
     - 3,026
     - 1.60
     - 17,444
     - 0.84
   * - vbp, M10, M11 and M12
     - 7.643
     - 3,740
     - 1.53
     - 724
     - 0.89
   * - vbn, M13 and M14
     - 6.395
     - 5,449
     - 2.66
     - 21,390
     - 0.84

Below a few kHz the starving devices carry almost all of each path's noise, because the inverter device above them
acts as a cascode. The nfets M1 and M14 are small (2 um x 0.5 um), so the pull-down path's flicker noise is 5.8 times
its white noise at 1 kHz, while the wide pfets M4 and M12 have little.

Results
-------

``python3 design/vco/noise_runs.py`` ran the bench and its variants on commit 3c568a6 on 2026-12-26 and wrote
``design/vco/noise_runs.toml``. The five bench runs went through ``signoff sim`` and the others through the command
with ``--kit``, all on the extracted block. Each L is at 1 kHz from the carrier, in dBc/Hz.

.. list-table::
   :header-rows: 1

   * - Runs
     - Sources
     - L from the spectrum
     - L from the jitter
     - Jitter (ns)
   * - 5, the bench
     - white and flicker, stages and mirror
     - -79.42, from -79.61 to -79.15
     - -78.85
     - 157.9
   * - 5
     - white only
     - -83.22, from -83.46 to -82.92
     - -83.30
     - 94.7
   * - 1
     - white only, ``trrandom``
     - -83.15
     - -83.21
     - 95.6
   * - 1
     - as the bench, NT = 1 us
     - -79.29
     - -78.71
     - 160.1
   * - 1
     - as the bench, stage sources at the ring nodes
     - -79.24
     - -78.67
     - 160.7
   * - 1
     - as the bench, without the mirror
     - -84.31
     - -83.78
     - 89.4
   * - 1
     - zero amplitude
     - -103.45
     - -103.07
     - 9.7

The five bench runs spread by 0.46 dB. A whole ``signoff run signoff/vco.toml`` of the same commit on 2026-12-26,
with this note and the tests not yet committed, printed -79.42 dBc/Hz for the row, within that spread. At a carrier of 8.058 kHz and 11.92 nW their figure of merit is -146.8 dBc/Hz.
The mirror adds 4.9 dB to the ring's own noise, and flicker noise adds 3.8 dB to the white noise. With
zero-amplitude sources the ring still shows 9.7 ns of period jitter from the numerics of the transient, which sets a
floor 24 dB under the bench's figure. Halving NT and moving the stage sources to the ring nodes each move the figure by less than the spread of
the five runs.

``python3 design/vco/noise_runs.py --short`` writes ``design/vco/noise_short.toml``, a short record for the tests.
It runs the ``trrandom`` run over 300 cycles, the fewest that give the spectrum its eight segments of 64 cycles, and
names the commit and the arguments of the run. Over so few cycles its figure lies 1.5 dB from that of the
4,000-cycle run, so it holds the code to its own output and says nothing new about the block. It ran on commit
e29438e in 122 s on one core.

Checks of the method
--------------------

``tests/test_noise.py`` holds these checks.

.. list-table::
   :header-rows: 1

   * - Check
     - What it shows
   * - Synthetic runs
     - rising edges with a known white period jitter give that jitter and its phase noise within 1 dB, and twice the
       jitter 6 dB more. Too few cycles, segments or bins, a run that hasn't settled, and a missing, empty or garbled
       run fail.
   * - Sources into a resistor
     - the density of ``trnoise`` and ``trrandom`` into 1 ohm is 2 NA^2 NT within 10 %, and its 1/f part within 20 %,
       which is what the bench takes to size its sources
   * - Shot noise
     - the pull-up path's white density is within a factor of 1.41 of 2qI (it is 0.88). M12's part of vbp at 10 kHz
       and M13's part of vbn are within 10 % of 2qI. The pull-down path's 1.60 times 2qI stays as a listed miss: the
       kit's nfet model gives M1 more thermal noise than shot noise in weak inversion.
   * - Second simulation
     - the ``trrandom`` run lies 0.07 dB from the mean of the five white-only ``trnoise`` runs, against a bound of
       2 dB
   * - Short repeat
     - the ``trrandom`` run over 300 cycles, run again, prints every figure of ``design/vco/noise_short.toml`` to the
       last digit, on the extracted block that the record names
   * - Hand values
     - the density of a source with a white and a flicker part at one frequency, the deck's run length for 4,000
       and 300 measured cycles, and the printed current, density and ratio to 2qI of a path
   * - Hand estimate
     - the estimate below lies within 1.5 dB of the bench, the white-only runs and the ring without the mirror
   * - Record
     - the record must be of the extracted block that ``make`` builds, its five runs must spread by under 1 dB,
       and the quiet run must lie 10 dB under the bench

The hand estimate treats each source by where it acts. A stage source acts only while its stage switches. Its white
density S adds S / (4 I^2) to the growth of the period's variance with time, for each path, and L = f0^2 times that
sum over f^2. Its flicker part moves the frequency instead, and each of the ten edges of a cycle holds a tenth of the
period, so the relative frequency density is 1/20 of the summed S / I^2 of the two paths, and L is f0^2 times that
over 2 f^2. vbp moves every path together, so its whole relative density moves the frequency. vbn moves only the
pull-downs, half the cycle, so a quarter of its relative density moves the frequency, with its white part counted
twice. With the densities above, the test gives these parts.

.. list-table::
   :header-rows: 1

   * - Part
     - Bench (dBc/Hz)
     - White only (dBc/Hz)
   * - stages
     - -85.30
     - -86.71
   * - vbp
     - -86.05
     - -86.82
   * - vbn
     - -81.93
     - -86.65
   * - sum, by hand
     - -79.27
     - -81.96
   * - measured mean
     - -79.42
     - -83.22

The stages alone give -85.30 dBc/Hz by hand against -84.31 dBc/Hz measured without the mirror. The flicker noise of
M14 reaches every pull-down at once, and it is the largest single part.

The figure of merit
-------------------

Equation 10 of the DTMOS ring oscillator paper gives the figure of merit FOM = L + 10 log10(P / 1 mW) - 20 log10(f0 /
f), where a lower figure is better. The paper's Table 1 prints -165 dBc/Hz for its block, from -113.15 dBc/Hz at
100 kHz from a carrier of 210.5 kHz and 8.62 nW. The equation gives -170.3 dBc/Hz from the same figures.

The block reaches -146.8 dBc/Hz. The hand estimate shows why a nanowatt ring can't come near the paper's figure. If
the whole supply current ran through the ring and each path had only its shot noise 2qI, the white part above would
give FOM = 10 log10(q VDD / 1 mW), -160.2 dBc/Hz at 0.6 V and -161.9 dBc/Hz at the paper's 0.4 V, whatever the
carrier and the number of stages. The block draws 19.9 nA from the supply, 3.3 times the 6.1 nA of one path,
because the mirror takes 14.0 nA of it. That costs 5.1 dB, and the pull-down's excess thermal noise, the flicker
noise and the mirror's noise cost the rest. Both of the paper's figures lie under that bound. Its offset of 100 kHz is
about half its carrier, and the paper doesn't say how it measured the phase noise there.

What the method leaves out
--------------------------

- Flicker noise below the fitted span. The fit starts at 1 Hz, and a run of 4,000 cycles lasts 0.5 s, so slower
  wander of the frequency is not in the figure, and each 64-cycle segment loses its straight line as well.
- The buffer. MP1, MN1, MP2 and MN2 add jitter to the edges of OUT, but no noise source sits in them, and the bench
  reads the edges at OUT.
- VCTRL and the supply. Both are ideal and quiet in the bench.
- The noise of the extracted wiring. The densities come from the schematic's stage and bias cell, and the extracted
  resistors and capacitors carry no noise.
- Cyclostationary noise. Each density is taken at one point, the held output at VDD/2 with one path fully on,
  and stands for the whole edge.
- Other corners, temperatures, control voltages and mismatch. The row asks only for tt at 27 C and fmax.
