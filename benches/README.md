# Benches of the ring VCO

The benches measure the block `vco` for sign-off, and its two body variants `vco_conventional` and `vco_dtmos` for
the stretch rows. Each bench is a plain ngspice deck that `signoff` runs at every corner, temperature and mismatch
sample of the specification, on the schematic or the extracted layout. The deck writes its waveforms into the run
folder, and `furlong.measure` reads them and prints the figures that the rows of `signoff/vco.limits.toml` judge.

| Bench | Deck | Post script | Prints |
|---|---|---|---|
| tuning | `benches/tuning.sp` | `python3 -m furlong.measure tuning` | `duty_pct` once for each control point, `fmax_khz`, `fmin_khz`, `ratio`, `power_fmax_nw`, `delay_ratio` |
| startup | `benches/startup.sp` | `python3 -m furlong.measure startup` | `cycles` |
| predict | `benches/predict.sp` | `python3 -m furlong.measure predict` | `predicted_khz`, `measured_khz`, `signed_error_pct`, `error_pct` |
| conventional | `benches/conventional.sp` | `python3 -m furlong.measure tuning` | as tuning, on `vco_conventional` |
| dtmos | `benches/dtmos.sp` | `python3 -m furlong.measure tuning` | as tuning, on `vco_dtmos` |
| dtmos_body | none, the command `python3 -m furlong.body` | | `body_na`, `mirror_na`, `body_pct` |
| noise | none, the command `python3 -m furlong.noise` | | `pn_dbc_hz`, `pn_jitter_dbc_hz`, `jitter_ns`, `carrier_khz`, `power_nw`, `fom_dbc_hz`, and the densities that size its sources |

The three tuning decks differ only in their title and the cell of `Xdut`, and take their control script from
`benches/tuning_control.sp`. The noise bench writes its own decks, and the phase noise note in `doc/` describes it.

## The circuit around the block

All three decks build the same circuit. `signoff` supplies the models, the temperature and the cell, and its own
`.param` lines override the defaults of the deck.

| Element | Nodes | Value | Default |
|---|---|---|---|
| `Vsupply` | VDD to ground | ramp from 0 V at t = 0 to `{vdd}` at 100 ns, then flat | `vdd` = 0.6 |
| `Vcontrol` | VCTRL to ground | `{vctrl}`, which the tuning bench steps with `alter` | `vctrl` = 0 |
| `Cload` | OUT to ground | `{cload}` | `cload` = 10 fF |
| `Xdut` | VDD, ground, VCTRL, OUT | the block `vco` | |

Every run starts from the supply ramp, with no initial condition and no `uic`. An operating point at full supply can
land on the metastable point of the ring, where it never starts.

## Running a bench

Run a bench on the schematic at one corner and temperature from the project root:

    signoff sim signoff/vco.toml tuning startup --schematic --samples 0 --corner ss --at temp=-40

Leave out `--samples 0` to add the mismatch samples of the `duty_mismatch` row. The command prints every figure
and leaves each run's deck, log, waveforms and post log under `build/signoff/`. To measure a finished run folder
again, give the folder that `signoff` left to the post script:

    python3 -m furlong.measure tuning build/signoff/vco.sim.tuning/spec/tuning/tt_cload_1e-14_temp_27.0

## How a run is laid out

The frequency spreads widely over the corners, so no fixed run length serves. Each control point therefore runs
twice in the same ngspice session.

1. A probe runs with a coarse step, 1/400 of its window. It starts with a window of 10 us and grows it four times
   over, for at most nine rounds, until OUT shows six rising edges at VDD/2. The probe period is the longest of the
   periods from the second rising edge on, so that a glitch while the supply ramps can't shorten the run. The first
   edge is left out, since OUT can follow the supply ramp through VDD/2. Every deck takes this loop from
   `benches/probe.sp`.
2. The main run restarts from t = 0 with a step of 1/200 of the probe period. It stops a fixed count of probe
   periods after the last edge that the probe measured, 20 in the tuning and prediction benches and 40 in the start-up
   bench.

