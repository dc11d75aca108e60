First-cut sizing of the 0.6 V VCO
=================================

This note gives the hand calculation behind ``design/vco/sizing.toml``, the hand-written sizing of the first cut.
The schematic, the symbol and the layout parameters are emitted from that file by ``furlong emit``, and the layout
generator reads the same parameters, so a size changes in one place only. The sizing tool replaces this calculation
in a later step.

The device figures below come from ``python3 design/vco/first_cut_sweeps.py``, which runs ngspice operating points
of single devices with their junction areas (as = ad = 0.29 W, ps = pd = 2 (W + 0.29) um, as the kit's xschem
symbols give them), at the corners and temperatures of the specification. Currents are per um of width. A pfet value
of 0.3 pA is the gmin floor of that run, not a channel current.

The topology
------------

The ring has five current-starved stages. Each stage is the inverter pair M3 (pfet) and M2 (nfet) between the
starving pfet M4 and the starving DTMOS nfet M1. The bias branch sums the fixed leg M10 (gate at VDD) and the
control leg M11 (gate at VCTRL) into the pfet diode M12, which sets vbp. M13 copies that current into the DTMOS nfet
diode M14, which sets vbn. Two inverters buffer the last ring node to OUT.

The reference current
---------------------

The tuning ratio is set by a device ratio. M10 is a stack of eight nfets of W = 1 um and L = 20 um, and M11 a stack
of four of W = 2.5 um and L = 20 um, so (W/L)11 = 5 (W/L)10 and the current ratio is about 1 + 5 = 6. The sweep
gives 31.6 nA per um for W = 1 um and 38.8 nA per um for W = 2.5 um at tt and 27 C (\|V_GS\| = 0.6 V,
\|V_DS\| = 0.2 V). The wider device is stronger per um, so the expected ratio is 1 + 5 x 38.8 / 31.6 = 7.1.

+-------------+-----------------+----------------------+----------------------+
| Corner      | I(M10) at fmin  | I(M10) + I(M11)      | Ratio                |
+=============+=================+======================+======================+
| ss, -40 C   | 0.91 nA         | 6.8 nA               | 7.5                  |
+-------------+-----------------+----------------------+----------------------+
| tt, 27 C    | 3.95 nA         | 28.2 nA              | 7.1                  |
+-------------+-----------------+----------------------+----------------------+
| ff, 85 C    | 8.8 nA          | 59 nA                | 6.7                  |
+-------------+-----------------+----------------------+----------------------+

A stack of L = 20 um devices is used because a single nfet carries 31.6 nA at its longest L with its gate at VDD,
eight times the fixed leg wanted. The kit's models stop at L = 20 um. W = 0.42 um is avoided because that bin fails
its parameter check at ss (design review DR-8).

The pfet geometry
-----------------

The pfets decide the design. At ss and -40 C the pfet mirror must still carry the largest reference current with its
gate drive, and at ff and 85 C an off or lightly biased pfet must leak far less than the smallest reference current.
The sweep gives, for \|V_GS\| = 0.55 V on and 0 V off, at \|V_DS\| = 0.3 V:

+------------------------------+----------------------+----------------------+----------------------+
| pfet finger                  | on, ss, -40 C        | off, ff, 85 C        | on over off          |
+==============================+======================+======================+======================+
| W = 1 um, L = 0.15 um        | 691 pA per um        | 1.52 nA per um       | 0.45                 |
+------------------------------+----------------------+----------------------+----------------------+
| W = 1 um, L = 0.25 um        | 30.6 pA per um       | 1.62 pA per um       | 19                   |
+------------------------------+----------------------+----------------------+----------------------+
| W = 4 um, L = 0.25 um        | 3.04 pA per um       | not swept            |                      |
+------------------------------+----------------------+----------------------+----------------------+

With L = 0.15 um a finger leaks more at ff and 85 C than it carries at ss and -40 C, so no width serves both
corners. With L = 0.25 um the on current at ss and -40 C is only 30.6 pA per um, and a wide finger is ten times
weaker per um than a 1 um finger. Every mirror and ring pfet is therefore built from 1 um fingers of L = 0.25 um.

The mirror ratios are M12 : M4 : M13 = 200 : 100 : 120 fingers. The ring takes half the reference, and the vbn
branch 0.6 of it. M13 is a fifth wider than M4 so that the pull-down stays as strong as the pull-up when the DTMOS
bodies take their share of the vbn current at 85 C (see below). M12 must carry 6.8 nA at ss and -40 C with vbp at
least 50 mV, so that M10 and M11 keep their drain voltage. That asks for 6.8 nA / 30.6 pA = 222 fingers, and M12 has
200. M4 has 100 fingers, which leak 100 x 1.62 pA = 0.16 nA at ff and 85 C, 4 % of its 4.4 nA at fmin there. M3 sees
only the source voltage of M4 as gate drive at ss and -40 C, about 0.5 V, so it gets 200 fingers.

