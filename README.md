# furlong-tune

furlong-tune is a sizing tool for nanowatt current-starved ring VCOs on SKY130, together with the blocks that
prove it. The first block is a 0.6 V five-stage current-starved ring VCO, and its rows hold only at that supply
(VCO sizing note, section "Sign-off figures"). The plan gives it DTMOS nfets on vbn, and the block that the tool
sized and that is signed off has conventional ones, with every starving pfet biased from the diode M12. A DTMOS
nfet on vbn loses a third to over half of the mirror current to its body at 85 C. The plan's replica bias, a DTMOS
copy M15 of M1 into a pfet diode M16 that drives the starving pfets, carries that loss to the pull-up as well. The
drain voltage of that diode moves with temperature, though, and no sizing holds the pull-up and pull-down currents
within the sizer's 20 % at every corner. A first-order VCO-quantised delta-sigma modulator built around the VCO
follows in the next release.

The Python package `furlong` holds the tool. It fits a subthreshold model to ngspice sweeps of the kit's
`nfet_01v8` and `pfet_01v8`, with the terms that a stacked reference leg needs, sizes the ring for a target at
every corner of the specification and at the process crossings that the target names, predicts the frequency,
power and duty cycle of a sizing, and emits the xschem schematics, symbols and layout parameters from a sizing
file. The block that is laid out is the one that
`furlong size` sized from `design/vco/target.toml`. The hand-sized first cut is now a test input of the model and
the emitter, in `tests/cases/first_cut_sizing.toml`.

## Commands

You need two commands.

| Command | What it does |
|---|---|
| `make` | builds every netlist and layout from source, and the extracted netlist, into `build/` |
| `make test` | runs the project's tests with pytest on every core |

`make` writes the schematic netlist with xschem, draws the layout with Magic, takes Magic's extracted netlist from
`signoff extract`, and merges the parallel fingers of each device into one instance with a multiplier, so that
ngspice runs 84 devices in place of 1,000 on the committed layout. `signoff` simulates that merged netlist, with all of Magic's
capacitances. `make` builds the two body variants of the same sizing as well, `vco_conventional` with every body on
its rail and `vco_dtmos` with DTMOS M1 and M14 in a deep n-well, which the stretch rows and the comparison of bodies
in the VCO sizing note measure. `make signoff` runs `signoff run signoff/vco.toml` after `make`. `make emit` rewrites the generated schematics,
symbols and layout parameters of the block and of both variants from `design/vco/sizing.json`, the variants with
`furlong emit --body conventional` and `--body dtmos`. `make fit` sweeps the whole grid of
`design/fit.toml`, with the stacks of the reference legs and their junctions, and rewrites `design/fit/sky130.json`.
The committed fit took 4 min 1 s on 8 cores. Commit what they write.
`make npn` sweeps the kit's vertical NPN at the grid's corners and temperatures and rewrites `design/fit/npn.json`,
the collector current of the NPN under a DTMOS nfet.
`make test` sweeps only the slice `ci` of the grid again and compares it with the committed fit.
`python3 -m furlong size design/vco/target_replica.toml --output build/sizing_replica.json` sizes the block with the
replica bias and DTMOS M1, M14 and M15, and ends by naming the constraints that its closest sizing misses. The device fit note
in `doc/` describes the model and its window. `make size` sizes the block for `design/vco/target.toml` and rewrites
`design/vco/sizing.json`, and `python3 -m furlong predict` prints the frequency and power of a sizing at a corner, of a variant with `--body`. After a whole sign-off run, `python3 -m furlong.comparison --run WORDS` writes the tables of the comparison of bodies into `doc/body_comparison.rst`.
`make wiring` extracts the layout if it has changed and rewrites `design/vco/wiring.json`, the wiring capacitance of
each ring node, bias net and OUT. `make benchmark` times one sizing against one extracted tuning run. `signoff sim design/vco/branches.toml branches --corner fs --at temp=85 --samples 0` splits the supply current of the extracted block by branch. The sizing
tool note in `doc/` describes the model, the sizer and their checks, and the VCO sizing note describes the block
that the sizer gave. The noise bench of every sign-off run gives the phase noise of the block at fmax, and
`python3 design/vco/noise_runs.py` repeats it and its variants on 7 cores and rewrites `design/vco/noise_runs.toml`,
the record that `make test` reads. The phase noise note in `doc/` describes both.

