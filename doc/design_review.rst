Design review of the VCO plan
=============================

This table carries the findings of the plan's design review and of its second review, in the project's words.
Each row gives the failing case, its severity, the fix the project follows, and the test or run that covers it.
Where the covering test belongs to a later step of the tool, the row says "not yet". Use it to see which risk
of the plan is already guarded, and by what.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With the kit wrapper's default junction areas of zero, a DTMOS nfet at 0.4 V and -40 C loses 97.6 nA to its
       body. With the layout's areas it loses 1.1 pA, and the worst case moves to ff at 85 C.
     - high
     - Every sweep, netlist and bench carries the layout's junction areas. DTMOS stays on the low-gate devices M1
       and M14, and the summed body current on vbn is held under 10 % of the mirror current.
     - ``tests/test_emit.py`` checks that every emitted device carries nonzero areas. The tuning bench runs at ff
       and 85 C in sign-off. In ``tests/test_fit.py``, ``test_a_deck_without_junction_areas_is_refused`` and
       ``test_a_deck_with_zero_areas_is_refused`` hold the fit's refusal, and
       ``test_body_over_channel_current_at_ff_85_by_hand`` compares the fitted body over channel current of a DTMOS
       nfet (W = L = 1 um, 0.4 V, ff, 85 C) with the swept 6.2 %. The first cut does not meet the 10 % sum (see the
       first-cut sizing note). ``furlong size`` holds the sum at every corner. Eight of the nine DTMOS fingers of vbn in its
       search lose more than 10 % at ss or tt and 85 C at every drive, and the committed sizing has conventional M1
       and M14 (sizing tool note).
   * - DR-2
     - M10 and M11 run with their gates at 0.6 V, where a pure subthreshold fit over-predicts the current 1.6 to
       2.6 times.
     - high
     - The device model holds through moderate inversion, with a residual under 10 % up to 0.6 V.
     - ``test_control_legs_fit_at_0v6`` holds the committed fit of M10 and M11 (W = 1 and 2.5 um, L = 20 um) up to
       0.6 V within 10 % at every corner and temperature. The prediction row is not yet built.
   * - DR-3
     - A short pfet changes its current 2.6 times between 0.08 and 0.58 V of drain voltage, so a flat model puts the
       pull-up current up to 2.5 times too high.
     - high
     - A fitted DIBL term, with each mirror device taken at its own drain voltage.
     - ``test_short_pfet_fits_at_both_drain_voltages`` holds the committed fit of the pfet of W = 1 um and
       L = 0.15 um within 10 % at 0.1 and 0.6 V at every corner and temperature, with its DIBL term. The prediction
       row is not yet built.
   * - DR-4
     - Equation 4 of the DTMOS paper already counts the output and the next gate in strong inversion. Adding the
       junction terms counts them twice, and the prediction lands at 0.5 to 0.7 of the extracted frequency.
     - high
     - C_tot is built from fitted terms only, and equation 4 stays for the hand calculation.
     - In ``tests/test_model.py``, ``test_equation_4_against_a_hand_calculation`` and
       ``test_equations_8_and_9_against_a_hand_calculation`` hold equations 4 and 8 by hand for the first cut's
       inverter pair, and ``test_node_capacitance_by_hand`` holds the model's node capacitance to a sum of the fit's
       terms. ``test_first_cut_against_the_schematic_run`` holds the model within 10 % of a schematic run of the
       first cut at tt and 27 C. The sizing tool note gives the whole comparison, within 4.7 % from 0 to 0.6 V. The
       C_tot test against an ngspice charge measurement of one stage is not built. The prediction row is not yet
       built.
   * - DR-5
     - Halving the starving pfet takes the frequency to 2/3. A clean prediction more than 16.7 % low hides that
       fault inside the 25 % prediction row.
     - high
     - The clean prediction error is held within 10 % by a project goal, so the faulted error is at least 35 %.
     - not yet (the prediction and the planted fault)
   * - DR-6
     - A clean checkout has no ``build/``, so a step that reads the last extraction writes other files than the
       committed ones.
     - high
     - Every step reads committed files only, and CI compares a committed slice of the fit.
     - ``tests/test_emit.py`` regenerates the emitted schematics, symbols and layout parameters and compares them
       with the committed copies. ``test_ci_slice_matches_the_committed_fit`` sweeps the slice ``ci`` of
       ``design/fit.toml`` again and compares it with the committed fit, within the tolerances of the device fit
       note. ``test_sizer_gives_the_committed_sizing`` sizes the committed target again and compares the output
       with ``design/vco/sizing.json`` byte for byte. The wiring file is not yet built.
   * - DR-7
     - The period spreads about 70 times over the corners, so a run sized for one corner ends before five cycles at
       ss and -40 C, or wastes points at ff and 85 C.
     - high
     - Each bench measures a few periods first and sets its step and stop time from them, with a cap by cycle count.
     - The tuning and start-up benches in sign-off, at ss and -40 C and at ff and 85 C. One tuning run of seven
       control points at ss and -40 C on the extracted netlist took 20 s on one core in
       ``signoff sim signoff/vco.toml tuning --corner ss --at temp=-40 --samples 0 -j 1``.
   * - DR-8
     - ``nfet_01v8`` at W = 0.42 um, L = 20 um and ss fails its parameter check, and ``ng_nomodcheck`` hides the
       message.
     - medium
     - Every size is checked once without ``ng_nomodcheck``, and a size with a fatal message is refused.
     - The first-cut sizes were run once without ``ng_nomodcheck`` at ss, tt and ff (first-cut sizing note).
       ``furlong fit`` checks every size of its grid the same way, and ``test_broken_model_bin_is_refused`` holds
       W = 0.42 um, L = 20 um refused at ss, with the message, in the committed fit. The CI slice runs that check
       again.
   * - DR-9
     - ``pfet_01v8`` at W = L = 1 um, ss and -40 C carries about 0.5 pA, under the gmin floor, and a fit of the
       flat floor passes a 10 % residual.
     - medium
     - Separate sources on source, drain and body, and a fitting window from 100 times above the floor over 1.5
       decades.
     - ``test_pfet_at_the_gmin_floor_is_out_of_range`` holds that point out of range in the committed fit, with
       its channel current of 0.48 pA at 0.6 V and the window's start of 0.6 pA in the message. The CI slice sweeps
       it again. The sweeps run with gmin = 1e-14 S, a hundred times under the plan's 1e-12 S, so that the
       conventional pfets of L = 0.25 um fit at -40 C. The window's rules are the plan's (device fit note, section
       "The fitting window").
   * - DR-10
     - The mean of v times i is negative for a delivering source, so a power figure meets its maximum by its sign.
       A start-up count from the end of the ramp can be negative.
     - medium
     - Power is minus the summed mean of v times i of every source. Start-up counts from t = 0.
     - ``tests/test_measure.py`` holds the power formula against a stand-in block whose resistors across 0.6 V
       and VCTRL draw a known power in ngspice, and the start-up count against waveforms with periods and swings
       just inside and just past the limits.
   * - DR-11
     - About 90 bench runs at a minute each overrun the sign-off budget of 40 minutes on two cores.
     - medium
     - Benches set by cycle count, control points in one session, and a first extraction timed at ss and -40 C.
     - A whole ``signoff run signoff/vco.toml`` of the first cut took 2 min 37 s on 8 cores, 19.6 core-minutes,
       about 10 minutes on two cores. Magic's extraction has one instance for each of 1,848 fingers, and ngspice
       ran a single tuning point of it for several minutes, so ``make`` merges the fingers before sign-off.
   * - R2-1
     - The control leg M11 is an nfet in moderate inversion, so the frequency rises almost exponentially over the
       last 0.2 V of VCTRL. The tuning-ratio row compares only the ends, and the modulator that feeds its input to
       VCTRL would see a small, distorted tuning gain below 0.4 V.
     - high for the modulator
     - The modulator's input range and goals for tuning gain and linearity over it are set before the modulator is
       built. The control leg is then redesigned as a voltage-to-current converter that meets them.
     - The case holds for the first cut. In ``signoff run signoff/vco.toml`` the tuning bench at tt and 27 C gives
       1.54 kHz at 0 V, 1.64 kHz at 0.4 V, 2.56 kHz at 0.5 V and 7.59 kHz at 0.6 V on the extracted block. The goals
       and the converter are not yet built, with the modulator.
   * - R2-2
     - Each DTMOS nfet in the deep n-well is the emitter, base and collector of a vertical NPN, whose collector
       current comes from VDD and is not extracted.
     - medium
     - The collector current is estimated with the kit's ``npn_05v5`` model and added to the sizer's power budget
       and the datasheet.
     - The first-cut sizing note estimates 0.4 nA, or 0.25 nW, at ff and 85 C with the kit's model. The sizer's
       power term and the datasheet entry are not yet built.