The nfets
---------

M1 and M14 are equal DTMOS nfets of W = 2 um and L = 2 um in the deep n-well, with vbn at 0.34 V at tt and 27 C and
VCTRL = 0.6 V. Their area of 4 um2 keeps the mismatch between the five M1 and M14 small. The inverter nfet M2 is a
conventional W = 1 um, L = 0.15 um device, because its gate swings the full supply and a DTMOS body would clamp the
node that drives it. The sweep gives the body current of one DTMOS nfet of this size at V_GS = V_BS = 0.3 V as 0.5 %
of its channel current at tt and 27 C, 7.1 % at ff and 85 C and 13.4 % at ss and 85 C. Six such bodies sit on vbn,
and the five in the ring carry no channel current most of the cycle, so the summed body current is several times the
per-device figure. The first cut therefore does not meet the plan's limit of 10 % of the mirror current at ss and ff
at 85 C. The sizer of a later step holds that limit, and the choice of body for M1 and M14 is one of its variables.

The buffer and the start-up capacitor
-------------------------------------

The buffer is two equal inverters of a pfet of W = 1 um, L = 0.15 um and an nfet of W = 2 um, L = 0.5 um. The ring
node that drives it moves slowly near mid-supply, so the duty cycle at OUT follows the buffer's switching point
closely. The sweep script gives that point as 0.34 V at tt and 27 C, 0.30 V at ss and -40 C and 0.38 V at ff and 85
C, and the nfet's area keeps its mismatch small. A first buffer had a pfet of W = 2 um and an nfet of W = 0.42 um,
both L = 0.15 um. With it the tuning bench on the schematic (``signoff sim signoff/vco.toml tuning --schematic
--corner tt --at temp=27``) gave a duty cycle down to 38.2 % over its 16 mismatch samples.

The last ring node also carries the start-up capacitor MC, an nfet of W = 10 um and L = 2 um with its source, drain
and body on VSS. The supply ramp couples every ring node up through the wide pfets, and the ring then leaves its
common point only as fast as its weak pfets allow. Before MC was added, the start-up bench on the schematic
(``signoff sim signoff/vco.toml startup --schematic``) counted 29 periods at ss and -40 C with VCTRL at 0.6 V. MC
holds the last node low while the others rise, and the same bench now counts under two periods at every corner. It
loads the last stage more than the other four, which lowers the frequency a little.

Frequency and power by the paper's equations
--------------------------------------------

Equation 4 of the DTMOS paper, with the areas summed, gives the node capacitance from the inverter pair of the next
stage. With C'ox = 3.9 x 8.854 fF/m / 4.148 nm = 8.32 fF per um2 and W_p L_p + W_n L_n = 200 x 0.25 + 1 x 0.15 =
50.15 um2,

    C_tot = 2.5 x 8.32 fF x 50.15 = 1.04 pF.

With I_D = 14.1 nA at fmax and 2.0 nA at fmin (tt, 27 C), equation 8 gives

    f_osc = I_D / (N C_tot V_dd) = 14.1 nA / (5 x 1.04 pF x 0.6 V) = 4.5 kHz at fmax, and 0.64 kHz at fmin.

Equation 9 gives P = V_dd I_D = 8.5 nW at fmax. The bias branches add the reference and the vbn branch, so the
supply current is I_ref + I_13 + I_D = 28.2 + 16.9 + 14.1 nA and the power 36 nW at tt and 27 C. At ff and 85 C the
same sum gives 74 nW, within the 150 nW limit.

Equation 4 takes the full strong-inversion gate capacitance. In weak inversion the gate capacitance is a fraction of
C'ox, so the hand figure of the frequency is expected to be low by a factor of two to three. The schematic run below
shows how far.

The schematic run
-----------------

