"""Leg fit tests"""

import json
import math
import shutil
import tomllib
from pathlib import Path

import numpy
import pytest

from furlong import legfit
from furlong.device import thermal_voltage
from furlong.leg import solve
from furlong.spice import GMIN, FitError, Size

ROOT = Path(__file__).resolve().parents[1]
FIT = ROOT / "design/fit/sky130.json"
GRID = ROOT / "design/fit.toml"
CASE = ROOT / "tests/cases/leg_fit_sweep"

# The size, corner and temperature of the committed leg sweeps, written by tests/cases/make_leg_fit_sweep.py
SIZE = Size("nfet_01v8", 0.42, 5.0)
CORNER = "ss"
TEMPERATURE = 85.0
TERMS_PCT = 1.0

# Figures that miss their limit, each with the figure it gave. They stay in and are reported without failing CI.
MISSES = {}


def replay(monkeypatch, source):
    """Stand in for ngspice with the wrdata files of a folder, so that a sweep reads them as its run's output."""
    def run(folder, deck, library, check=False):
        shutil.copytree(source, folder, dirs_exist_ok=True)
        return ""

    monkeypatch.setattr(legfit, "run_ngspice", run)


def write_columns(path, scale, columns):
    """A wrdata file with vector names, the scale first."""
    rows = numpy.column_stack([scale, *columns.values()])
    lines = [" ".join(["v-sweep", *columns])] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def committed_point():
    """The committed fit's conventional point of the swept size, corner and temperature."""
    fit = json.loads(FIT.read_text())
    points = [entry for entry in fit["points"] if entry["device"] == SIZE.device and entry["w"] == SIZE.w
              and entry["l"] == SIZE.l and entry["body"] == "conventional" and entry["corner"] == CORNER
              and entry["temperature"] == TEMPERATURE]
    junctions = [entry for entry in fit["junctions"] if entry["corner"] == CORNER
                 and entry["temperature"] == TEMPERATURE]
    assert len(points) == 1 and len(junctions) == 1
    return points[0], junctions[0]


# Residual and plan

@pytest.mark.parametrize("worst, refused", [(10.0, False), (10.001, True), (math.nan, True)])
def test_a_fit_just_past_its_residual_is_refused(worst, refused):
    reason = legfit.beyond_residual(worst, "the stack fit")
    print(f"worst {worst} %: {reason}")
    assert (reason is not None) == refused


PLAN = {"device": "nfet_01v8", "w": [1], "l": [20], "stacks": [4, 16], "gates": [0.6], "tops": [0.05, 0.2, 0.35],
        "junction_widths": [0.42, 10]}


@pytest.mark.parametrize("change, message", [
    ({"device": "pfet_01v8"}, "'device' must be nfet_01v8"),
    ({"stacks": [1, 16]}, "whole stack depths of at least 2"),
    ({"stacks": [4.5]}, "whole stack depths of at least 2"),
    ({"tops": [0.05, 0.2, 0.4]}, "'tops' must rise in equal steps"),
    ({"tops": [0.2, 0.05]}, "'tops' must rise in equal steps"),
    ({"gates": []}, "'gates' must be a list of positive numbers"),
    ({"junction_widths": ["wide"]}, "'junction_widths' must be a list of positive numbers"),
])
def test_a_garbled_leg_plan_fails(change, message):
    assert legfit.read_plan({"legs": PLAN}, "grid") is not None
    with pytest.raises(FitError, match=message):
        legfit.read_plan({"legs": PLAN | change}, "grid")


# Sweep outputs

def test_missing_and_garbled_leg_outputs_fail(tmp_path):
    with pytest.raises(FitError, match="is missing, so the run did not finish"):
        legfit.read_columns(tmp_path / "absent.txt", ["i(vh1_4)"], 3)
    path = tmp_path / "legs_27.txt"
    path.write_text(" v-sweep i(vh1_4)\n 0.05 1e-9\n 0.2 oops\n 0.35 2e-9\n")
    with pytest.raises(FitError, match="garbled"):
        legfit.read_columns(path, ["i(vh1_4)"], 3)
    path.write_text(" v-sweep i(vh1_4)\n 0.05 1e-9\n 0.2 2e-9\n")
    with pytest.raises(FitError, match="holds 2 rows"):
        legfit.read_columns(path, ["i(vh1_4)"], 3)
    path.write_text(" v-sweep i(vh1_4)\n 0.05 1e-9\n 0.2 2e-9\n 0.35 2e-9\n")
    with pytest.raises(FitError, match="has no column i\\(vl1_4\\)"):
        legfit.read_columns(path, ["i(vl1_4)"], 3)