## Testing

`make test` runs the tests with pytest-xdist, one worker for each core. `make test JOBS=2` runs two workers. Tests
that share a fixture of module scope, such as the ngspice runs of the stacks in `tests/test_leg.py`, stay on one
worker, so the fixture runs once. Tests marked `long` start first. Every test that runs ngspice, Magic or the sizer
works in a folder of its own under pytest's temporary folder, so no two workers share one.

To run one file or one test, call pytest yourself. It then runs on one core.

    python3 -m pytest tests/test_noise.py
    python3 -m pytest tests/test_size.py::test_sizer_gives_the_committed_sizing
    python3 -m pytest tests/test_size.py -k predict -n 4

The longest test sizes `design/vco/target.toml` again and compares the result with `design/vco/sizing.json`. It starts
first, and the sizer judges its batches of designs on every core, so it ends soon after the other tests.

### Where CI spends its time

The figures come from `.ci/run` on a clean clone of commit b002fc9 with an empty HOME, on 8 cores, read from the
times of its run folders.

| Step | Time |
|---|---|
| install | 6 s |
| build (`make`) | 30 s |
| `make test` | 4 min 7 s, 722 passed and 11 expected failures |
| `signoff run signoff/vco.toml` | 32 min, 21 min of it the noise bench alone |
| whole run | 36 min 53 s |

`signoff` starts the runs in the order of the specification's rows, so the noise bench, whose row is the ninth of
the locked limits file, starts about 11 minutes in and ends the sign-off.

## What you need

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and every row of the specification over corners and mismatch |
| xschem | netlists of the schematics |
| ngspice | the benches |
| Magic | the layout generator |
| netgen, KLayout | used by `signoff` |
| Python 3.11 with NumPy, pytest and pytest-xdist | the tool and its tests (`pip install -e ".[test]"`) |
| SKY130A under `$PDK_ROOT` | device models, xschem symbols and the Magic technology |

Sign-off also holds the extracted block to the frequency that the committed sizing file predicted, with the
`predict` bench, and plants one fault, the starving pfet M4 at half its width, which that bench must catch. A block
counts as signed off only when the last line of `signoff run` reads SIGNOFF PASS. The `brief:` rows of
`signoff/pending` name parts of the plan that are not built yet, which `signoff` does not judge, and no release is
cut while the list holds a row. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, and such a block is not signed off. `.ci/run` installs the
Python packages, runs `make`, `make test` and `signoff run signoff/vco.toml`, and prints `signoff/pending`.

## Repository

| Path | Contents |
|---|---|
| `furlong/` | the sizing tool, the bench post-processing and the finger merging |
| `design/fit.toml`, `design/fit/` | the grid of the device fit and the fit it gives |
| `design/vco/` | the sizer's targets of the signed-off block, of its DTMOS variant and of the replica bias, the sizing it writes, the wiring file, the benchmark and the first cut's device sweeps |
| `xschem/` | schematics and symbols, written by `furlong emit` |
| `layout/` | the Magic layout generator and its parameters |
| `benches/` | the ngspice benches that `signoff` runs |
| `signoff/` | `vco.toml`, the locked `vco.limits.toml` and the open list `pending` |
| `doc/` | the VCO sizing note, the phase noise note, the device fit note, the sizing tool note and the design review table |
| `tests/` | pytest, with `cases/` written here, among them the first cut, and `fixtures/` taken from elsewhere |
| `build/` | everything built, ignored by git |