The figures below come from ``signoff sim signoff/vco.toml tuning startup --schematic`` on the schematic netlist,
without parasitics, into 10 fF. The tuning bench runs VCTRL from 0 to 0.6 V in steps of 0.1 V, and the start-up
column is the worse of VCTRL = 0 and 0.6 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin (kHz)
     - fmax (kHz)
     - Ratio
     - Power at fmax (nW)
     - Duty (%)
     - Start-up (cycles)
   * - ss, -40 C
     - 0.344
     - 1.71
     - 4.96
     - 6.8
     - 51.7 to 52.2
     - 1.31
   * - ss, 27 C
     - 1.45
     - 7.81
     - 5.40
     - 23.1
     - 52.5 to 52.5
     - 1.23
   * - ss, 85 C
     - 1.99
     - 12.5
     - 6.30
     - 40.9
     - 55.5 to 57.2
     - 1.15
   * - tt, -40 C
     - 0.595
     - 2.91
     - 4.90
     - 10.9
     - 50.7 to 51.2
     - 1.29
   * - tt, 27 C
     - 2.31
     - 11.6
     - 5.00
     - 31.8
     - 50.7 to 51.2
     - 1.22
   * - tt, 85 C
     - 2.93
     - 18.6
     - 6.37
     - 55.2
     - 53.5 to 54.5
     - 0.18
   * - ff, -40 C
     - 0.994
     - 4.62
     - 4.65
     - 16.5
     - 49.3 to 50.0
     - 1.27
   * - ff, 27 C
     - 3.57
     - 16.8
     - 4.70
     - 43.2
     - 48.5 to 49.6
     - 0.29
   * - ff, 85 C
     - 4.11
     - 26.2
     - 6.38
     - 75.6
     - 50.7 to 50.9
     - 0.20

Over 16 mismatch samples at tt the duty cycle spans 48.6 to 55.3 % at -40 C, 47.8 to 54.1 % at 27 C, 51.2 to 56.4 %
at 85 C. The schematic meets every binding row but the prediction, which has no tool yet. The frequency is 2.6 times
the hand figure of equation 8 at tt and 27 C, as expected from the gate capacitance that equation 4 overstates.

The extracted block
-------------------

``signoff run signoff/vco.toml`` on the layout of ``layout/vco.tcl`` passes DRC, LVS and extraction, and gives these
worst figures over ss, tt and ff at -40, 27 and 85 C into 10 fF.

+-------------------------------+-----------------+----------------------+
| Row                           | Worst           | Where                |
+===============================+=================+======================+
| tuning ratio                  | 4.50            | ff, -40 C            |
+-------------------------------+-----------------+----------------------+
| power at fmax                 | 76.7 nW         | ff, 85 C             |
+-------------------------------+-----------------+----------------------+
| duty cycle                    | 56.8 %          | ss, 85 C             |
+-------------------------------+-----------------+----------------------+
| duty cycle, 16 mismatch       | 56.1 %          | tt, 85 C             |
| samples at each temperature   |                 |                      |
+-------------------------------+-----------------+----------------------+
| start-up                      | 1.42 cycles     | ss, -40 C, 0.6 V     |
+-------------------------------+-----------------+----------------------+

The wiring adds about 148 fF to each ring node, so the extracted block runs at 0.65 of the schematic's frequency.
The schematic describes each wide pfet as one device of nf fingers. Magic's extraction has one instance per finger,
and ``make`` merges them into one instance of the finger's width with a multiplier. The kit's wrapper shifts a
corner's threshold by the instance's width, so at ss and ff the two descriptions differ by about 2.5 mV in the pfet
threshold. The merged netlist carries the same current as the separate fingers (``tests/test_merge.py``).

The kit's models were run once at every size of the sizing without ``ng_nomodcheck``, at ss, tt and ff and at -40
and 85 C. No size printed a fatal parameter message. The same run with W = 0.42 um, L = 20 um printed ``Pclm =
-0.00432268 is not positive`` at ss, as design review DR-8 expects.

The parasitic NPN under the DTMOS nfets
---------------------------------------

The n+ source of each DTMOS nfet, its p-well at vbn and the deep n-well at VDD form a vertical NPN, which Magic does
not extract. The kit's ``sky130_fd_pr__npn_05v5_W1p00L1p00`` has those layers and 1 um2 of emitter. The sweep script
gives its collector current as 60 pA at V_BE = 0.3 V, V_CE = 0.6 V and 85 C, with a current gain of 12, the same at
ss and ff. At 27 C and below the collector current is under the gmin floor of the run. The n+ regions on vbn's
p-well are the six sources and the five M1 drains, 11 x 0.58 = 6.4 um2. An operating point of the schematic netlist
at VCTRL = 0.6 V puts vbn at 0.30 V at ff and 85 C, where the collector current is about 60 pA x 6.4 = 0.4 nA, or
0.25 nW from the 0.6 V supply. That is small against the 150 nW limit, but it is in no extracted figure, and the
datasheet must carry it.
