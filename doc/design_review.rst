Design review of the VCO plan
=============================

This table carries the findings of the plan's design review and of its second and third reviews, in the project's
words. Each row gives the failing case, its severity, the fix the project follows, and the test or run that covers
it. Where no test or run covers a case yet, the row says "not yet". Use it to see which risk of the plan is already
guarded, and by what.

The third review, rows R3-1 to R3-10, read only the requirements and the changed plan, which has no DTMOS device
and conventional M1 and M14, and tried to break it.

Rows DR-17 to DR-21 come from the review of the plan's next change, which brings DTMOS back with a replica bias of
the pull-up and adds the modulator. DR-18 to DR-20 belong to the modulator and DR-21 to the NPN benches, so they stay
open until those are built.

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
     - Every sweep, netlist and bench carries the layout's junction areas. The summed body current on vbn is held
       under 10 % of the mirror current. The plan kept DTMOS on the low-gate devices M1 and M14, but a DTMOS nfet on
       vbn loses about 10 % of its own current to its body at ss and 85 C even with several fingers, so the diode
       M14 takes most of the limit alone. No DTMOS sizing holds the sum within the power limit. The default design
       therefore has conventional M1 and M14, no DTMOS device and no deep n-well.
     - ``tests/test_emit.py`` checks that every emitted device carries nonzero areas. The tuning bench runs at ff
       and 85 C in sign-off. In ``tests/test_fit.py``, ``test_a_deck_without_junction_areas_is_refused`` and
       ``test_a_deck_with_zero_areas_is_refused`` hold the fit's refusal, and
       ``test_body_over_channel_current_at_ff_85_by_hand`` compares the fitted body over channel current of a DTMOS
       nfet (W = L = 1 um, 0.4 V, ff, 85 C) with the swept 6.2 %. The first cut does not meet the 10 % sum (VCO
       sizing note). ``furlong size`` holds the sum at every corner and crossing, and leaves out before the search
       every DTMOS finger whose diode alone, with the most fingers that its group offers, loses more than 10 %.
       ``test_dtmos_body_share_against_ngspice`` compares the body share of one and four fingers of 2 um by 0.5 um
       at ss and 85 C with ngspice (10.29 % against 9.83 % for four). The runs of the DTMOS target and their figures
       are in the VCO sizing note, section "DTMOS M1 and M14".
   * - DR-2
     - M10 and M11 run with their gates at 0.6 V, where a pure subthreshold fit over-predicts the current 1.6 to
       2.6 times.
     - high
     - The device model holds through moderate inversion, with a residual under 10 % up to 0.6 V.
     - ``test_control_legs_fit_at_0v6`` holds the committed fit of M10 and M11 (W = 1 and 2.5 um, L = 20 um) up to
       0.6 V within 10 % at every temperature of tt, ss and ff. A leg is a stack, so the model now solves it element
       by element with fitted stack terms (DR-13), and ``tests/test_leg.py`` holds the top current of stacks of 16 to
       512 elements with the gate at 0.6 V against ngspice operating points within 3 % in all 32 cases. The
       prediction row holds the whole model against the extracted block at tt and 27 C (DR-5).
   * - DR-3
     - A short pfet changes its current 2.6 times between 0.08 and 0.58 V of drain voltage, so a flat model puts the
       pull-up current up to 2.5 times too high.
     - high
     - A fitted DIBL term, with each mirror device taken at its own drain voltage.
     - ``test_short_pfet_fits_at_both_drain_voltages`` holds the committed fit of the pfet of W = 1 um and
       L = 0.15 um within 10 % at 0.1 and 0.6 V at every temperature of tt, ss and ff, with its DIBL term. The prediction
       row holds the whole model against the extracted block at tt and 27 C (DR-5).
   * - DR-4
     - Equation 4 of the DTMOS paper already counts the output and the next gate in strong inversion. Adding the
       junction terms counts them twice, and the prediction lands at 0.5 to 0.7 of the extracted frequency.
     - high
     - C_tot is built from fitted terms only, and equation 4 stays for the hand calculation.
     - In ``tests/test_model.py``, ``test_equation_4_against_a_hand_calculation`` and
       ``test_equations_8_and_9_against_a_hand_calculation`` hold equations 4 and 8 by hand for the first cut's
       inverter pair, and ``test_node_capacitance_by_hand`` holds the model's node capacitance to a sum of the fit's
       terms. ``test_first_cut_against_the_schematic_run`` holds the model within 10 % of a schematic run of the
       first cut at tt and 27 C. The sizing tool note gives the whole comparison, within 3.7 % from 0 to 0.6 V. The
       C_tot test against an ngspice charge measurement of one stage is not built. The wiring enters each ring
       node by the net at the capacitor's other end, on the rise and on the fall apart (sizing tool note), and
       ``tests/test_wiring.py`` holds that split and the model's rise and fall wiring to hand sums. The prediction
       row of sign-off holds the whole model against the extracted block (DR-5).
   * - DR-5
     - Halving the starving pfet takes the frequency to 2/3. A clean prediction more than 16.7 % low hides that
       fault inside the 25 % prediction row.
     - high
     - The clean prediction error is held within 10 % by a project goal, so the faulted error is at least 35 %.
     - The ``predict`` bench of ``signoff/vco.toml`` holds the extracted block to the frequency that
       ``design/vco/sizing.json`` recorded, the ``[[goal]]`` on ``spec.prediction`` holds the error under 10 %, and
       the ``[[fault]]`` ``half_starving_pfet`` plants M4 at half its width from ``tests/faults/``. In the whole
       ``signoff run signoff/vco.toml`` of the VCO sizing note the clean error was -2.78 to -4.36 % and +1.66 %
       (e = -0.044 at worst), and the fault gave 33.1 to 45.8 %, which the 25 % row caught at all five points.
       Halving M4 took the frequency to 0.697 to 0.725 of the clean block's, above the 2/3 of equal edges.
       ``tests/test_measure.py`` holds the bench's post script at the limit, in both senses and against a hand
       calculation.
   * - DR-6
     - A clean checkout has no ``build/``, so a step that reads the last extraction writes other files than the
       committed ones.
     - high
     - Every step reads committed files only, and CI compares a committed slice of the fit.
     - ``tests/test_emit.py`` regenerates the emitted schematics, symbols and layout parameters and compares them
       with the committed copies. ``test_ci_slice_matches_the_committed_fit`` sweeps the slice ``ci`` of
       ``design/fit.toml`` again and compares it with the committed fit, within the tolerances of the device fit
       note. ``test_sizer_gives_the_committed_sizing`` sizes the committed target again and compares the output
       with ``design/vco/sizing.json`` byte for byte. The slice test also sweeps the stacks of its leg size and the
       junctions again and holds their terms within 0.1 % of the committed fit, and
       ``test_fresh_sweep_gives_the_committed_point`` sweeps one point of ``design/fit/npn.json`` again. The wiring
       file is committed as ``design/vco/wiring.json``, and
       ``tests/test_wiring.py`` runs ``furlong wiring`` on netlists of ``tests/cases/``. The prediction that the
       ``predict`` bench reads comes from the committed sizing file, so a clean checkout judges the block against
       the same figures. The slice test compares a fit point whose window lies deep in weak inversion by its
       current scale, because its I_S and V_th differed between two machines along a valley of equal current.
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
     - The first-cut sizes were run once without ``ng_nomodcheck`` at ss, tt and ff (VCO sizing note).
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
       ran a single tuning point of it for several minutes, so ``make`` merges the fingers before sign-off. The
       tool-sized block runs slower, since its fmin at ss and -40 C is 0.18 kHz. Its whole ``signoff run`` with five
       corners took 6 min 3 s on 8 cores, 46.7 core-minutes, about 23 minutes on two cores (VCO sizing note).
   * - DR-12
     - A deep leg must fill its own channel charge from its own current after the supply rises. M10 of 256 devices
       of 1 um x 20 um at tt and 27 C holds the ring still for about 26 ms, 77 cycles against the start-up limit of
       20, and the delay grows as the square of the leg's length.
     - high
     - The sizer holds the channel charge of each leg over its current under two periods of fmin at every corner
       and crossing, M10 at the bottom of the control range and M11 at the top, and reports the worst figure.
     - The ``startup`` row of sign-off at every corner. ``tests/test_size.py`` puts the charge time of M10 and of
       M11 just inside and just past two periods. The charge is the fitted channel charge of the bottom element times
       the stack depth, a bound that ``test_channel_charge_bounds_an_ngspice_operating_point`` holds between one and
       two times the summed ``qd`` and ``qs`` of a 48-element M10 in ngspice at tt and 27 C (165.2 fC against
       133.9 fC).
   * - DR-13
     - Each inner diffusion of a stack leaks to the body, so the top of a leg, which the mirror sees, carries more
       than the bottom. 512 devices of 1 um x 20 um lose 91 % of their top current at ss and 85 C, and a ring built
       on them reaches a tuning ratio of 3.08 there.
     - high
     - The model solves each element of a stack at its own drain voltage with fitted stack terms and takes the
       fitted reverse current of both junctions of every inner node out of the leg. The sizer holds the leaked
       share of each leg under 5 % where it carries its current.
     - ``tests/test_leg.py`` runs ngspice operating points of stacks of 16, 48, 192 and 512 devices of 0.42 um x 5 um
       and 1 um x 20 um at tt 27 C, ss -40 C, ss 85 C and ff 85 C at the sign-off's gmin. The model's top current is
       within 3 % in all 32 cases (worst +1.09 %, 192 of 0.42 um x 5 um at ss and 85 C), and its leaked share within a
       tenth of itself or half a point (90.83 % against 90.84 % for 512 of 1 um x 20 um at ss and 85 C). ``tests/test_size.py`` puts the share just inside and just past 5 %.
       The tuning-ratio row of sign-off runs at 85 C.
   * - DR-14
     - ngspice runs at its default gmin of 1e-12 S unless the sign-off's options set it, while the fit runs at
       1e-14 S, and gmin sits across both junctions of every device, times its finger count.
     - high
     - ``signoff/vco.toml`` sets ``gmin=1e-14`` in its ``[spice]`` options, and the leg tests run at the gmin that it
       sets.
     - ``test_signoff_simulates_at_the_fit_gmin`` holds the two equal. The VCO sizing note gives a whole
       ``signoff run`` of the committed block before and after. fmin moved by up to -5.0 % and the tuning ratio by
       up to +4.6 %, more than the 1 % the review expected. Most of the move comes from the gmin across the 96 pfet
       fingers on each ring node, not from the inner nodes of the legs.
   * - DR-16
     - ngspice draws ``trnoise`` afresh on every run whatever ``setseed`` or ``rndseed`` says, while ``trrandom``
       repeats. One spectrum bin at 1 kHz strays by more than 3 dB in about half the runs, so a single run can't
       compare two phase-noise methods, and the stretch row's figure moves from one sign-off run to the next.
     - low
     - The noise bench runs 4,000 cycles and fits a line through the phase spectrum averaged over 124 segments of 64
       cycles and 12 bins. Its second simulation drives the white densities from ``trrandom`` with a fixed seed.
     - ``tests/test_noise.py`` checks the post-processing on synthetic runs, a missing or garbled run, and a record
       of repeat runs from ``design/vco/noise_runs.py``, which it holds to the extracted block. In that record five
       runs of the bench spread by 0.46 dB and five white-only runs by 0.54 dB, and the ``trrandom`` run
       lies 0.07 dB from the mean of the white runs. The phase noise note gives the record.
   * - DR-17
     - With DTMOS M1 and M14 and every M4 biased from M12, the pull-down loses the body share of vbn and the pull-up
       does not. That share is near 0 at -40 C and 37 to 57 % at 85 C, so pull-up over pull-down moves 1.6 to 2.3
       times with temperature at one corner, past the sizer's balance of 20 %. The duty rows can't see it, since the
       duty of a five-stage ring node stays inside 40 to 60 % for any ratio of its edges.
     - high
     - The plan biases the pull-up from a DTMOS replica M15 of M1 into a pfet diode M16 on vbp, so both edges carry
       the share of M13's current that the bodies leave to the channels. M12 and M13 hold the reference on vbr. The
       sizer keeps its balance with the bodies in it, and the tuning bench prints the rise-over-fall delay ratio of
       ring node n2 at VCTRL = 0.6 V.
     - ``test_replica_carries_the_body_loss_of_vbn_to_the_pull_up`` holds the first cut at ss and 85 C, where the
       bodies take 66 to 70 % of M13's current. With the replica, pull-up over pull-down is 1.07 to 1.16, within
       10 % of the same sizing with every body on its rail, against 2.3 to 2.6 biased from M12. The replica does not
       close the case. The diode M16 runs at a drain voltage equal to its gate drive, which falls by about 0.28 V
       from -40 to 85 C, while M4 runs at 0.09 to 0.27 V, so the drain-induced barrier lowering of the short pfets
       moves pull-up over pull-down about 1.7 times over temperature. ``test_replica_edges_against_an_operating_point``
       holds the model's drift to ngspice (1.58 against 1.71 times from -40 to 85 C at tt). No sizing of
       ``design/vco/target_replica.toml`` holds the 20 % at every corner, so the signed-off block keeps its bias
       from M12 and ``brief:dtmos`` stays open (VCO sizing note, section "DTMOS with the replica bias").
   * - DR-18
     - A row asking for counts per sample that rise monotonically over VIN = 0 to 0.6 V can't be met, because M11
       runs in weak inversion and the tuning curve is flat within a few percent below 0.4 V.
     - high
     - The row was dropped before the modulator's limits were locked. The modulator's input range is 0.4 to 0.6 V,
       and ``furlong dsm`` reports the counts per sample at both ends of it at every corner.
     - not yet. The modulator is not built (``brief:dsm``).
   * - DR-19
     - A 256-point FFT with an oversampling ratio of 16 has six noise bins in the band, and the start phase of a
       counter without reset moves its SQNR by about 5 dB, so a single record can't catch a factor of two in noise
       power.
     - medium
     - The FFT code is tested on a synthetic record with a known answer, the bench derives the output a second way
       from the VCO's edges, and the tool's prediction is compared with a 4,096-sample record of the Verilog-A VCO
       outside CI.
     - not yet. The FFT bench is not built (``brief:dsm_fft``).
   * - DR-20
     - A count clock at an exact multiple of the sample clock samples one phase of the count only, so a ripple or
       skewed counter reads no error.
     - medium
     - The counter's bench clocks at 40.0625 kHz, 1/16 of the sample clock off the multiple, and a planted fault
       makes the counter count in binary.
     - not yet. The counter is not built (``brief:dsm_counter``). ``signoff/counter.limits.toml`` carries its rows.
   * - DR-21
     - The kit's NPN under each DTMOS nfet takes no area, its ``mult`` reaches only its mismatch terms, and ngspice
       takes a net name that the extracted cell lacks as a new floating node without a message, so a bench could
       print a power without any collector current.
     - low
     - One kit NPN per square micrometre of each DTMOS diffusion as repeated instances, fixed labels in the layout,
       and a bench that fails on a missing net or a collector current under half of ``furlong npn``'s figure.
     - not yet. The issue after the replica bias adds it (``brief:npn_bench``).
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
     - ``furlong npn`` fits the collector current per um2 of emitter from the kit's ``npn_05v5`` at every corner and
       temperature, and the model adds it for every DTMOS M1, M14 and M2 to the supply current that the sizer holds.
       ``test_model_meets_a_dtmos_nfet_beside_its_npn_at_ff_85`` compares the fitted current with an ngspice run of a
       DTMOS nfet beside the kit's NPN at ff and 85 C (0.728 nA against 0.769 nA), and
       ``test_the_npn_under_each_dtmos_nfet_enters_the_supply`` holds the first cut's term to a hand sum. The
       committed sizing has no DTMOS nfet and no deep n-well, so its term is zero. The sizings of the DTMOS target
       carry it in the power at fmax that they hold. The datasheet entry is not yet built.
   * - R3-1
     - The kit multiplies the threshold mismatch of ``nfet_01v8`` by width and length factors on top of
       3.356 mV um, and that of ``pfet_01v8`` by none. A tt_mm operating point of 120 instances gave sigma(V_T) of
       51.0 mV for an nfet of 0.42/0.15 um, 3.8 times Pelgrom's 13.4 mV, 15.9 mV for 0.42/0.5 um (2.2 times) and
       2.0 mV for 2/2 um (1.2 times). The pfets came within 0.8 to 1.1 times. The sizer's duty sigma is therefore
       optimistic for the small nfets M1, M14, M2 and MN1, and 16 samples reach only about 2 sigma.
     - high
     - none yet. The sizer takes A / sqrt(W L) with the kit's constants and leaves the kit's factors out (sizing
       tool note, section "The duty cycle at OUT").
     - The ``duty_mismatch`` row runs 16 mismatch samples in ``signoff run``. The sizer's sigma against the kit's
       Monte Carlo: not yet.
   * - R3-2
     - The tuning ratio at a fixed geometry drifts with corner, because the narrow-width factors and the model bins
       differ between the M10 and M11 stacks. Operating points of stack builds of M10 and M11 gave I11/I10 from
       3.01 to 4.36 for one build whose geometric ratio is 3.57.
     - high
     - The sizer takes each leg's current from the fit of its element's size, which carries the kit's width and
       length factors and bins, and holds the ratio with its margin at every corner and crossing that it holds. The
       model solves each stack element by element at its own drain voltage (DR-13).
     - The specification's ``tuning_ratio`` row at every corner in ``signoff run``, and the sizer's
       ``tuning_ratio`` constraint at every corner and crossing that it holds.
   * - R3-3
     - The fixed plain buffer reads the slowest ring node, and its threshold moves from about 0.20 to 0.53 V over
       the corners and crossings with its nfet. Every 60 mV between the threshold and mid-swing costs about 4 % of
       duty.
     - high
     - The sizer models the buffer's threshold in the duty cycle and holds the duty with 3 sigma inside 40 to 60 %
       at every corner and crossing.
     - The ``duty`` and ``duty_mismatch`` rows at the specification's corners in ``signoff run``. The sf and fs
       crossings are run once on the extracted block with ``signoff sim`` (VCO sizing note).
   * - R3-4
     - The pull-down current passes two mirrors, M13 and then M14 to M1, and loses 4 to 16 % to their differences
       in drain voltage, with M14 a diode at V_DS = vbn and M1 near its floor.
     - medium
     - The model takes M13, M14 and M1 each at its own drain voltage with the fitted DIBL term, and the sizer
       holds V_DS of M1 and M13 at 3 thermal voltages or more.
     - not yet
   * - R3-5
     - The sizer leaves out two crossings, sf at -40 C and fs at 85 C, and they are where the kit puts its largest
       shifts, sf being a fast nfet with a slow pfet. A reader of "ss, tt and ff from -40 to 85 C" will assume a
       coverage that the block lacks.
     - medium
     - none yet. The device fit note records that the committed M3 finger is out of range at sf and -40 C.
     - not yet
   * - R3-6
     - The frequency follows VDD almost as steeply as VCTRL, because the gate of M10 is VDD. 10 mV more on its gate
       gave 17 % more current at tt and 27 C, so an fmax within 10 % needs VDD within about 6 mV. The tuning
       gain changes by more than two decades across the control range.
     - medium
     - none yet
     - not yet. No row covers the supply tolerance.
   * - R3-7
     - A block with no DTMOS device ships under a DTMOS specification, and the stretch rows of the conventional
       variant now repeat the main rows. Losing DTMOS costs no headroom of M13, with vbn from 0.38 to 0.49 V at ss
       and -40 C.
     - low for function, high for documentation
     - The VCO sizing note says that the block has no DTMOS device, and why, and the README says that its
       starving nfets are conventional. The specification and its stretch rows are unchanged.
     - The VCO sizing note, section "DTMOS M1 and M14", records the DTMOS target and each of its runs.
       ``brief:dtmos`` stays in ``signoff/pending`` with the best figure, so no release is cut without DTMOS.
   * - R3-8
     - Without the deep n-well, M1, M14 and the stacks sit in the one p-substrate that VSS ties. A disturbance of
       the body moves a weak-inversion current about 1.4 % per mV at tt and 27 C, and no bench models substrate
       coupling.
     - medium
     - none yet
     - not yet
   * - R3-9
     - MC is a nonlinear capacitor on the node that the buffer reads, 8.8 to 24.9 fF for a 2/2 um nfet from 0 to
       0.6 V at tt and 27 C. It skews the rise against the fall on node 5, and the prediction must hold it.
     - medium for prediction and duty, low for start-up
     - The model puts the gate charge of MC over the whole swing on the last node, so rise and fall see the same
       capacitance and the skew is not modelled.
     - The ``startup`` row at VCTRL 0 and 0.6 V covers start-up. The prediction row measures the extracted block,
       MC included, at tt and 27 C (DR-5), and the duty rows measure its duty at every corner. The model itself
       still gives rise and fall the same capacitance on node 5.
   * - R3-10
     - The buffer's crossbar current and the leakage of the off switches threaten the energy aim, not the power
       row. The crossbar current peaks at 0.26 to 1.0 nA at tt and 27 C and at 11 to 29 nA at ff and 85 C.
     - low
     - The sizer holds the energy per cycle at tt and 27 C with the model's buffer current in the power. Its
       leakage screen covers only the ring's off switches.
     - not yet. Nothing covers the buffer's crossbar share.