@pytest.mark.parametrize("offset, refused", [(0.0, False), (0.9e-6, False), (1.1e-6, True), (-1.1e-6, True)])
def test_a_junction_sweep_off_the_plan_fails(monkeypatch, tmp_path, offset, refused):
    # The bound on the drain voltages is 1 uV, and one point of the sweep is moved by the offset
    plan = legfit.read_plan({"legs": PLAN}, "grid")
    voltages = legfit.JUNCTION_STEP * numpy.arange(1, round(0.6 / legfit.JUNCTION_STEP) + 1)
    written = voltages.copy()
    written[11] += offset
    names = [f"@m.x{index}.msky130_fd_pr__nfet_01v8[ibd]" for index in (1, 2)]
    source = tmp_path / "written"
    source.mkdir()
    write_columns(source / "junctions_85.txt", written, {name: -1e-13 * voltages for name in names})
    replay(monkeypatch, source)
    if refused:
        with pytest.raises(FitError, match="the junction sweep is not the plan's"):
            legfit.sweep_junctions(tmp_path / "run", plan, "ss", [85.0], None)
        print(f"a drain voltage {offset * 1e6:+.2f} uV off the plan is refused")
        return
    measured = legfit.sweep_junctions(tmp_path / "run", plan, "ss", [85.0], None)
    print(f"a drain voltage {offset * 1e6:+.2f} uV off the plan passes")
    assert numpy.allclose(measured[85.0][0], voltages, rtol=0, atol=1e-12)
    assert numpy.allclose(measured[85.0][1][0], 1e-13 * voltages)


# Junction fit

@pytest.mark.parametrize("factor, refused", [(1.132, False), (1.1328, True)])
def test_a_junction_fit_just_past_its_residual_fails(factor, refused):
    # Raise the last point of the narrow junction until the best fit misses its worst point by just under 10 %
    # (1.132, 9.97 %) or just over (1.1328, 10.03 %)
    vt = thermal_voltage(85.0)
    widths = (0.42, 10.0)
    voltages = legfit.JUNCTION_STEP * numpy.arange(1, round(0.6 / legfit.JUNCTION_STEP) + 1)
    shape = -numpy.expm1(-voltages / (1.295 * vt))
    currents = [(2e-13 * area + 1.8e-13 * perimeter) * shape + GMIN * voltages
                for area, perimeter in map(legfit.junction_geometry, widths)]
    currents[0][-1] *= factor
    if refused:
        with pytest.raises(FitError, match=r"the junction fit at 85 C misses a point by 10\.03 %, over 10 %"):
            legfit.fit_junction(voltages, currents, widths, 85.0)
        print(f"last point raised by {factor:g}: refused")
        return
    fitted = legfit.fit_junction(voltages, currents, widths, 85.0)
    print(f"last point raised by {factor:g}: worst {fitted['worst_pct']} %")
    assert 9.9 < fitted["worst_pct"] <= legfit.RESIDUAL_PCT


# Stack fit

def test_a_stack_fit_under_the_gmin_floor_is_refused():
    plan = legfit.Plan("nfet_01v8", (1.0,), (20.0,), (4,), (0.6,), (0.05, 0.2, 0.35, 0.5), (0.42, 10.0))
    floor = numpy.full(4, 1e-16)
    measured = {(27.0, 0.6, 4): (floor, floor), (27.0, 0.6, "charge"): 1e-15}
    with pytest.raises(FitError, match="has 0 stack points above the gmin floor, under 6"):
        legfit.fit_stack(plan, Size("nfet_01v8", 1.0, 20.0), {}, {}, measured, 27.0)


@pytest.mark.parametrize("kept", [5, 6])
def test_a_stack_fit_needs_six_points_above_the_gmin_floor(kept):
    # Stacks of 4 and 16 solved with known terms, the top currents of the deeper stack put under the floor from the
    # highest top down until the kept count of points stays above it
    vt = thermal_voltage(TEMPERATURE)
    plan = legfit.Plan("nfet_01v8", (SIZE.w,), (SIZE.l,), (4, 16), (0.6,), (0.05, 0.2, 0.35, 0.5), (0.42, 10.0))
    channel = {"i_s_a": 1.1491e-06, "n": 1.5229, "vth_v": 0.58825, "dibl": 0.0063475}
    junction = {"area_a_per_um2": 2.0733e-13, "perimeter_a_per_um": 1.8267e-13, "ideality": 1.295}
    known = (0.29, 0.42, 1.09)
    measured = {(TEMPERATURE, 0.6, "charge"): 4e-15}
    for depth in plan.stacks:
        terms = legfit.element_terms(channel, junction, SIZE, numpy.full(len(plan.tops), depth), known)
        measured[(TEMPERATURE, 0.6, depth)] = solve(terms, 0.6, numpy.array(plan.tops), vt)
    top, bottom = measured[(TEMPERATURE, 0.6, 16)]
    measured[(TEMPERATURE, 0.6, 16)] = (numpy.where(numpy.arange(len(plan.tops)) < kept - 4, top, 1e-16), bottom)
    if kept < 6:
        with pytest.raises(FitError, match=f"has {kept} stack points above the gmin floor, under 6"):
            legfit.fit_stack(plan, SIZE, channel, junction, measured, TEMPERATURE)
        print(f"{kept} points above the floor: refused")
        return
    fitted = legfit.fit_stack(plan, SIZE, channel, junction, measured, TEMPERATURE)
    print(f"{kept} points above the floor: {fitted['status']}, body effect {fitted['body_effect']}, "
          f"linear {fitted['linear']}, scale {fitted['scale']}")
    assert fitted["status"] == "fitted" and fitted["points"] == kept
    assert (fitted["body_effect"], fitted["linear"], fitted["scale"]) == pytest.approx(known, rel=1e-3)


