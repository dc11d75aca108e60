"""Phase noise bench tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from furlong import measure, noise
from furlong.noise import Density, NoiseError, Options

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SCHEMATIC = ROOT / "build/vco.spice"
EXTRACTED = ROOT / "build/extracted/vco_merged.spice"
VDD = 0.6
CARRIER = 8.05e3
JITTER = 80e-9
SUPPLY_CURRENT = 20e-9
COLUMNS = "time v(out) v(vdd) i(vsupply) v(vctrl) i(vcontrol)"
MANIFEST = "file vctrl probe_edges probe_window"
# A density a decade either side of the bench's own, with the pull-down path's flicker
DENSITY = Density(3e-27, 4e-24, 0.84)


def jittered_edges(count, jitter=JITTER, carrier=CARRIER, seed=1, start=1e-3):
    """Rising edges whose periods deviate from 1/carrier by white noise of the given rms."""
    periods = 1 / carrier + jitter * numpy.random.default_rng(seed).standard_normal(count)
    return start + numpy.concatenate(([0.0], numpy.cumsum(periods)))


def hand_phase_noise(jitter=JITTER, carrier=CARRIER):
    return 10 * math.log10(carrier ** 3 * jitter ** 2 / noise.OFFSET ** 2)


def square_rows(edges, current=SUPPLY_CURRENT):
    """wrdata rows of OUT crossing VDD/2 up at each edge and down halfway to the next, with a steady supply."""
    periods = numpy.diff(edges)
    ramp = 1e-3 * periods.min()
    times, levels = [0.0, 100e-9], [0.0, 0.0]
    for rise, period in zip(edges[:-1], periods):
        fall = rise + period / 2
        times += [rise - ramp, rise, rise + ramp, fall - ramp, fall, fall + ramp]
        levels += [0.0, VDD / 2, VDD, VDD, VDD / 2, 0.0]
    times += [edges[-1] - ramp, edges[-1], edges[-1] + ramp, edges[-1] + periods[-1] / 4]
    levels += [0.0, VDD / 2, VDD, VDD]
    time = numpy.array(times)
    supply = numpy.interp(time, [0, 100e-9], [0, VDD])
    count = len(time)
    return numpy.column_stack([time, levels, supply, numpy.full(count, -current), numpy.full(count, noise.CONTROL),
                               numpy.zeros(count)])


def square_wave(edges, current=SUPPLY_CURRENT):
    rows = square_rows(edges, current)
    return measure.Waveform(Path("synthetic"), rows[:, 0], rows[:, 1], [(rows[:, 2], rows[:, 3]), (rows[:, 4], rows[:, 5])],
                            VDD, noise.CONTROL)


def write_run(folder, edges):
    """A run folder as the bench's deck leaves it, with the list of runs and one waveform."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [COLUMNS] + [" ".join(f"{value:.15e}" for value in row) for row in square_rows(edges)]
    (folder / "noise_wave.txt").write_text("\n".join(lines) + "\n")
    (folder / "noise_points.txt").write_text(f"{MANIFEST}\nnoise_wave.txt {noise.CONTROL:g} 6 0.00064\n")
    return folder