The run length is thus a count of cycles, never a time. A ring that is slow to start gets a longer run, because the
count begins where the probe saw the ring running.

The tuning bench runs seven control points, 0 to 0.6 V in steps of 0.1 V, in one session. It sets `Vcontrol`
with `alter` before each point. Each probe starts from a quarter of the window that served the point before, which
saves most of the probe rounds. The main run of the last point, at 0.6 V, also writes the ring nodes n1 and n2 of
the block, as `v(xdut.n1)` and `v(xdut.n2)`, for the delay ratio. The other runs write OUT and the sources only.

The start-up and prediction benches run the one control point that `signoff` gives in `{vctrl}`. Both take that run
from `benches/point.sp` and differ only in their cycle count and file names.

## How the figures are measured

All edges are crossings of VDD/2 at OUT, interpolated between samples. A cycle runs from one rising edge to the
next, and its swing is the maximum minus the minimum of OUT within it.

A waveform has settled at the first rising edge after which every period lies within 5 % of the steady period
and every swing exceeds 90 % of VDD.

| Figure | Definition |
|---|---|
| frequency | whole cycles over their time, from the last 10 cycles that follow the settled edge, with at least 5 |
| `duty_pct` | mean high time over the mean period of the same cycles |
| power | minus the sum over `Vsupply` and `Vcontrol` of the mean of v times i over the same cycles, which is positive because ngspice reads a delivering source's current as negative |
| `fmax_khz`, `fmin_khz` | the highest and the lowest frequency of the control points run, so a curve that is not monotonic shows |
| `ratio` | fmax over fmin |
| `power_fmax_nw` | the power at the control point that gave fmax |
| `cycles` | the time of the settled edge, counted from t = 0, in steady periods |
| `predicted_khz` | the frequency that the sizing file records for the run's VCTRL |
| `measured_khz` | the frequency of the run |
| `signed_error_pct` | 100 (predicted - measured) / measured, positive where the sizing tool predicts too fast |
| `error_pct` | the magnitude of `signed_error_pct` |

In the tuning and prediction benches the steady period is the mean of the last 5 periods of the run. In the
start-up bench it is the mean of the last 10, and the settled edge must come before them.

## The delay ratio of the ring

The tuning bench also measures stage 2 of the ring at VCTRL = 0.6 V, so that you can set the delays of the block
beside the figure of the sizing model. Stage 2 drives n2 from n1, and both edges are crossings of VDD/2.

| Figure | Definition |
|---|---|
| rise delay | from a falling crossing of n1 to the next rising crossing of n2 |
| fall delay | from a rising crossing of n1 to the next falling crossing of n2 |
| `delay_ratio` | the mean rise delay over the mean fall delay, over the measured cycles of the run at 0.6 V |

A delay belongs to the measured cycle in which n2 crosses, so the n1 crossing that starts the first one may lie just
before the first measured cycle. Counted by its n1 crossing instead, the last delay would often lack its n2 crossing,
since the run ends less than a period after its last rising edge of OUT. Each measured cycle must hold exactly one
rising and one falling crossing of n2, each the first that follows its n1 crossing. The figure is printed once for
each run, after `fmin_khz`, with the two mean delays in the line above it.

## The body current of the DTMOS variant

In `vco_dtmos` the bodies of M1 and M14 sit on vbn, so part of the current that M13 feeds into vbn flows into the
bodies and out through their junctions to VSS. Neither current reaches a port, so the bench `dtmos_body` is a
command that builds its own deck. It copies the extracted netlist that `signoff` gives it and moves every nfet
body on vbn onto a net `vbn_bodies`, and the vbn terminal of every pfet onto a net `vbn_mirror`. Two 0 V sources
inside the cell join them to vbn again, `Vbodies` from vbn to the bodies and `Vmirror` from the pfets to vbn, so
that both currents read positive. The deck then runs one control point at VCTRL = 0.6 V, where vbn and so the
body current are highest, with the probe and the fixed count of cycles of `benches/point.sp`.