def test_the_rms_of_a_fit_with_known_errors():
    # Tops raised and bottoms lowered by 0.04321 in log, which no term takes up as a stack's top and bottom currents
    # differ by its junction leak only (under 0.2 %), so rms_pct is sqrt(mean(0.04321 ** 2)) * 100 = 4.32 to 2 places
    vt = thermal_voltage(TEMPERATURE)
    plan = legfit.Plan("nfet_01v8", (SIZE.w,), (SIZE.l,), (4, 16), (0.6,), (0.05, 0.2, 0.35, 0.5), (0.42, 10.0))
    channel = {"i_s_a": 1.1491e-06, "n": 1.5229, "vth_v": 0.58825, "dibl": 0.0063475}
    junction = {"area_a_per_um2": 2.0733e-13, "perimeter_a_per_um": 1.8267e-13, "ideality": 1.295}
    measured = {(TEMPERATURE, 0.6, "charge"): 4e-15}
    for depth in plan.stacks:
        terms = legfit.element_terms(channel, junction, SIZE, numpy.full(len(plan.tops), depth), (0.29, 0.42, 1.09))
        top, bottom = solve(terms, 0.6, numpy.array(plan.tops), vt)
        measured[(TEMPERATURE, 0.6, depth)] = (top * math.exp(0.04321), bottom * math.exp(-0.04321))
    fitted = legfit.fit_stack(plan, SIZE, channel, junction, measured, TEMPERATURE)
    print(f"tops and bottoms 0.04321 off in log: rms {fitted['rms_pct']} %, worst {fitted['worst_pct']} %")
    assert fitted["status"] == "fitted" and fitted["points"] == 8
    assert fitted["rms_pct"] == 4.32


# The committed fit from the committed sweeps

@pytest.fixture(scope="module")
def refitted(tmp_path_factory):
    """The junction and stack terms fitted again from the committed sweeps of SIZE at CORNER and TEMPERATURE."""
    plan = legfit.read_plan(tomllib.loads(GRID.read_text()), GRID)
    point, _ = committed_point()
    work = tmp_path_factory.mktemp("leg_fit_sweep")
    with pytest.MonkeyPatch.context() as monkeypatch:
        replay(monkeypatch, CASE)
        voltages, currents = legfit.sweep_junctions(work / "junctions", plan, CORNER, [TEMPERATURE], None)[TEMPERATURE]
        stacks = legfit.sweep_stacks(work / "stacks", plan, SIZE, CORNER, [TEMPERATURE], None)
    junction = legfit.fit_junction(voltages, currents, plan.junction_widths, TEMPERATURE)
    print(f"fitting the stack terms of {SIZE} at {CORNER}, {TEMPERATURE:g} C")
    stack = legfit.fit_stack(plan, SIZE, point["channel"], junction, stacks, TEMPERATURE)
    return {"junction": junction, "stack": stack}


FIGURES = [("junction", name) for name in ("area_a_per_um2", "perimeter_a_per_um", "ideality")]
FIGURES += [("stack", name) for name in ("body_effect", "linear", "scale")]


@pytest.mark.parametrize("part, name", [
    pytest.param(*case, marks=pytest.mark.xfail(reason=MISSES[case], strict=False)) if case in MISSES else case
    for case in FIGURES])
def test_the_committed_sweeps_give_the_committed_terms(refitted, part, name):
    point, junction = committed_point()
    committed = {"junction": junction, "stack": point["stack"]}[part][name]
    found = refitted[part][name]
    error = (found / committed - 1) * 100
    print(f"{part} {name} of {SIZE} at {CORNER}, {TEMPERATURE:g} C: {found:.5g} against {committed:.5g} "
          f"({error:+.3f} %)")
    assert abs(error) <= TERMS_PCT


def test_the_channel_charge_is_the_sum_of_the_drain_and_source_charges(refitted):
    # The first row of legs_85.txt holds qd = qs = -0.57744, -1.17655 and -2.03012 fC at the gates 0.3, 0.45 and
    # 0.6 V, so the channel charge -(qd + qs) is 1.1549, 2.3531 and 4.0602 fC
    charges = refitted["stack"]["channel_charge_fc"]
    print(f"channel charge of {SIZE} at {CORNER}, {TEMPERATURE:g} C: {charges} fC")
    assert refitted["stack"]["gates"] == [0.3, 0.45, 0.6]
    assert charges == pytest.approx([1.1549, 2.3531, 4.0602], rel=1e-6)
