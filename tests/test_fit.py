"""Device fit tests"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from furlong import fit, spice, sweep
from furlong.device import Channel, Diode, interpolation, subthreshold_current, thermal_voltage, transconductance
from furlong.spice import FitError, Size

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
CASE = CASES / "fit_sweep"
GRID = ROOT / "design/fit.toml"
COMMITTED = ROOT / "design/fit/sky130.json"
CORNERS = [(corner, temperature) for corner in ("tt", "ss", "ff") for temperature in (-40.0, 27.0, 85.0)]

# Slice tolerances: the runs are deterministic, so these only cover the rounding of the committed file
RELATIVE = 1e-3
THRESHOLD_V = 1e-4
SLOPE = 1e-3
RESIDUAL_PCT = 0.02
# Currents under 10 fA sit at the sweep's gmin floor, so the report compares them to that floor
CURRENT_FLOOR = 1e-14
# Below this forward bias in units of n V_T the interpolation is e^u within 0.1 %, so I_S and V_th trade off freely
WEAK_ONLY = -14


def committed():
    return json.loads(COMMITTED.read_text())


def point(document, device, w, l, body, corner, temperature):
    found = [entry for entry in document["points"] if (entry["device"], entry["w"], entry["l"], entry["body"],
                                                         entry["corner"], entry["temperature"]) ==
             (device, w, l, body, corner, temperature)]
    assert len(found) == 1, f"{device} {w}/{l} {body} {corner} {temperature} C is in the fit {len(found)} times"
    return found[0]


def case_fit():
    return {entry["body"]: entry for entry in fit.fit_folder(CASE)}


def case_measured():
    deck = sweep.read_deck((CASE / "deck.sp").read_text())
    return {key[1]: value for key, value in sweep.collect(CASE, deck).items()}


# Check the paper's equations by hand

def test_equations_2_and_3_against_a_hand_calculation():
    # I_S = 50 nA, W/L = 4, V_GS = 0.25 V, V_th = 0.45 V, n = 1.3, V_DS = 0.1 V at 27 C.
    # V_T = k 300.15 K / q = 25.865 mV, n V_T = 33.624 mV, (V_GS - V_th) / (n V_T) = -5.9481, e^-5.9481 = 2.6109e-3,
    # 1 - e^(-0.1 / 0.025865) = 0.97906, so I_D = 50 nA * 4 * 2.6109e-3 * 0.97906 = 5.1125e-10 A
    # and g_m = I_D / (n V_T) = 1.5205e-8 S.
    vt = thermal_voltage(27)
    current = subthreshold_current(50e-9, 4, 0.25, 0.45, 1.3, 0.1, vt)
    print(f"V_T {vt * 1e3:.4f} mV, I_D {current:.5g} A, g_m {transconductance(current, 1.3, vt):.5g} S")
    assert vt == pytest.approx(0.025865, rel=1e-4)
    assert current == pytest.approx(5.1125e-10, rel=2e-4)
    assert transconductance(current, 1.3, vt) == pytest.approx(1.5205e-8, rel=2e-4)


def test_interpolated_model_is_equation_2_in_weak_inversion():
    vt = thermal_voltage(27)
    channel = Channel(50e-9, 1.3, 0.45, 0.0)
    weak = subthreshold_current(50e-9, 4, 0.10, 0.45, 1.3, 0.1, vt)
    model = channel.current(4, 0.10, 0.1, vt)
    print(f"10 n V_T below threshold: model {model:.5g} A, equation 2 {weak:.5g} A")
    assert model == pytest.approx(weak, rel=0.01)

    # Compare the slope with equation 3
    step = 1e-6
    slope = (channel.current(4, 0.10 + step, 0.1, vt) - channel.current(4, 0.10 - step, 0.1, vt)) / (2 * step)
    assert slope == pytest.approx(transconductance(model, 1.3, vt), rel=0.01)


def test_interpolation_turns_into_the_square_law():
    assert interpolation(40.0) == pytest.approx(400.0, rel=1e-6)
    assert interpolation(-30.0) == pytest.approx(math.exp(-30.0), rel=1e-6)


def test_dibl_raises_the_current_as_a_lower_threshold():
    vt = thermal_voltage(27)
    flat, shifted = Channel(1e-7, 1.4, 0.5, 0.0), Channel(1e-7, 1.4, 0.5, 0.05)
    ratio = shifted.current(1, 0.05, 0.6, vt) / flat.current(1, 0.05, 0.6, vt)
    assert ratio == pytest.approx(math.exp(0.05 * 0.6 / (1.4 * vt)), rel=3e-3)


def test_diode_counts_both_junctions():
    vt = thermal_voltage(85)
    diode = Diode(1e-13, 1.3)
    expected = 1e-13 * (math.expm1(0.4 / (1.3 * vt)) + math.expm1(-0.2 / (1.3 * vt)))
    assert diode.current(0.4, 0.6, vt) == pytest.approx(expected, rel=1e-12)


# Fit the committed sweep offline

def test_committed_sweep_fits_within_ten_percent():
    entries = case_fit()
    for body, entry in entries.items():
        channel = entry["channel"]
        print(f"{body}: |V_GS| {channel['vgs_first']} to {channel['vgs_last']} V, worst {channel['max_residual_pct']} %")
        assert entry["status"] == "fitted"
        assert channel["max_residual_pct"] < 10
        assert set(channel["worst_pct"]) == {"0.1", "0.6"} and max(channel["worst_pct"].values()) < 10
    assert entries["conventional"]["channel"]["vgs_last"] == 0.6
    assert entries["dtmos"]["body_diode"]["max_residual_pct"] < 10


def test_committed_sweep_gives_the_committed_fit():
    document = committed()
    for body, entry in case_fit().items():
        stored = point(document, "nfet_01v8", 1.0, 1.0, body, "ff", 85.0)
        assert entry["channel"] == stored["channel"]
        assert entry.get("body_diode") == stored.get("body_diode")


def test_fit_residuals_against_the_sweep_by_hand():
    measured = case_measured()["conventional"]
    channel = case_fit()["conventional"]["channel"]
    vt = thermal_voltage(85)
    swept = measured.sweeps[0.6]["channel"][-1]
    u = (0.6 - channel["vth_v"] + channel["dibl"] * 0.6) / (channel["n"] * vt)
    by_hand = channel["i_s_a"] * (math.log1p(math.exp(u / 2)) ** 2 - math.log1p(math.exp((u - 0.6 / vt) / 2)) ** 2)
    residual = 100 * (by_hand / swept - 1)
    print(f"at 0.6 V: swept {swept:.5g} A, by hand {by_hand:.5g} A, residual {residual:.2f} %, "
          f"stored {channel['last_pct']['0.6']} %")
    assert residual == pytest.approx(channel["last_pct"]["0.6"], abs=0.02)


# Design review DR-1

def test_a_deck_without_junction_areas_is_refused(tmp_path):
    text = re.sub(r" (as|ad|ps|pd)=\S+", "", (CASE / "deck.sp").read_text())
    with pytest.raises(FitError, match="no junction areas"):
        sweep.read_deck(text)
    shutil.copy(CASE / "sweep_85.txt", tmp_path)
    (tmp_path / "deck.sp").write_text(text)
    with pytest.raises(FitError, match="DR-1"):
        fit.fit_folder(tmp_path)


def test_a_deck_with_zero_areas_is_refused():
    text = re.sub(r" as=\S+", " as=0", (CASE / "deck.sp").read_text())
    with pytest.raises(FitError, match=r"no junction areas \(as\)"):
        sweep.read_deck(text)


def test_body_over_channel_current_at_ff_85_by_hand():
    entry = case_fit()["dtmos"]
    channel, diode = entry["channel"], entry["body_diode"]
    vt = thermal_voltage(85)

    # Take the fitted terms at V_GS = V_BS = 0.4 V and V_DS = 0.6 V
    u = (0.4 - channel["vth_v"] + channel["dibl"] * 0.6) / (channel["n"] * vt)
    channel_current = channel["i_s_a"] * (math.log1p(math.exp(u / 2)) ** 2 - math.log1p(math.exp((u - 0.6 / vt) / 2)) ** 2)
    scale = diode["ideality"] * vt
    body_current = diode["i_sat_a"] * (math.exp(0.4 / scale) - 1 + math.exp(-0.2 / scale) - 1)

    measured = case_measured()["dtmos"]
    index = int(numpy.argmin(numpy.abs(measured.vgs - 0.4)))
    swept = measured.sweeps[0.6]["body"][index] / measured.sweeps[0.6]["channel"][index]
    print(f"body {body_current:.4g} A over channel {channel_current:.4g} A is {100 * body_current / channel_current:.2f} %, "
          f"swept {100 * swept:.2f} %")
    assert body_current / channel_current == pytest.approx(swept, rel=0.10)
    assert 0.05 < swept < 0.075


# Design review DR-2, DR-3, DR-8 and DR-9 on the committed fit

@pytest.mark.parametrize("w", [1.0, 2.5])
def test_control_legs_fit_at_0v6(w):
    document = committed()
    for corner, temperature in CORNERS:
        entry = point(document, "nfet_01v8", w, 20.0, "conventional", corner, temperature)
        channel = entry["channel"]
        at_top = list(channel["last_pct"].values())
        print(f"W = {w} L = 20 {corner} {temperature} C: residual at 0.6 V {at_top} %")
        assert entry["status"] == "fitted" and channel["vgs_last"] == 0.6
        assert all(abs(value) < 10 for value in at_top)


def test_short_pfet_fits_at_both_drain_voltages():
    document = committed()
    for corner, temperature in CORNERS:
        channel = point(document, "pfet_01v8", 1.0, 0.15, "conventional", corner, temperature)["channel"]
        print(f"pfet 1/0.15 {corner} {temperature} C: DIBL {channel['dibl']}, worst {channel['max_residual_pct']} %")
        assert set(channel["worst_pct"]) == {"0.1", "0.6"}
        assert max(channel["worst_pct"].values()) < 10
        assert channel["dibl"] > 0.02


def test_broken_model_bin_is_refused():
    document = committed()
    for corner, temperature in CORNERS:
        for body in ("conventional", "dtmos"):
            entry = point(document, "nfet_01v8", 0.42, 20.0, body, corner, temperature)
            assert (entry["status"] == "refused") == (corner == "ss")
    entry = point(document, "nfet_01v8", 0.42, 20.0, "conventional", "ss", -40.0)
    assert "Pclm = -0.00432268 is not positive" in entry["reason"]


def test_pfet_at_the_gmin_floor_is_out_of_range():
    entry = point(committed(), "pfet_01v8", 1.0, 1.0, "conventional", "ss", -40.0)
    print(entry["reason"])
    assert entry["status"] == "out_of_range"
    message = ("at |V_DS| = 0.6 V the current is 4.82e-13 A at |V_GS| = 0.6 V, under the window's start of 6e-13 A "
               "(100 times the gmin floor of 1e-14 S times |V_DS|)")
    assert message in entry["reason"]
    assert "|V_DS| = 0.1 V" not in entry["reason"]


def test_committed_fit_covers_the_grid():
    document = committed()
    grid = sweep.read_grid(GRID)
    assert document["generated"].startswith("Generated by furlong fit from design/fit.toml.")
    assert len(document["points"]) == len(grid.sizes) * len(grid.corners) * len(grid.temperatures) * len(grid.bodies)
    assert len(grid.corners) == 5
    assert document["matching_v_um"] == {"nfet_01v8": 0.003356, "pfet_01v8": 0.005856}
    assert document["fitted"] + document["out_of_range"] + document["refused"] == len(document["points"])


# Windows, limits and worst residuals

VGS = numpy.round(numpy.arange(61) * 0.01, 9)
VT = thermal_voltage(27)
SIZE = Size("nfet_01v8", 1.0, 1.0)
TRUE = Channel(2e-7, 1.35, 0.5, 0.02)
UNDER_FLOOR = fit.FLOOR_FACTOR * spice.GMIN * 0.1 / 10


def synthetic(scale_low=None, scale_high=None):
    sweeps = {vds: TRUE.current(1.0, VGS, vds, VT) for vds in (0.1, 0.6)}
    if scale_low is not None:
        sweeps[0.1] = sweeps[0.1] * scale_low
    if scale_high is not None:
        sweeps[0.6] = sweeps[0.6] * scale_high
    return sweeps


def test_clean_data_gives_back_its_parameters():
    result = fit.fit_channel(SIZE, VGS, synthetic(), VT)
    log_i_s, n, vth, dibl = result.parameters
    assert (math.exp(log_i_s), n, vth, dibl) == pytest.approx((2e-7, 1.35, 0.5, 0.02), rel=1e-4)
    assert result.worst < 0.01


def test_window_starts_just_above_a_hundred_times_the_floor():
    floor = fit.FLOOR_FACTOR * spice.GMIN * 0.6
    current = numpy.linspace(1, 2, 61) * 1e-9
    current[:10] = floor * 0.999
    current[10] = floor * 1.001
    assert fit.window_start(VGS, {0.6: current}) == 10
    current[10] = floor * 0.999
    assert fit.window_start(VGS, {0.6: current}) == 11


def test_window_start_takes_the_later_sweep_in_both_orders():
    low = numpy.full(61, 1e-9)
    late = low.copy()
    late[:20] = UNDER_FLOOR
    assert fit.window_start(VGS, {0.1: low, 0.6: late}) == 20
    assert fit.window_start(VGS, {0.1: late, 0.6: low}) == 20


def test_current_under_the_floor_everywhere_is_out_of_range():
    floor = fit.FLOOR_FACTOR * spice.GMIN * 0.6
    message = (f"at |V_DS| = 0.6 V the current is {0.98 * floor:.3g} A at |V_GS| = 0.6 V, "
               f"under the window's start of {floor:.3g} A")
    with pytest.raises(fit.OutOfRange, match=re.escape(message)):
        fit.window_start(VGS, {0.6: numpy.full(61, 0.98 * floor)})


def test_window_of_just_under_one_and_a_half_decades_is_out_of_range():
    sweeps = synthetic()
    top = sweeps[0.6][-1]
    for vds in sweeps:
        sweeps[vds] = numpy.where(sweeps[0.6] < top / 10 ** 1.49, UNDER_FLOOR, sweeps[vds])
    with pytest.raises(fit.OutOfRange, match="under 1.5"):
        fit.fit_channel(SIZE, VGS, sweeps, VT)


def test_window_of_just_over_one_and_a_half_decades_is_fitted():
    sweeps = synthetic()
    start = int(numpy.nonzero(sweeps[0.1] >= sweeps[0.1][-1] / 10 ** 1.52)[0][0]) - 1
    for vds in sweeps:
        sweeps[vds] = numpy.where(numpy.arange(61) < start, UNDER_FLOOR, sweeps[vds])
    result = fit.fit_channel(SIZE, VGS, sweeps, VT)
    assert result.first == start and fit.span(sweeps, result.first, result.last) >= 1.5


def test_body_window_starts_at_the_lowest_forward_bias():
    # The added 2 pA stands for the reverse drain junction, which holds the body current over the floor at 0 V
    diode = Diode(1e-12, 1.3)
    sweeps = {vds: diode.current(VGS, vds, VT) + 2e-12 for vds in (0.1, 0.6)}
    assert fit.window_start(VGS, sweeps) == 0
    result = fit.fit_diode(VGS, sweeps, VT)
    print(f"body window from |V_GS| = {VGS[result.first]} to {VGS[result.last]} V, worst {result.worst:.2f} %")
    assert VGS[result.first] >= fit.DIODE_LOWEST
    assert result.worst <= 10


def fixed_model(factors):
    """A model that ignores its parameters, so that each residual is what the test sets."""
    def model(parameters, gate, vds):
        return MEASURED[gate_index(gate)] * factors[gate_index(gate)]
    return model


MEASURED = 1e-10 * 10 ** (numpy.arange(61) / 20)


def gate_index(gate):
    return numpy.rint(numpy.asarray(gate) / 0.01).astype(int)


def fixed_fit(factors):
    return fit.fit_window(VGS, {0.6: MEASURED}, fixed_model(factors), lambda first, last: [[0.0]], "test")


@pytest.mark.parametrize("factor, last", [(1.1001, 59), (1.0999, 60), (0.8999, 59), (0.9001, 60)])
def test_a_residual_just_past_ten_percent_trims_the_window(factor, last):
    factors = numpy.ones(61)
    factors[60] = factor
    result = fixed_fit(factors)
    print(f"top residual {100 * (factor - 1):+.2f} %: window ends at {VGS[result.last]} V")
    assert (result.first, result.last) == (0, last)


@pytest.mark.parametrize("bottom, top, window", [(1.11, 1.12, (0, 59)), (1.12, 1.11, (1, 60)), (1.11, 1.11, (0, 59))])
def test_trimming_drops_the_worse_end_first(bottom, top, window):
    assert fit.trim(0, 60, numpy.array([100 * (bottom - 1), 0, 100 * (top - 1)])) == window


def test_both_bad_ends_are_trimmed():
    factors = numpy.ones(61)
    factors[0], factors[60] = 1.12, 1.11
    assert (fixed_fit(factors).first, fixed_fit(factors).last) == (1, 59)


@pytest.mark.parametrize("which", [0.1, 0.6])
def test_worst_residual_is_taken_over_both_sweeps(which):
    sweeps = synthetic()
    sweeps[which] = sweeps[which] * numpy.linspace(1.0, 1.0004, 61)
    result = fit.fit_channel(SIZE, VGS, sweeps, VT)
    worst = {vds: numpy.max(numpy.abs(values)) for vds, values in result.residuals.items()}
    assert result.worst == pytest.approx(max(worst.values()))
    assert worst[which] > 0


def test_an_end_just_inside_ten_percent_is_kept():
    sweeps = synthetic()
    sweeps[0.6] = sweeps[0.6].copy()
    sweeps[0.6][60] /= 1.09
    result = fit.fit_channel(SIZE, VGS, sweeps, VT)
    assert result.last == 60 and 0 < result.worst <= 10


# Missing and garbled input

def test_missing_output_fails(tmp_path):
    shutil.copy(CASE / "deck.sp", tmp_path)
    with pytest.raises(FitError, match="sweep did not finish"):
        fit.fit_folder(tmp_path)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(FitError, match="no deck.sp"):
        fit.fit_folder(tmp_path)


@pytest.mark.parametrize("damage", ["number", "short", "column"])
def test_garbled_output_fails(tmp_path, damage):
    shutil.copy(CASE / "deck.sp", tmp_path)
    lines = (CASE / "sweep_85.txt").read_text().splitlines()
    if damage == "number":
        lines[30] = lines[30].replace("e-", "x-", 1)
    elif damage == "short":
        lines = lines[:40]
    else:
        lines[1] = lines[1].replace("i(vs2)", "i(vs9)")
    (tmp_path / "sweep_85.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError):
        fit.fit_folder(tmp_path)


def test_deck_with_another_gmin_fails():
    line = f".option gmin={spice.GMIN:g}"
    text = (CASE / "deck.sp").read_text()
    assert line in text
    with pytest.raises(FitError, match=f"gmin = 1e-12 S, but the fitting window stands on {spice.GMIN:g} S"):
        sweep.read_deck(text.replace(line, ".option gmin=1e-12"))


def test_unparsed_deck_line_fails():
    text = (CASE / "deck.sp").read_text().replace(".control", "rleak d1 0 1e12\n.control")
    with pytest.raises(FitError, match="unparsed line 'rleak d1 0 1e12'"):
        sweep.read_deck(text)


def grid_text(**changes):
    text = GRID.read_text()
    for key, value in changes.items():
        text = re.sub(rf"(?m)^{key} = .*$", f"{key} = {value}", text)
    return text


@pytest.mark.parametrize("text, message", [
    (grid_text(kit='"nokit"'), "kit 'nokit' is not under PDK_ROOT"),
    (GRID.read_text().replace("[device.pfet_01v8]", "[device.qfet_01v8]"), "unknown device 'qfet_01v8'"),
    (GRID.read_text().replace("[device.pfet_01v8]", "[device.nfet_01v8_lvt]"), "unknown device 'nfet_01v8_lvt'"),
    (GRID.read_text().replace("w = [0.42, 1, 2, 5, 10]", "w = [0.36, 1, 2, 5, 10]"),
     "W = 0.36 um, L = 0.15 um is outside the kit's range"),
    (GRID.read_text().replace("l = [0.15, 0.5, 1, 2, 5, 20]", "l = [0.15, 0.5, 1, 2, 5, 25]"), "L = 25 um is outside"),
    (grid_text(corners='["tt", "xx"]'), "unknown corner 'xx'"),
    (grid_text(vds="[0.6, 0.1]"), "the lower first"),
    (GRID.read_text().replace('corner = "tt" }', 'corner = "ff" }, { device = "nfet_01v8", w = 3, l = 1, corner = "tt" }', 1),
     "slice ci names nfet_01v8 W = 3 um"),
    ("kit = [", "not a TOML file"),
])
def test_bad_grid_fails(tmp_path, text, message):
    path = tmp_path / "fit.toml"
    path.write_text(text)
    with pytest.raises(FitError, match=re.escape(message)):
        sweep.read_grid(path)


def test_missing_grid_fails(tmp_path):
    with pytest.raises(FitError, match="no such grid file"):
        sweep.read_grid(tmp_path / "fit.toml")


def test_unknown_slice_fails():
    with pytest.raises(FitError, match="no slice 'nightly'"):
        sweep.read_grid(GRID).runs("nightly")


# Model check messages

def test_fatal_message_names_its_instance():
    text = (CASES / "model_check_fatal.txt").read_text()
    assert sweep.fatal_instances(text) == {6: "Pclm = -0.00432268 is not positive."}


def test_fatal_message_without_an_instance_fails():
    text = (CASES / "model_check_fatal.txt").read_text()
    with pytest.raises(FitError, match="for no instance"):
        sweep.fatal_instances(re.sub(r"(?m)^.*device instance.*$", "", text))


# Command line

def run_fit(tmp_path, *arguments, path=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    if path is not None:
        environment["PATH"] = path
    output = tmp_path / "out/fit.json"
    done = subprocess.run([sys.executable, "-m", "furlong", "fit", "--output", str(output), "--work",
                           str(tmp_path / "runs"), "--jobs", "2", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env=environment)
    print(done.stderr[-2000:])
    return done, output


@pytest.mark.parametrize("text, message", [
    (None, "no such grid file"),
    ("kit = [", "not a TOML file"),
    (grid_text(kit='"nokit"'), "kit 'nokit' is not under PDK_ROOT"),
    (GRID.read_text().replace("[device.pfet_01v8]", "[device.qfet_01v8]"), "unknown device 'qfet_01v8'"),
    (GRID.read_text().replace("w = [0.42, 1, 2, 2.5", "w = [0.3, 1, 2, 2.5"), "W = 0.3 um, L = 0.15 um is outside"),
])
def test_bad_command_line_leaves_no_output(tmp_path, text, message):
    grid = tmp_path / "fit.toml"
    if text is not None:
        grid.write_text(text)
    done, output = run_fit(tmp_path, "--grid", str(grid), "--slice", "ci")
    assert done.returncode == 1 and message in done.stderr
    assert not output.parent.exists() or not any(output.parent.iterdir())


def test_missing_ngspice_fails_with_no_output(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "stdbuf").symlink_to(shutil.which("stdbuf"))
    done, output = run_fit(tmp_path, "--slice", "ci", path=str(tools))
    assert done.returncode == 1 and "ngspice is not on PATH" in done.stderr
    assert not output.exists()


def test_failing_ngspice_fails_and_keeps_the_old_output(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "stdbuf").symlink_to(shutil.which("stdbuf"))
    (tools / "ngspice").write_text("#!/bin/sh\necho 'Error: stand-in ngspice for a test'\nexit 1\n")
    (tools / "ngspice").chmod(0o755)
    old = tmp_path / "out/fit.json"
    old.parent.mkdir()
    old.write_text("earlier fit\n")
    done, output = run_fit(tmp_path, "--slice", "ci", path=f"{tools}:{os.environ['PATH']}")
    assert done.returncode == 1 and "ngspice failed" in done.stderr and "stand-in ngspice" in done.stderr
    assert output.read_text() == "earlier fit\n"
    assert [path.name for path in output.parent.iterdir()] == ["fit.json"]


# Design review DR-6: the CI slice against the committed fit

def weak_scale(channel, vt):
    """I_S e^(-V_th / n V_T), the current scale that a weak-inversion window fixes."""
    return channel["i_s_a"] * math.exp(-channel["vth_v"] / (channel["n"] * vt))


def only_weak(channel, vt):
    """True where the whole window, at the higher V_DS, lies so deep in weak inversion that V_th is not fixed."""
    top = channel["vgs_last"] + channel["dibl"] * 0.6 - channel["vth_v"]
    return top / (channel["n"] * vt) < WEAK_ONLY


def test_weak_only_channel_compares_its_current_scale():
    # A window 1.7 V below V_th, as the short DTMOS pfet at ss and -40 C gives, fixes I_S e^(-V_th / n V_T) alone.
    # Two fits along that valley give the same current and pass, a fit off it fails, and a window that reaches
    # V_th still compares I_S and V_th apart.
    vt = thermal_voltage(-40.0)
    first = {"i_s_a": 1.1888e12, "n": 1.884, "vth_v": 2.3311, "dibl": 0.061879, "vgs_last": 0.6}
    along = first | {"i_s_a": 1.1888e12 * math.exp(-0.0417 / (1.884 * vt)), "vth_v": 2.2894}
    entry = {"status": "fitted", "temperature": -40.0}
    print(f"weak scale {weak_scale(first, vt):.5g} A and {weak_scale(along, vt):.5g} A along the valley")
    assert only_weak(first, vt)
    close(entry | {"channel": along}, entry | {"channel": first}, "along the valley")
    with pytest.raises(AssertionError, match="weak scale"):
        close(entry | {"channel": along | {"i_s_a": along["i_s_a"] * 1.002}}, entry | {"channel": first}, "off it")
    reaching = {"i_s_a": 2e-7, "n": 1.3, "vth_v": 0.45, "dibl": 0.02, "vgs_last": 0.6}
    assert not only_weak(reaching, vt)
    with pytest.raises(AssertionError, match="strong channel i_s_a"):
        moved = reaching | {"vth_v": 0.4503, "i_s_a": 2e-7 * math.exp(0.0003 / (1.3 * vt))}
        close(entry | {"channel": moved}, entry | {"channel": reaching}, "strong")


def close(new, old, where):
    assert new["status"] == old["status"], where
    assert new.get("reason") == old.get("reason"), where
    for part in ("channel", "body_diode"):
        if part not in old:
            assert part not in new, where
            continue
        a, b = new[part], old[part]
        assert a.get("status") == b.get("status") and a.get("reason") == b.get("reason"), where
        unidentified = set()
        if part == "channel" and "vth_v" in b:
            # Compare the weak-inversion current scale, and V_th and I_S apart only where the window leaves weak inversion
            vt = thermal_voltage(new["temperature"])
            assert weak_scale(a, vt) == pytest.approx(weak_scale(b, vt), rel=RELATIVE, abs=0), f"{where} {part} weak scale"
            if only_weak(b, vt):
                unidentified = {"i_s_a", "vth_v"}
        for key in ("i_s_a", "i_sat_a", "gm_over_id_per_v"):
            if key in b and key not in unidentified:
                assert a[key] == pytest.approx(b[key], rel=RELATIVE, abs=0), f"{where} {part} {key}"
        for key, tolerance in (("n", SLOPE), ("ideality", SLOPE), ("vth_v", THRESHOLD_V), ("dibl", THRESHOLD_V)):
            if key in b and key not in unidentified:
                assert a[key] == pytest.approx(b[key], abs=tolerance), f"{where} {part} {key}"
        if "worst_pct" in b:
            assert (a["vgs_first"], a["vgs_last"]) == (b["vgs_first"], b["vgs_last"]), where
            for key in ("worst_pct", "last_pct"):
                for vds, value in b[key].items():
                    assert a[key][vds] == pytest.approx(value, abs=RESIDUAL_PCT), f"{where} {part} {key} {vds}"
    if "stack" in old:
        a, b = new["stack"], old["stack"]
        assert a["status"] == b["status"] and a.get("reason") == b.get("reason"), where
        for key in ("body_effect", "linear", "scale"):
            assert a[key] == pytest.approx(b[key], rel=RELATIVE, abs=0), f"{where} stack {key}"
        assert numpy.allclose(a["channel_charge_fc"], b["channel_charge_fc"], rtol=RELATIVE, atol=0), where
        assert a["worst_pct"] == pytest.approx(b["worst_pct"], abs=RESIDUAL_PCT), where
    else:
        assert "stack" not in new, where
    for part, floor in (("report", CURRENT_FLOOR), ("capacitance", 0.0)):
        if part in old:
            for key, value in old[part].items():
                assert numpy.allclose(new[part][key], value, rtol=RELATIVE, atol=floor), f"{where} {part} {key}"


@pytest.mark.long
def test_ci_slice_matches_the_committed_fit(tmp_path):
    done, output = run_fit(tmp_path, "--slice", "ci")
    assert done.returncode == 0, done.stderr
    new, old = json.loads(output.read_text()), committed()
    runs = sweep.read_grid(GRID).runs("ci")
    assert len(new["points"]) == len(runs) * 3 * 2
    for entry in new["points"]:
        where = f"{entry['device']} {entry['w']}/{entry['l']} {entry['body']} {entry['corner']} {entry['temperature']} C"
        close(entry, point(old, entry["device"], entry["w"], entry["l"], entry["body"], entry["corner"],
                           entry["temperature"]), where)
    junctions = {(entry["corner"], entry["temperature"]): entry for entry in old["junctions"]}
    assert new["junctions"], "the slice fits no junction"
    for entry in new["junctions"]:
        committed_entry = junctions[(entry["corner"], entry["temperature"])]
        for key in ("area_a_per_um2", "perimeter_a_per_um", "ideality"):
            assert entry[key] == pytest.approx(committed_entry[key], rel=RELATIVE, abs=0), f"junction {key}"
    assert any("stack" in entry for entry in new["points"]), "the slice fits no stack terms"
    print(f"{len(new['points'])} points and {len(new['junctions'])} junctions of slice ci match the committed fit")


def test_matching_constants_come_from_the_kit(tmp_path):
    text = "* matching\n.param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n"
    path = tmp_path / "models_global.spice"
    path.write_text(text)
    assert sweep.kit_matching(path, ["nfet_01v8"]) == {"nfet_01v8": 0.003356}
    with pytest.raises(FitError, match="no threshold matching constant for pfet_01v8"):
        sweep.kit_matching(path, ["nfet_01v8", "pfet_01v8"])
    with pytest.raises(FitError, match="the kit has no"):
        sweep.kit_matching(tmp_path / "absent.spice", ["nfet_01v8"])