A variant with the replica bias of design review DR-17, which the net `xbias_vbr` of its bias cell marks, also
hangs the body of the replica M15 on vbn, and its M13 takes its gate from vbr. The bench counts that body with the
others, and refuses a cell that mixes the two bias branches.

| Figure | Definition |
|---|---|
| `body_na` | mean current through `Vbodies` over the measured cycles of the tuning bench's definition |
| `mirror_na` | mean current through `Vmirror` over the same cycles |
| `body_pct` | `body_na` over `mirror_na`, the share of the mirror current that the bodies take |

The command fails when the netlist holds no cell `vco_dtmos`, no nfet with its body on vbn or no pfet that feeds
vbn, when ngspice prints an error, and on a missing or garbled file, as the post script does.

## Where the prediction comes from

The prediction bench compares the block with the frequency that the sizing tool promised for it. `signoff` runs it
at the typical corner only, once for each control point of the row `prediction` in `signoff/vco.limits.toml`.

The predicted frequency is the one that the committed sizing file `design/vco/sizing.json` recorded in its block
`prediction` when the block was sized. The post script reads it from there and never computes it again. It takes
the point whose `vctrl` lies within 1 uV of the run's VCTRL. The prediction holds at corner tt, 27 C and the load
`load_ff`, so the post script refuses a run that `signoff` made at another process, temperature or load. To compare
a run with another sizing file, give its path:

    python3 -m furlong.measure predict RUN_FOLDER --sizing PATH

## Files in the run folder

| File | Written by | Contents |
|---|---|---|
| `tuning_points.txt`, `startup_points.txt`, `predict_points.txt` | the deck | one line for each control point, with its waveform file, VCTRL, the rising edges that the probe saw and the probe's last window |
| `tuning_N.txt`, `startup.txt`, `predict.txt` | the deck, with `wrdata` | time, v(out), and v and i of each source |
| `tuning_6.txt` | the deck, with `wrdata` | the columns above, then v(xdut.n1) and v(xdut.n2), for the last point at 0.6 V |
| `post.log` | `signoff` | what `furlong.measure` printed |

A probe that sees too few edges in its last window writes `none` in place of the file name.

## When a run fails

`furlong.measure` exits with status 1 and a message on standard error whenever it can't give a figure, and
`signoff` then counts the run as failed. It never prints a zero in place of a figure. The causes are these.

* The list of runs or a waveform file is missing, so the deck did not finish.
* A file is garbled, cut short, holds a value that is not a finite number, or lacks a column.
* The supply in the waveform does not start at 0 V, or time runs backwards.
* The probe saw too few edges, so OUT does not oscillate at that control point.
* OUT has not settled by the end of the run, or too few whole cycles follow the settled edge.
* The tuning bench ran no control point at 0, 0.2, 0.4 or 0.6 V, or more than one at 0.6 V.
* The run at 0.6 V lacks the column of n1 or n2, or n2 does not cross VDD/2 once each way in each measured cycle,
  after a crossing of n1.
* The power comes out negative, so a source's current has the wrong sense.
* The start-up or prediction bench lists other than one run.
* The sizing file is missing or is not JSON, or its prediction lacks points, or has none or two at the run's VCTRL.
* The prediction is not at corner tt and 27 C, or its load or frequency is not a positive number.
* `SIGNOFF_PROCESS`, `SIGNOFF_TEMP` or `SIGNOFF_CLOAD` names another process, temperature or load than the
  prediction.

## Tests

Run the tests of the post-processing from the project root:

    python3 -m pytest tests/test_measure.py

They check synthetic waveforms against hand calculations and each limit of the definitions, and run the three decks
in ngspice on the stand-in block `tests/cases/vco_standin.spice`, whose frequency, duty cycle, power and delay ratio
are known in closed form. `tests/test_body.py` checks the body bench on synthetic files and runs it once on the
extracted DTMOS variant at tt and 27 C, where it must agree with the sizing tool's model of the same bodies within 30 %.
