"""Body current bench tests"""

import os
from pathlib import Path

import numpy
import pytest

from furlong import body, model, npn, size, sizing
from furlong.measure import BenchError
from test_measure import square_wave, steady_rises, write_runs

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted/vco_dtmos_merged.spice"
REPLICA = ROOT / "tests/cases/body_replica.spice"

NETLIST = """* a cell with two DTMOS nfets on vbn and the pfet that feeds it
.subckt vco_dtmos VDD VSS VCTRL OUT
X1 vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 mult=64 m=64
X2 VSS vbn vbn vbn sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=1 m=1
X3 sn vbn VSS vbn sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=1 m=1
X4 OUT sn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=1 m=1
C1 vbn VSS 1f
.ends
"""


def write_probes(folder, time, bodies, mirror):
    rows = numpy.column_stack([time, bodies, mirror])
    lines = [" ".join(body.COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / "body_probes.txt").write_text("\n".join(lines) + "\n")


def write_run(folder, bodies=1e-9, mirror=8e-9):
    """One control point of 20 cycles of 10 us and probe currents that are flat, or as the functions of time give."""
    rows = square_wave(steady_rises(20))
    write_runs(folder, "body", [(0.6, rows)])
    time = numpy.linspace(0, rows[-1, 0], 4001)
    write_probes(folder, time, *(value(time) if callable(value) else numpy.full(len(time), value) for value in (bodies, mirror)))


# Instrument the netlist

def test_bodies_on_vbn_and_the_feeding_pfet_move_onto_probe_nets():
    text, bodies, mirrors = body.instrument(NETLIST, "vco_dtmos")
    print(text)
    lines = text.splitlines()
    assert (bodies, mirrors) == (2, 1)
    assert "X1 vbn_mirror vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 mult=64 m=64" in lines
    assert "X2 VSS vbn vbn vbn_bodies sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=1 m=1" in lines
    assert "X3 sn vbn VSS vbn_bodies sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=1 m=1" in lines
    assert "X4 OUT sn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=1 m=1" in lines
    assert lines[-3:] == ["Vbodies vbn vbn_bodies 0", "Vmirror vbn_mirror vbn 0", ".ends"]


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("vco_dtmos", "vco"), "0 subcircuits"),
    (lambda text: text + text.split("\n", 1)[1], "2 subcircuits"),
    (lambda text: text.replace(".ends", "*"), "no .ends"),
    (lambda text: text.replace(" vbn sky130_fd_pr__nfet", " VSS sky130_fd_pr__nfet"), "no nfet"),
    (lambda text: text.replace("X1 vbn ", "X1 vbp "), "no pfet"),
])
def test_netlist_without_what_the_probes_need_fails(damage, message):
    with pytest.raises(BenchError, match=message):
        body.instrument(damage(NETLIST), "vco_dtmos")


def test_the_replica_m15_adds_its_body_and_m16_stays_off_the_probes():
    text, bodies, mirrors = body.instrument(REPLICA.read_text(), "vco_dtmos")
    print(text)
    lines = text.splitlines()
    assert (bodies, mirrors) == (3, 1)
    assert "X1 vbn_mirror xbias_vbr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 mult=64 m=64" in lines
    assert "X5 vbp vbn VSS vbn_bodies sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=1 m=1" in lines
    assert "X6 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 mult=64 m=64" in lines
    assert lines[-3:] == ["Vbodies vbn vbn_bodies 0", "Vmirror vbn_mirror vbn 0", ".ends"]


@pytest.mark.parametrize("text, message", [
    (REPLICA.read_text().replace("X1 vbn xbias_vbr", "X1 vbn vbp"),
     "X1 feeds vbn from vbp, not xbias_vbr, but vco_dtmos holds"),
    (NETLIST.replace("C1 ", "X5 vbp vbn VSS vbn sky130_fd_pr__nfet_01v8 w=2 l=0.5\nC1 "),
     "X5 is the replica M15, but vco_dtmos lacks"),
])
def test_a_cell_that_mixes_the_two_bias_branches_fails(text, message):
    with pytest.raises(BenchError, match=f"{message} xbias_vbr, so it mixes the two bias branches"):
        body.instrument(text, "vco_dtmos")


# Measure the currents