def remeasure(folder):
    return subprocess.run([sys.executable, "-m", "furlong.noise", "--measure", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def printed_figures(text):
    return {words[0]: float(words[2]) for words in (line.split() for line in text.splitlines())
            if len(words) == 3 and words[1] == "="}


# Check synthetic crossings against the hand calculation

def test_white_jitter_gives_its_jitter_and_phase_noise():
    edges = jittered_edges(noise.RUN_CYCLES)
    frequency, phase = noise.excess_phase(edges)
    jitter = noise.period_jitter(edges)
    by_jitter = 10 * math.log10(noise.jitter_phase_noise(frequency, jitter))
    offsets, levels, segments = noise.phase_spectrum(phase, frequency)
    by_spectrum = 10 * math.log10(noise.spectral_phase_noise(offsets, levels)[0])
    print(f"jitter {jitter * 1e9:.4g} ns, L {by_jitter:.4g} and {by_spectrum:.4g} dBc/Hz against {hand_phase_noise():.4g}")
    assert jitter == pytest.approx(JITTER, rel=0.05)
    assert by_jitter == pytest.approx(hand_phase_noise(), abs=1)
    assert by_spectrum == pytest.approx(hand_phase_noise(), abs=1)


def test_synthetic_run_folder_gives_its_figures(tmp_path):
    edges = jittered_edges(noise.RUN_CYCLES + 40)
    done = remeasure(write_run(tmp_path / "run", edges))
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    figures = printed_figures(done.stdout)
    periods = numpy.diff(edges[-noise.RUN_CYCLES - 1:])
    assert figures["jitter_ns"] == pytest.approx(numpy.std(periods, ddof=1) * 1e9, rel=1e-5)
    assert figures["carrier_khz"] == pytest.approx(noise.RUN_CYCLES / numpy.sum(periods) * 1e-3, rel=1e-5)
    assert figures["power_nw"] == pytest.approx(VDD * SUPPLY_CURRENT * 1e9, rel=1e-5)
    assert figures["pn_dbc_hz"] == pytest.approx(hand_phase_noise(), abs=1)
    assert figures["pn_jitter_dbc_hz"] == pytest.approx(hand_phase_noise(), abs=1)
    assert figures["fom_dbc_hz"] == pytest.approx(figures["pn_dbc_hz"] + 10 * math.log10(figures["power_nw"] * 1e-6)
                                                  - 20 * math.log10(figures["carrier_khz"]), abs=2e-3)


def test_figure_of_merit_by_hand():
    # -84 dBc/Hz, 12 nW and 8.05 kHz at 1 kHz: -84 - 49.208 - 18.116
    assert noise.figure_of_merit(-84.0, 12e-9, 8.05e3) == pytest.approx(-151.324, abs=1e-3)


def test_twice_the_jitter_gives_six_decibels_more():
    edges = jittered_edges(noise.RUN_CYCLES, seed=2)
    doubled = jittered_edges(noise.RUN_CYCLES, jitter=2 * JITTER, seed=2)
    levels = []
    for case in (edges, doubled):
        frequency, phase = noise.excess_phase(case)
        offsets, spectrum, segments = noise.phase_spectrum(phase, frequency)
        levels.append(10 * math.log10(noise.spectral_phase_noise(offsets, spectrum)[0]))
    assert levels[1] - levels[0] == pytest.approx(20 * math.log10(2), abs=0.05)


# Check each limit of the analysis

@pytest.mark.parametrize("count, passes", [(noise.SEGMENT_CYCLES * (noise.LEAST_SEGMENTS + 1) // 2, True),
                                           (noise.SEGMENT_CYCLES * (noise.LEAST_SEGMENTS + 1) // 2 - 1, False)])
def test_least_count_of_segments(count, passes):
    frequency, phase = noise.excess_phase(jittered_edges(count - 1))
    if passes:
        assert noise.phase_spectrum(phase, frequency)[2] == noise.LEAST_SEGMENTS
    else:
        with pytest.raises(NoiseError, match=f"{noise.LEAST_SEGMENTS - 1} segments"):
            noise.phase_spectrum(phase, frequency)


@pytest.mark.parametrize("step, passes", [(400.0, True), (450.0, False)])
def test_least_count_of_bins_in_the_band(step, passes):
    # Steps of 400 Hz put 800, 1200, 1600 and 2000 Hz in the band, steps of 450 Hz only three bins
    offsets = step * numpy.arange(1, 20)
    levels = 1e-8 * (offsets / noise.OFFSET) ** -2
    if passes:
        level, bins = noise.spectral_phase_noise(offsets, levels)
        assert bins == noise.LEAST_BAND_BINS and level == pytest.approx(1e-8, rel=1e-9)
    else:
        with pytest.raises(NoiseError, match="3 bins"):
            noise.spectral_phase_noise(offsets, levels)


@pytest.mark.parametrize("count, passes", [(3, True), (2, False)])
def test_least_count_of_edges_for_a_jitter(count, passes):
    edges = jittered_edges(count - 1)
    if passes:
        assert noise.period_jitter(edges) > 0
    else:
        with pytest.raises(NoiseError, match="1 periods"):
            noise.period_jitter(edges)


CYCLES = 300


@pytest.mark.parametrize("count, passes", [(CYCLES, True), (CYCLES - 1, False)])
def test_least_count_of_cycles_in_a_run(count, passes):
    wave = square_wave(jittered_edges(count))
    if passes:
        assert noise.measure_ring(wave, CYCLES).cycles == CYCLES
    else:
        with pytest.raises(measure.BenchError, match=f"{CYCLES + 1} are needed"):
            noise.measure_ring(wave, CYCLES)


@pytest.mark.parametrize("glitch, passes", [(9, True), (10, False)])
def test_run_must_settle_before_its_cycles(glitch, passes):
    # A period 10 % long at index 9 settles the run at edge 10, the first measured one, and at index 10 one edge later
    edges = jittered_edges(CYCLES + 10)
    edges[glitch + 1:] += 0.1 / CARRIER
    wave = square_wave(edges)
    if passes:
        assert noise.measure_ring(wave, CYCLES).start == pytest.approx(edges[10])
    else:
        with pytest.raises(NoiseError, match="has not settled"):
            noise.measure_ring(wave, CYCLES)


def test_negative_power_fails():
    with pytest.raises(NoiseError, match="wrong sense"):
        noise.measure_ring(square_wave(jittered_edges(CYCLES), current=-SUPPLY_CURRENT), CYCLES)


# Check a missing, empty or garbled run

def garble(folder, edges):
    wave = folder / "noise_wave.txt"
    lines = wave.read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    wave.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("spoil, message", [
    (lambda folder, edges: (folder / "noise_points.txt").unlink(), "noise_points.txt is missing"),
    (lambda folder, edges: (folder / "noise_wave.txt").unlink(), "noise_wave.txt is missing"),
    (lambda folder, edges: (folder / "noise_wave.txt").write_text(""), "columns none"),
    (lambda folder, edges: (folder / "noise_wave.txt").write_text(COLUMNS + "\n"), "too few"),
    (garble, "garbled"),
    (lambda folder, edges: (folder / "noise_points.txt").write_text(f"{MANIFEST}\nnone 0.6 2 0.04\n"),
     "does not oscillate"),
    (lambda folder, edges: (folder / "noise_points.txt").write_text(
        f"{MANIFEST}\nnoise_wave.txt 0.6 6 0.00064\nnoise_wave.txt 0.6 6 0.00064\n"), "lists 2 runs"),
])
def test_a_missing_empty_or_garbled_run_fails(tmp_path, spoil, message):
    edges = jittered_edges(noise.RUN_CYCLES + 40)
    folder = write_run(tmp_path / "run", edges)
    spoil(folder, edges)
    done = remeasure(folder)
    print(done.stderr)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("noise: ") and message in done.stderr


def test_a_run_too_short_for_the_bench_fails(tmp_path):
    done = remeasure(write_run(tmp_path / "run", jittered_edges(noise.RUN_CYCLES - 1)))
    assert done.returncode == 1 and f"{noise.RUN_CYCLES + 1} are needed" in done.stderr


def test_the_command_needs_a_header():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "furlong.noise"], cwd=ROOT, capture_output=True, text=True,
                          env=environment, timeout=60)
    assert done.returncode == 2 and "give --header" in done.stderr


def test_a_failed_simulation_fails_the_command(tmp_path):
    done = subprocess.run([sys.executable, "-m", "furlong.noise", "--kit", "--netlist", str(tmp_path / "none.spice"),
                           "--folder", str(tmp_path / "run")], cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(done.stderr)
    assert done.returncode == 1 and "ngspice" in done.stderr


# Check the fit of a density

def sweep():
    return 10 ** numpy.arange(-1, 7.01, 0.1)


@pytest.mark.parametrize("exponent", [0.84, 1.2])
def test_fit_gives_back_white_and_flicker(exponent):
    density = Density(3e-27, 4e-24, exponent)
    fit = noise.fit_density(sweep(), density.at(sweep()))
    print(fit)
    assert fit.white == pytest.approx(density.white, rel=1e-3)
    assert fit.flicker == pytest.approx(density.flicker, rel=1e-2)
    assert fit.exponent == pytest.approx(exponent, abs=1e-3)


def test_fit_of_a_white_density_has_no_flicker():
    fit = noise.fit_density(sweep(), numpy.full(len(sweep()), 2e-27))
    assert fit.white == pytest.approx(2e-27, rel=1e-9) and fit.flicker == 0


def test_fit_of_a_flicker_density_without_a_white_level_fails():
    with pytest.raises(NoiseError, match="no white level"):
        noise.fit_density(sweep(), Density(0, 4e-24, 0.84).at(sweep()))


@pytest.mark.parametrize("points, passes", [(noise.LEAST_FIT_POINTS, True), (noise.LEAST_FIT_POINTS - 1, False)])
def test_least_count_of_points_in_the_fit(points, passes):
    frequency = numpy.geomspace(10, 1e4, points)
    if passes:
        assert noise.fit_density(frequency, DENSITY.at(frequency)).white == pytest.approx(DENSITY.white, rel=1e-3)
    else:
        with pytest.raises(NoiseError, match=f"{points} points"):
            noise.fit_density(frequency, DENSITY.at(frequency))


@pytest.mark.parametrize("exponent, passes", [(1.95, True), (2.1, False), (0.35, True), (0.25, False)])
def test_flicker_exponent_at_the_edge_of_the_grid_fails(exponent, passes):
    # The flicker part meets the white level at 1 kHz whatever its exponent
    density = Density(3e-27, 3e-27 * 1e3 ** exponent, exponent)
    if passes:
        assert noise.fit_density(sweep(), density.at(sweep())).exponent == pytest.approx(exponent, abs=1e-3)
    else:
        with pytest.raises(NoiseError, match="at the edge"):
            noise.fit_density(sweep(), density.at(sweep()))


@pytest.mark.parametrize("ripple, passes", [(0.08, True), (0.12, False)])
def test_density_that_is_not_white_plus_flicker_fails(ripple, passes):
    # Every other point off by the ripple, which no smooth density follows
    signs = numpy.where(numpy.arange(len(sweep())) % 2, 1.0, -1.0)
    density = DENSITY.at(sweep()) * numpy.exp(ripple * signs)
    if passes:
        noise.fit_density(sweep(), density)
    else:
        with pytest.raises(NoiseError, match="misses the density"):
            noise.fit_density(sweep(), density)


def test_density_with_a_zero_fails():
    density = DENSITY.at(sweep())
    density[20] = 0
    with pytest.raises(NoiseError, match="not a positive number"):
        noise.fit_density(sweep(), density)


# Check the sources and where they go

def test_source_values_give_back_the_density():
    frequency = numpy.array([10.0, 1e3, 1e5])
    values = noise.source_values(DENSITY, noise.SAMPLE_TIME)
    assert noise.source_density(*values, noise.SAMPLE_TIME, frequency) == pytest.approx(DENSITY.at(frequency), rel=1e-12)


def test_sources_go_across_the_starving_devices_of_every_stage():
    lines = noise.source_lines(DENSITY, DENSITY.scaled(2), Options())
    ends = [line.split()[1:3] for line in lines]
    assert ends == [pair for stage in range(1, 6) for pair in (["VDD", f"xstage{stage}_sp"], [f"xstage{stage}_sn", "VSS"])]
    white, exponent, flicker = noise.source_values(DENSITY, noise.SAMPLE_TIME)
    assert lines[0].endswith(f"dc 0 trnoise({white:.6g} {noise.SAMPLE_TIME:.6g} {exponent:.6g} {flicker:.6g})")


def test_node_sources_carry_half_of_each_path():
    lines = noise.source_lines(DENSITY, DENSITY.scaled(2), Options(placement="node"))
    assert [line.split()[1:3] for line in lines[:2]] == [["n1", "VSS"], ["n1", "VSS"]]
    white = noise.source_values(DENSITY.scaled(0.5), noise.SAMPLE_TIME)[0]
    assert f"trnoise({white:.6g} " in lines[0]


def test_white_trrandom_and_quiet_sources():
    white = noise.source_values(DENSITY, noise.SAMPLE_TIME)[0]
    assert noise.source_lines(DENSITY, DENSITY, Options(white_only=True))[0].endswith(
        f"trnoise({white:.6g} {noise.SAMPLE_TIME:.6g} 0 0)")
    assert noise.source_lines(DENSITY, DENSITY, Options(kind="trrandom", white_only=True))[0].endswith(
        f"trrandom(2 {noise.SAMPLE_TIME:.6g} 0 {white:.6g} 0)")
    assert noise.source_lines(DENSITY, DENSITY, Options(kind="none"))[0].endswith(f"trnoise(0 {noise.SAMPLE_TIME:.6g} 0 0)")
    with pytest.raises(NoiseError, match="no 1/f part"):
        noise.source_lines(DENSITY, DENSITY, Options(kind="trrandom"))


@pytest.mark.parametrize("options, message", [(Options(placement="gate"), "placement gate"),
                                              (Options(kind="shot"), "source kind shot")])
def test_an_unknown_placement_or_source_fails(options, message):
    with pytest.raises(NoiseError, match=message):
        noise.source_lines(DENSITY, DENSITY, options)


def test_sources_land_before_the_end_of_the_extracted_block():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing, so run make first"
    lines = noise.source_lines(DENSITY, DENSITY, Options())
    text = noise.insert_sources(EXTRACTED.read_text(), lines)
    rows = text.splitlines()
    end = next(index for index, row in enumerate(rows) if row.lower().startswith(".ends"))
    assert rows[end - len(lines):end] == lines


@pytest.mark.parametrize("change, message", [
    (lambda text: text, "xstage2_sp is no net"),
    (lambda text: text.replace(".subckt vco", ".subckt ring"), "0 subcircuits named vco"),
    (lambda text: text + text, "2 subcircuits named vco"),
    (lambda text: text.replace(".ends", ""), "no .ends"),
])
def test_sources_on_a_wrong_netlist_fail(change, message):
    lines = noise.source_lines(DENSITY, DENSITY, Options())
    with pytest.raises(NoiseError, match=message):
        noise.insert_sources(change((CASES / "branches_small.spice").read_text()), lines)


STAGE = """.subckt vco_stage in out vbp vbn VDD VSS
XM4 sp vbp VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=64 nf=64
+ mult=1 m=1
XM1 sn vbn VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
.ends
"""


@pytest.mark.parametrize("text, message", [
    (STAGE.replace("vco_stage", "vco_cell"), "0 subcircuits named vco_stage"),
    (STAGE.replace("in out", "out in"), "the ports out in"),
    (STAGE.replace(".ends\n", ""), "no .ends"),
    (STAGE.replace("sky130_fd_pr__", "kit_"), "no kit device"),
])
def test_a_wrong_stage_netlist_fails(text, message):
    with pytest.raises(NoiseError, match=message):
        noise.stage_devices(text)


def test_stage_devices_are_read_with_their_models():
    assert noise.stage_devices(STAGE) == {"xm4": "sky130_fd_pr__pfet_01v8", "xm1": "sky130_fd_pr__nfet_01v8"}


@pytest.mark.parametrize("text, message", [
    ("", "does not have the columns"),
    ("frequency onoise_spectrum a\n" + "1 2 x\n" * 12, "garbled"),
    ("frequency onoise_spectrum a\n" + "1 2 3\n" * 9, "9 rows"),
    ("frequency onoise_spectrum a\n" + "1 2 nan\n" * 12, "not a number"),
])
def test_a_garbled_stage_noise_file_fails(tmp_path, text, message):
    path = tmp_path / "stage_noise.txt"
    path.write_text(text)
    with pytest.raises(NoiseError, match=message):
        noise.read_stage_noise(path, ["a"])


def test_a_missing_stage_noise_file_fails(tmp_path):
    with pytest.raises(NoiseError, match="is missing"):
        noise.read_stage_noise(tmp_path / "stage_noise.txt", ["a"])


@pytest.mark.parametrize("text, message", [("v(a) = 1\n", "no number for v\\(b\\)"), ("v(a) = 1\nv(b) = x\n", "not a number")])
def test_a_value_that_ngspice_did_not_print_fails(text, message):
    with pytest.raises(NoiseError, match=message):
        noise.printed(text, ["v(a)", "v(b)"])


# Check ngspice's sources into a resistor

RESISTOR = """Noise sources into resistors
.option seed=7
Iwhite 0 white dc 0 trnoise(2 1u 0 0)
Rwhite white 0 1
Iflicker 0 flicker dc 0 trnoise(0 1u 1 3)
Rflicker flicker 0 1
Islope 0 slope dc 0 trnoise(0 1u 0.8 3)
Rslope slope 0 1
Irandom 0 random dc 0 trrandom(2 1u 0 2 0)
Rrandom random 0 1
.control
set wr_singlescale
set wr_vecnames
tran 1u 262.144m 0 1u
linearize v(white) v(flicker) v(slope) v(random)
wrdata resistor.txt v(white) v(flicker) v(slope) v(random)
.endc
.end
"""
BANDS = [(1e3, 1e4), (1e4, 5e4)]


def welch(values, step, length=16384):
    window = numpy.hanning(length)
    powers = [numpy.abs(numpy.fft.rfft((values[start:start + length] - values[start:start + length].mean()) * window)) ** 2
              for start in range(0, len(values) - length + 1, length // 2)]
    return numpy.fft.rfftfreq(length, step), 2 * step * numpy.mean(powers, axis=0) / numpy.sum(window ** 2)


@pytest.fixture(scope="module")
def resistor_runs(tmp_path_factory):
    runs = []
    for index in range(2):
        folder = tmp_path_factory.mktemp(f"resistor_{index}")
        noise.simulate(folder, "resistor", RESISTOR)
        runs.append(numpy.loadtxt(folder / "resistor.txt", skiprows=1))
    return runs


@pytest.mark.parametrize("column, values, tolerance", [(1, (2, 0, 0), 0.1), (2, (0, 1, 3), 0.2), (3, (0, 0.8, 3), 0.2),
                                                       (4, (2, 0, 0), 0.1)])
def test_trnoise_and_trrandom_densities_into_a_resistor(resistor_runs, column, values, tolerance):
    data = resistor_runs[0]
    frequency, density = welch(data[:, column], data[1, 0] - data[0, 0])
    for low, high in BANDS:
        inside = (frequency >= low) & (frequency < high)
        ratio = numpy.mean(density[inside] / noise.source_density(*values, 1e-6, frequency[inside]))
        print(f"column {column} from {low:g} to {high:g} Hz: {ratio:.4f} of 2 NA^2 NT + 2 NAMP^2 NT (2 pi f NT)^-NALPHA")
        assert ratio == pytest.approx(1, abs=tolerance)


def test_trrandom_repeats_and_trnoise_does_not(resistor_runs):
    first, second = resistor_runs
    assert numpy.array_equal(first[:, 4], second[:, 4])
    assert not numpy.array_equal(first[:, 1], second[:, 1])


# Check the densities of the stage against a hand calculation

@pytest.fixture(scope="module")
def stage_paths(tmp_path_factory):
    assert SCHEMATIC.is_file() and EXTRACTED.is_file(), "build/ lacks the netlists, so run make first"
    folder = tmp_path_factory.mktemp("stage")
    header = folder / "header.spice"
    header.write_text(noise.kit_header())
    vbp, vbn = noise.operating_point(header, EXTRACTED, folder / "bias")
    print(f"vbp {vbp:.6g} V, vbn {vbn:.6g} V")
    return {name: noise.stage_noise(header, SCHEMATIC, vbp, vbn, folder / name, name) for name in noise.PATHS}


@pytest.mark.parametrize("name", [
    "pullup",
    pytest.param("pulldown", marks=pytest.mark.xfail(
        strict=True, reason="the kit's thermal noise model gives M1 1.6 times 2qI at 5.9 nA in weak inversion")),
])
def test_white_density_of_a_path_is_its_shot_noise(stage_paths, name):
    path = stage_paths[name]
    shot = 2 * noise.CHARGE * path.current
    white = noise.source_values(path.fit, noise.SAMPLE_TIME)[0]
    print(f"{name}: {path.current * 1e9:.4g} nA, white {path.fit.white:.4g} A2/Hz against 2qI {shot:.4g} A2/Hz, "
          f"NA {white:.4g} A against {math.sqrt(shot / (2 * noise.SAMPLE_TIME)):.4g} A")
    assert 2 * white ** 2 * noise.SAMPLE_TIME == pytest.approx(path.fit.white, rel=1e-12)
    assert 1 / math.sqrt(2) < path.fit.white / shot < math.sqrt(2)


def test_the_starving_device_carries_the_path_noise(stage_paths):
    # Below the corner of the inner node the cascode passes M4's noise and hides M3's
    path = stage_paths["pullup"]
    low = path.frequency <= 1e4
    assert numpy.all(path.devices["xm4"][low] > 0.9 * path.density[low])
    assert numpy.all(path.devices["xm3"][low] < 0.01 * path.density[low])