def test_share_is_the_body_current_over_the_mirror_current(tmp_path):
    write_run(tmp_path, bodies=1e-9, mirror=8e-9)
    found = body.figures(tmp_path)
    print(found)
    assert found["frequency_khz"] == pytest.approx(100, rel=1e-9)
    assert found["body_na"] == pytest.approx(1, rel=1e-9)
    assert found["mirror_na"] == pytest.approx(8, rel=1e-9)
    assert found["body_pct"] == pytest.approx(12.5, rel=1e-9)


def test_currents_count_over_the_measured_cycles_only(tmp_path):
    # The last ten cycles run from 91 us to 191 us, and the body current steps from 0 to 2 nA at 141 us.
    write_run(tmp_path, bodies=lambda time: numpy.where(time < 141e-6, 0, 2e-9), mirror=10e-9)
    found = body.figures(tmp_path)
    print(found)
    assert found["body_na"] == pytest.approx(1, rel=1e-2)
    assert found["body_pct"] == pytest.approx(10, rel=1e-2)


def test_mirror_current_of_the_wrong_sense_fails(tmp_path):
    write_run(tmp_path, mirror=-8e-9)
    with pytest.raises(BenchError, match="wrong sense"):
        body.figures(tmp_path)


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "body_probes.txt").unlink(), "missing"),
    (lambda folder: (folder / "body_probes.txt").write_text("time i(a) i(b)\n0 1 2\n"), "columns"),
    (lambda folder: (folder / "body_probes.txt").write_text(" ".join(body.COLUMNS) + "\n0 1 x\n1 2 3\n2 3 4\n"), "garbled"),
    (lambda folder: (folder / "body_probes.txt").write_text(" ".join(body.COLUMNS) + "\n0 1 nan\n1 2 3\n2 3 4\n"), "finite"),
    (lambda folder: (folder / "body_probes.txt").write_text(" ".join(body.COLUMNS) + "\n0 1 2\n2 2 3\n1 3 4\n"), "backwards"),
    (lambda folder: (folder / "body_probes.txt").write_text(" ".join(body.COLUMNS) + "\n0 1 2\n1e-5 2 3\n2e-5 3 4\n"), "span"),
    (lambda folder: (folder / "body_points.txt").unlink(), "missing"),
])
def test_damaged_run_fails(tmp_path, damage, message):
    write_run(tmp_path)
    damage(tmp_path)
    with pytest.raises(BenchError, match=message):
        body.figures(tmp_path)


def test_command_without_the_settings_of_signoff_fails(tmp_path):
    with pytest.raises(BenchError, match="SIGNOFF_DIR"):
        body.run({"SIGNOFF_HEADER": "x"})


# Compare the bench with the model

def test_extracted_variant_against_the_model_at_tt(tmp_path):
    """The bench on the extracted DTMOS variant at tt and 27 C, against the sizing tool's model of the same bodies.

    The model's body current of vbn was held against ngspice in the sizing tool's own tests, so agreement within
    30 % catches a factor of 2 or a swapped sense in the probes or the averaging."""
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; run make first"
    (tmp_path / "header.spice").write_text(
        f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" tt\n'
        ".option seed=1 method=gear gmin=1e-14\n.temp 27\n.param vdd=0.6\n")
    (tmp_path / "cells.spice").write_text(EXTRACTED.read_text())
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CLOAD": "1e-14"}
    print("running the body bench on the extracted DTMOS variant at tt, 27 C")
    measured = body.run(environment)

    # Predict the same point
    design = sizing.variant(sizing.read(ROOT / "design/vco/sizing.json"), "dtmos")
    recorded = sizing.read_json(ROOT / "design/vco/sizing.json", "sizing", sizing.SizingError)
    library = model.Library(ROOT / recorded["fit"])
    point = size.predict(library, model.parts_of(design), design.stages, design.vdd, 10e-15,
                         size.read_wiring(ROOT / recorded["wiring"], design.stages), "tt", 27.0, [body.CONTROL],
                         npn.read_table(ROOT / recorded["npn"]))[0]
    print(f"model: body {point['body_vbn_na']:.4g} nA of {point['i13_na']:.4g} nA, "
          f"bench: {measured['body_na']:.4g} nA of {measured['mirror_na']:.4g} nA")
    assert measured["body_na"] == pytest.approx(point["body_vbn_na"], rel=0.3)
    assert measured["mirror_na"] == pytest.approx(point["i13_na"], rel=0.1)
    assert measured["body_pct"] == pytest.approx(100 * point["body_vbn_na"] / point["i13_na"], rel=0.3)
