"""Bench post-processing tests"""

import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy
import pytest

from furlong import measure
from furlong.measure import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
VDD = 0.6
MICRO = 1e-6
COLUMNS = "time v(out) v(vdd) i(vsupply) v(vctrl) i(vcontrol)"
RING_COLUMNS = COLUMNS + " v(xdut.n1) v(xdut.n2)"
MANIFEST = "file vctrl probe_edges probe_window"
LIMITS = tomllib.loads((ROOT / "signoff/vco.limits.toml").read_text())
PREDICTION_LIMIT = next(row["max"] for row in LIMITS["spec"] if row["name"] == "prediction")


def square_wave(rises, duty=0.5, highs=None, current=100e-9, vctrl=0.0, control_current=0.0):
    """Rows of a wrdata file whose OUT crosses VDD/2 exactly at the given rises and at duty of each cycle."""
    rises = numpy.asarray(rises, dtype=float)
    periods = numpy.diff(rises)
    periods = numpy.append(periods, periods[-1])
    highs = numpy.full(len(rises), VDD) if highs is None else numpy.asarray(highs, dtype=float)
    ramp = 1e-3 * periods.min()
    times, levels = [0.0], [0.0]
    for rise, period, high in zip(rises, periods, highs):
        fall = rise + duty * period
        times += [rise - ramp, rise, rise + ramp, fall - ramp, fall, fall + ramp]
        levels += [0.0, VDD / 2, high, high, VDD / 2, 0.0]
    times.append(rises[-1] + (duty + 1) / 2 * periods[-1])
    levels.append(0.0)
    time = numpy.array(times)
    supply = numpy.interp(time, [0, 100e-9], [0, VDD])
    return numpy.column_stack([time, levels, supply, numpy.full(len(time), -current),
                               numpy.full(len(time), vctrl), numpy.full(len(time), -control_current)])


def write_wave(path, rows, columns=None):
    """A wrdata file of the rows, named as the bench names them, with the ring nodes where the rows hold them."""
    columns = columns or (RING_COLUMNS if rows.shape[1] == 8 else COLUMNS)
    lines = [columns] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_runs(folder, name, waves):
    """A manifest and one waveform file for each (vctrl, rows) pair, as a bench leaves them."""
    lines = [MANIFEST]
    for index, (vctrl, rows) in enumerate(waves):
        file = f"{name}_{index}.txt"
        rows = rows.copy()
        rows[:, 4] = vctrl
        write_wave(folder / file, rows)
        lines.append(f"{file} {vctrl:g} 5 4e-05")
    (folder / f"{name}_points.txt").write_text("\n".join(lines) + "\n")


def steady_rises(count, period=10 * MICRO, start=1 * MICRO):
    return start + period * numpy.arange(count)


def wave(tmp_path, rows):
    return measure.read_waveform(write_wave(tmp_path / "wave.txt", rows))


# Check hand calculations

def test_square_wave_gives_its_frequency_duty_and_power(tmp_path):
    rows = square_wave(steady_rises(21), duty=0.3, current=100e-9, vctrl=0.2, control_current=1e-9)
    point = measure.measure_point(wave(tmp_path, rows))
    print(f"square wave: {point.frequency:.6g} Hz, duty {point.duty:.6f}, {point.power * 1e9:.6g} nW, {point.cycles} cycles")
    assert point.frequency == pytest.approx(100e3, rel=1e-9)
    assert point.duty == pytest.approx(0.3, rel=1e-9)
    assert point.power == pytest.approx(0.6 * 100e-9 + 0.2 * 1e-9, rel=1e-9)
    assert point.cycles == measure.MEASURE_CYCLES
    assert point.end == pytest.approx(201 * MICRO)


def test_power_of_a_source_that_takes_current_fails(tmp_path):
    rows = square_wave(steady_rises(21), current=-100e-9)
    with pytest.raises(BenchError, match="wrong sense"):
        measure.measure_point(wave(tmp_path, rows))
    print("a supply that takes power is refused")


def test_power_counts_the_whole_cycles_only(tmp_path):
    rows = square_wave(steady_rises(21))
    after = rows[:, 0] > 201 * MICRO
    rows[after, 3] = -1e-6
    point = measure.measure_point(wave(tmp_path, rows))
    print(f"current after the last rise is left out: {point.power * 1e9:.6g} nW")
    assert point.power == pytest.approx(60e-9, rel=1e-9)


# Check the start-up limits

def startup_rises(second_period):
    """A ramp edge, a long first cycle, one cycle of the given length, then steady 10 us cycles."""
    rises = [0.05 * MICRO, 30 * MICRO, 30 * MICRO + second_period]
    return numpy.concatenate((rises, rises[-1] + 10 * MICRO * numpy.arange(1, 16)))


@pytest.mark.parametrize("second_period, cycles", [(10.49 * MICRO, 3.0), (10.51 * MICRO, 4.051), (9.51 * MICRO, 3.0), (9.49 * MICRO, 3.949)])
def test_startup_counts_from_the_first_period_within_five_percent(tmp_path, second_period, cycles):
    count = measure.count_startup(wave(tmp_path, square_wave(startup_rises(second_period))))
    print(f"period of {second_period / MICRO:g} us against 10 us: settles at edge {count.edge}, {count.cycles:.6g} cycles")
    assert count.period == pytest.approx(10 * MICRO, rel=1e-9)
    assert count.cycles == pytest.approx(cycles, rel=1e-9)


@pytest.mark.parametrize("fraction, cycles", [(0.91, 0.1), (0.89, 5.1)])
def test_startup_counts_from_the_first_swing_above_ninety_percent(tmp_path, fraction, cycles):
    highs = numpy.full(25, VDD)
    highs[:5] = fraction * VDD
    count = measure.count_startup(wave(tmp_path, square_wave(steady_rises(25), highs=highs)))
    print(f"first swings at {fraction:.0%} of VDD: {count.cycles:.6g} cycles")
    assert count.cycles == pytest.approx(cycles, rel=1e-9)


def test_startup_that_settles_too_late_to_confirm_fails(tmp_path):
    rises = steady_rises(20)
    rises[12:] += 2 * MICRO
    with pytest.raises(BenchError, match="had not settled"):
        measure.count_startup(wave(tmp_path, square_wave(rises)))
    print("a late jump in period leaves the start-up unmeasured")


@pytest.mark.parametrize("short_swings, settles", [(14, True), (15, False)])
def test_startup_needs_ten_steady_cycles_after_the_settled_edge(tmp_path, short_swings, settles):
    highs = numpy.full(25, VDD)
    highs[:short_swings] = 0.5 * VDD
    rows = square_wave(steady_rises(25), highs=highs)
    print(f"25 edges, the first {short_swings} swings short: {25 - 1 - short_swings} steady cycles follow")
    if settles:
        count = measure.count_startup(wave(tmp_path, rows))
        assert count.edge == short_swings and count.cycles == pytest.approx(short_swings + 0.1, rel=1e-9)
    else:
        with pytest.raises(BenchError, match="had not settled 10 cycles before the end"):
            measure.count_startup(wave(tmp_path, rows))


@pytest.mark.parametrize("edges, settles", [(12, True), (11, False)])
def test_startup_needs_twelve_rising_edges(tmp_path, edges, settles):
    rows = square_wave(steady_rises(edges))
    print(f"{edges} steady rising edges")
    if settles:
        count = measure.count_startup(wave(tmp_path, rows))
        assert (count.edge, count.edges) == (0, 12) and count.cycles == pytest.approx(0.1, rel=1e-9)
    else:
        with pytest.raises(BenchError, match="has 11 rising edges of OUT at 0.3 V, and 12 are needed"):
            measure.count_startup(wave(tmp_path, rows))


def test_startup_of_a_ring_that_never_settles_fails(tmp_path):
    rises = numpy.cumsum(10 * MICRO * (1 + 0.2 * (numpy.arange(20) % 2)))
    with pytest.raises(BenchError, match="had not settled"):
        measure.count_startup(wave(tmp_path, square_wave(rises)))
    print("alternating periods never settle")


# Check the tuning limits

@pytest.mark.parametrize("settled_cycles", [5, 4])
def test_tuning_needs_five_settled_cycles(tmp_path, settled_cycles):
    highs = numpy.full(12, VDD)
    highs[:11 - settled_cycles] = 0.8 * VDD
    rows = square_wave(steady_rises(12), highs=highs)
    if settled_cycles >= measure.LEAST_CYCLES:
        point = measure.measure_point(wave(tmp_path, rows))
        print(f"{settled_cycles} settled cycles give {point.frequency:.6g} Hz over {point.cycles} cycles")
        assert point.cycles == settled_cycles
        assert point.frequency == pytest.approx(100e3, rel=1e-9)
    else:
        with pytest.raises(BenchError, match="4 whole cycles after the start-up"):
            measure.measure_point(wave(tmp_path, rows))
        print(f"{settled_cycles} settled cycles are refused")


def test_tuning_averages_the_last_ten_cycles(tmp_path):
    rises = numpy.concatenate((steady_rises(13, period=10.4 * MICRO), 125.8 * MICRO + 10 * MICRO * numpy.arange(1, 14)))
    point = measure.measure_point(wave(tmp_path, square_wave(rises)))
    print(f"settled cycles before the last ten are left out: {point.frequency:.6g} Hz from {point.start / MICRO:.6g} us")
    assert point.start == pytest.approx(155.8 * MICRO)
    assert point.frequency == pytest.approx(100e3, rel=1e-9)


def test_glitch_inside_a_measured_cycle_fails(tmp_path):
    rows = square_wave(steady_rises(21), duty=0.5)
    glitch = numpy.array([[195.5 * MICRO, 0.6, 0.6, -100e-9, 0, 0], [195.6 * MICRO, 0.1, 0.6, -100e-9, 0, 0],
                          [195.7 * MICRO, 0.6, 0.6, -100e-9, 0, 0]])
    rows = numpy.vstack((rows, glitch))
    rows = rows[numpy.argsort(rows[:, 0], kind="stable")]
    with pytest.raises(BenchError, match="not settled"):
        measure.measure_point(wave(tmp_path, rows))
    print("a glitch that splits a cycle is refused")


# Pick the greatest and least

def points(frequencies, powers=None):
    powers = powers or [10e-9 * (index + 1) for index in range(len(frequencies))]
    return [measure.Point(0.2 * index, frequency, power, 0.5, 10, 0, 1)
            for index, (frequency, power) in enumerate(zip(frequencies, powers))]


@pytest.mark.parametrize("frequencies, fastest, slowest", [
    ([100e3, 200e3, 300e3, 400e3], 3, 0),
    ([400e3, 300e3, 200e3, 100e3], 0, 3),
    ([100e3, 400e3, 300e3, 200e3], 1, 0),
    ([300e3, 100e3, 400e3, 200e3], 2, 1),
])
def test_fmax_and_fmin_are_the_greatest_and_least(frequencies, fastest, slowest):
    figures = measure.summarise(points(frequencies))
    print(f"{frequencies}: {figures}")
    assert figures["fmax_khz"] == pytest.approx(frequencies[fastest] * 1e-3)
    assert figures["fmin_khz"] == pytest.approx(frequencies[slowest] * 1e-3)
    assert figures["ratio"] == pytest.approx(frequencies[fastest] / frequencies[slowest])
    assert figures["power_fmax_nw"] == pytest.approx(10 * (fastest + 1))


def test_tuning_without_a_required_control_point_fails():
    runs = points([100e3, 200e3, 300e3, 400e3])
    runs[2].vctrl = 0.5
    with pytest.raises(BenchError, match="no control point at 0.4 V"):
        measure.summarise(runs)
    print("a bench without 0.4 V is refused")


# Measure the delays of the ring

RAMP = 10e-9


def steps(edges, start):
    """Knots of a signal that starts at the given level and steps through VDD/2 exactly at each edge."""
    times, levels, level = [0.0], [start], start
    for edge in numpy.sort(edges):
        times += [edge - RAMP, edge, edge + RAMP]
        levels += [level, VDD / 2, VDD - level]
        level = VDD - level
    return numpy.array(times), numpy.array(levels)


def ring_rows(rise, fall, count=21, period=10 * MICRO, offset=2 * MICRO, early=None):
    """OUT of square_wave with n1 and n2 added, n2 rising rise after n1 falls and falling fall after n1 rises.

    n1 rises offset after each rise of OUT and stays high for half a period. The first early cycles take their delays
    the other way round. The rows end where OUT ends, so the last crossing of n1 may have no n2 crossing after it.
    """
    out = square_wave(steady_rises(count, period))
    first = steady_rises(count, period) + offset
    second = numpy.concatenate((first + fall, first + period / 2 + rise))
    if early:
        second = numpy.concatenate((first[:early] + rise, first[early:] + fall,
                                    first[:early] + period / 2 + fall, first[early:] + period / 2 + rise))
    knots = [(out[:, 0], out[:, 1]), steps(numpy.concatenate((first, first + period / 2)), 0.0), steps(second, VDD)]

    # Sample every signal at the knots of all
    # Each signal is linear between its own knots, so it crosses VDD/2 at the same times on the common grid.
    time = numpy.unique(numpy.concatenate([times for times, _ in knots]))
    time = time[time <= out[-1, 0]]
    rows = numpy.column_stack([time] + [numpy.interp(time, out[:, 0], out[:, column]) for column in range(1, 6)])
    rows[:, 2] = numpy.interp(time, [0, 100e-9], [0, VDD])
    return numpy.column_stack([rows] + [numpy.interp(time, times, levels) for times, levels in knots[1:]])


def ring_delays(tmp_path, rows):
    ring = wave(tmp_path, rows)
    return measure.measure_delays(ring, measure.measure_point(ring))


@pytest.mark.parametrize("offset", [2 * MICRO, 9.5 * MICRO])
def test_delay_ratio_of_known_delays(tmp_path, offset):
    delays = ring_delays(tmp_path, ring_rows(1.2 * MICRO, 0.8 * MICRO, offset=offset))
    print(f"n1 {offset / MICRO:g} us after OUT: rise {delays.rise / MICRO:.9g} us, fall {delays.fall / MICRO:.9g} us "
          f"over {delays.cycles} cycles")
    assert delays.rise == pytest.approx(1.2 * MICRO, rel=1e-9)
    assert delays.fall == pytest.approx(0.8 * MICRO, rel=1e-9)
    assert delays.rise / delays.fall == pytest.approx(1.5, rel=1e-9)
    assert delays.cycles == measure.MEASURE_CYCLES


def test_swapped_delays_give_the_inverse_ratio(tmp_path):
    ratios = []
    for rise, fall in ((1.2 * MICRO, 0.8 * MICRO), (0.8 * MICRO, 1.2 * MICRO)):
        delays = ring_delays(tmp_path, ring_rows(rise, fall))
        ratios.append(delays.rise / delays.fall)
    print(f"delay ratios {ratios[0]:.9g} and, with rise and fall swapped, {ratios[1]:.9g}")
    assert ratios[0] == pytest.approx(1.5, rel=1e-9)
    assert ratios[1] == pytest.approx(1 / 1.5, rel=1e-9)


def test_delay_ratio_counts_the_measured_cycles_only(tmp_path):
    delays = ring_delays(tmp_path, ring_rows(1.2 * MICRO, 0.8 * MICRO, early=10))
    print(f"the first 10 cycles swapped: ratio {delays.rise / delays.fall:.9g}")
    assert delays.rise / delays.fall == pytest.approx(1.5, rel=1e-9)


def dip_second(rows, time=162 * MICRO):
    """n2 down to 0 V and back within four ramps, inside its high time after the rise at 159.2 us."""
    times = time + RAMP * numpy.arange(5)
    added = numpy.column_stack([times] + [numpy.interp(times, rows[:, 0], rows[:, column]) for column in range(1, 8)])
    added[1:4, 7] = 0.0
    rows = rows[(rows[:, 0] < times[0]) | (rows[:, 0] > times[-1])]
    return numpy.vstack((rows, added))[numpy.argsort(numpy.concatenate((rows[:, 0], times)), kind="stable")]


def hold_second(rows):
    """n2 high through the cycle from 171 us, so it misses the fall at 173.8 us and the rise at 179.2 us."""
    rows[(rows[:, 0] >= 173.8 * MICRO - RAMP) & (rows[:, 0] <= 179.2 * MICRO + RAMP), 7] = VDD
    return rows


def flatten(column):
    def damage(rows):
        rows[:, column] = 0.1
        return rows
    return damage


@pytest.mark.parametrize("damage, message", [
    (flatten(6), "n1 has no falling crossing before the rising crossing of n2"),
    (flatten(7), "n2 has 0 rising crossings of 0.3 V in the 10 measured cycles"),
    (dip_second, "n2 has 11 rising crossings"),
    (lambda rows: hold_second(dip_second(rows)), "n2 crosses 0.3 V rising more than once after one crossing of n1"),
])
def test_ring_without_its_crossings_fails(tmp_path, damage, message):
    rows = damage(ring_rows(1.2 * MICRO, 0.8 * MICRO))
    with pytest.raises(BenchError, match=message):
        ring_delays(tmp_path, rows)
    print(f"refused: {message}")


# Refuse missing and garbled input

def good_rows():
    return square_wave(steady_rises(21))


def tuning_runs(folder, ring=None):
    """A tuning folder whose frequency rises with VCTRL, with the ring nodes in the run at 0.6 V."""
    runs = []
    for level in (0, 0.2, 0.4, 0.6):
        period = (10 - 10 * level) * MICRO
        rows = square_wave(steady_rises(21, period=period))
        if level == 0.6:
            rows = ring_rows(1.2 * MICRO, 0.8 * MICRO, period=period, offset=period / 4) if ring is None else ring
        runs.append((level, rows))
    write_runs(folder, "tuning", runs)


def test_whole_tuning_folder_gives_every_figure(tmp_path):
    tuning_runs(tmp_path)
    lines = measure.tuning(tmp_path)
    print("\n".join(lines))
    assert sum(line.startswith("duty_pct = ") for line in lines) == 4
    assert "ratio = 2.5" in lines
    assert "fmax_khz = 250" in lines
    assert [line for line in lines if line.startswith("delay_ratio = ")] == ["delay_ratio = 1.5"]


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "tuning_points.txt").unlink(), "is missing, so the deck did not finish"),
    (lambda folder: (folder / "tuning_1.txt").unlink(), "tuning_1.txt is missing"),
    (lambda folder: (folder / "tuning_points.txt").write_text(MANIFEST + "\n"), "names no control point"),
    (lambda folder: (folder / "tuning_points.txt").write_text("tuning_0.txt 0 5 4e-05\n"), "does not begin with"),
    (lambda folder: (folder / "tuning_points.txt").write_text(MANIFEST + "\ntuning_0.txt zero 5 4e-05\n"), "garbled line"),
    (lambda folder: (folder / "tuning_points.txt").write_text(MANIFEST + "\nnone 0.2 2 0.65536\n"), "does not oscillate"),
    (lambda folder: (folder / "tuning_points.txt").write_text(MANIFEST + "\ntuning_0.txt 0.1 5 4e-05\n"), "ran at VCTRL = 0 V"),
])
def test_damaged_tuning_folder_fails(tmp_path, damage, message):
    tuning_runs(tmp_path)
    damage(tmp_path)
    with pytest.raises(BenchError, match=message):
        measure.tuning(tmp_path)
    print(f"refused: {message}")


def ring_file(folder):
    return folder / "tuning_3.txt"


def drop_ring(folder, keep=0):
    """The run at 0.6 V written again with only the first keep of its two node columns."""
    lines = ring_file(folder).read_text().splitlines()
    ring_file(folder).write_text("\n".join(" ".join(line.split()[:6 + keep]) for line in lines) + "\n")


def spoil_node(folder, word):
    lines = ring_file(folder).read_text().splitlines()
    words = lines[40].split()
    words[7] = word
    lines[40] = " ".join(words)
    ring_file(folder).write_text("\n".join(lines) + "\n")


def move_ring_first(folder):
    lines = [line.split() for line in ring_file(folder).read_text().splitlines()]
    ring_file(folder).write_text("\n".join(" ".join(words[:2] + words[6:] + words[2:6]) for words in lines) + "\n")


def repeat_ring(folder):
    with (folder / "tuning_points.txt").open("a") as manifest:
        manifest.write("tuning_3.txt 0.6 5 4e-05\n")


@pytest.mark.parametrize("damage, message", [
    (drop_ring, "tuning_3.txt has no column v\\(xdut.n1\\) or v\\(xdut.n2\\), so the delays"),
    (lambda folder: drop_ring(folder, keep=1), "tuning_3.txt has no column v\\(xdut.n2\\), so the delays"),
    (lambda folder: spoil_node(folder, "0.3x"), "tuning_3.txt is garbled"),
    (lambda folder: spoil_node(folder, "nan"), "tuning_3.txt holds a value that is not a finite number"),
    (move_ring_first, "tuning_3.txt has the columns time v\\(out\\) v\\(xdut.n1\\)"),
    (repeat_ring, "ran 2 control points at 0.6 V, not one"),
])
def test_tuning_folder_without_the_ring_nodes_fails(tmp_path, damage, message):
    tuning_runs(tmp_path)
    damage(tmp_path)
    with pytest.raises(BenchError, match=message):
        measure.tuning(tmp_path)
    print(f"refused: {message}")


def cut_line(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40] + [lines[40][:30]]) + "\n")


def cut_rows(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:31]) + "\n")


def swap_columns(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(["time v(vdd) v(out) i(vsupply) v(vctrl) i(vcontrol)"] + lines[1:]) + "\n")


def drop_control(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:4]) for line in lines) + "\n")


def put_nan(path):
    lines = path.read_text().splitlines()
    words = lines[40].split()
    words[3] = "nan"
    lines[40] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def put_word(path):
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.write_text(""), "columns none"),
    (lambda path: path.write_text(COLUMNS + "\n0 0 0 0 0 0\n1e-6 0 0.6 0 0 0\n"), "too few for a waveform"),
    (cut_line, "garbled"),
    (cut_rows, "has 5 rising edges"),
    (swap_columns, "not time, v\\(out\\)"),
    (drop_control, "hold v\\(vdd\\) and v\\(vctrl\\)"),
    (put_nan, "not a finite number"),
    (put_word, "garbled"),
])
def test_damaged_waveform_fails(tmp_path, damage, message):
    path = write_wave(tmp_path / "wave.txt", good_rows())
    damage(path)
    with pytest.raises(BenchError, match=message):
        measure.measure_point(measure.read_waveform(path))
    print(f"refused: {message}")


def test_waveform_without_the_supply_ramp_fails(tmp_path):
    rows = good_rows()
    rows[:, 2] = VDD
    with pytest.raises(BenchError, match="not from 0 V up"):
        measure.read_waveform(write_wave(tmp_path / "wave.txt", rows))
    print("a supply that starts at VDD is refused")


def test_waveform_with_time_running_back_fails(tmp_path):
    rows = good_rows()
    rows[[30, 31]] = rows[[31, 30]]
    with pytest.raises(BenchError, match="time rising"):
        measure.read_waveform(write_wave(tmp_path / "wave.txt", rows))
    print("time that runs back is refused")


def test_repeated_last_time_point_is_read(tmp_path):
    rows = numpy.vstack((good_rows(), good_rows()[-1:]))
    point = measure.measure_point(measure.read_waveform(write_wave(tmp_path / "wave.txt", rows)))
    print(f"a repeated stop time is dropped: {point.frequency:.6g} Hz")
    assert point.frequency == pytest.approx(100e3, rel=1e-9)


def test_waveform_with_too_few_edges_fails(tmp_path):
    with pytest.raises(BenchError, match="has 4 rising edges"):
        measure.measure_point(wave(tmp_path, square_wave(steady_rises(4))))
    print("four rising edges are too few")


def test_flat_output_fails(tmp_path):
    rows = good_rows()
    rows[:, 1] = 0.1
    with pytest.raises(BenchError, match="has 0 rising edges"):
        measure.count_startup(wave(tmp_path, rows))
    print("a flat OUT is refused")


# Run the command line

def run_measure(*words, folder=None, settings=None):
    environment = os.environ | ({"SIGNOFF_DIR": str(folder)} if folder else {}) | (settings or {})
    return subprocess.run([sys.executable, "-m", "furlong.measure", *words], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_figures_from_signoff_dir(tmp_path):
    write_runs(tmp_path, "startup", [(0.6, square_wave(startup_rises(10 * MICRO)))])
    done = run_measure("startup", folder=tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert "cycles = 3" in done.stdout.splitlines()


def test_command_fails_with_a_message(tmp_path):
    done = run_measure("tuning", str(tmp_path))
    print(done.stderr)
    assert done.returncode == 1
    assert "tuning_points.txt is missing" in done.stderr
    assert "= " not in done.stdout


def test_command_prints_no_figure_without_the_ring_nodes(tmp_path):
    tuning_runs(tmp_path, ring=square_wave(steady_rises(21, period=4 * MICRO)))
    done = run_measure("tuning", str(tmp_path))
    print(done.stderr)
    assert done.returncode == 1
    assert "has no column v(xdut.n1) or v(xdut.n2)" in done.stderr
    assert done.stdout == ""


def test_command_refuses_an_unknown_bench(tmp_path):
    done = run_measure("noise", str(tmp_path))
    print(done.stderr)
    assert done.returncode == 2
    assert "usage" in done.stderr


# Compare the prediction

SIGNOFF_SETTINGS = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "0.6", "SIGNOFF_TEMP": "27",
                    "SIGNOFF_CLOAD": "1e-14"}


def write_sizing(path, points=((0.15, 88.0),), corner="tt", temperature=27.0, load_ff=10.0):
    """A sizing file that holds only a prediction block, of (vctrl, frequency_khz) points."""
    prediction = {"corner": corner, "temperature": temperature, "load_ff": load_ff,
                  "points": [{"vctrl": vctrl, "frequency_khz": frequency} for vctrl, frequency in points]}
    path.write_text(json.dumps({"prediction": prediction}, indent=1) + "\n")
    return path


def write_predict_run(folder, frequency=100e3, vctrl=0.15):
    """The waveform and list of runs that the prediction deck leaves, for a square wave of this frequency."""
    write_wave(folder / "predict.txt", square_wave(steady_rises(21, period=1 / frequency), vctrl=vctrl))
    (folder / "predict_points.txt").write_text(f"{MANIFEST}\npredict.txt {vctrl:g} 6 4e-05\n")


def figures(text):
    """The figures of printed lines, by name, each printed once."""
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            assert name not in found, f"{name} is printed twice"
            found[name] = float(value)
    return found


def test_prediction_error_by_hand(tmp_path):
    write_predict_run(tmp_path, frequency=100e3, vctrl=0.15)
    done = run_measure("predict", "--sizing", str(CASES / "prediction_tt27.json"), folder=tmp_path, settings=SIGNOFF_SETTINGS)
    print(done.stdout)
    assert done.returncode == 0, done.stderr

    # Compare with the hand calculation
    # The case predicts 88 kHz at 0.15 V, and 100 (88 - 100) / 100 = -12 %.
    found = figures(done.stdout)
    assert list(found) == ["predicted_khz", "measured_khz", "signed_error_pct", "error_pct"]
    assert found["predicted_khz"] == pytest.approx(88, rel=1e-6)
    assert found["measured_khz"] == pytest.approx(100, rel=1e-6)
    assert found["signed_error_pct"] == pytest.approx(-12, rel=1e-6)
    assert found["error_pct"] == pytest.approx(12, rel=1e-6)
    assert " = " not in done.stdout.splitlines()[0]


@pytest.mark.parametrize("factor", [1.2501, 1.2499])
def test_prediction_error_either_side_of_the_limit(tmp_path, factor):
    write_predict_run(tmp_path)
    sizing = write_sizing(tmp_path / "sizing.json", points=[(0.15, 100 * factor)])
    found = figures("\n".join(measure.predict(tmp_path, sizing, environment=SIGNOFF_SETTINGS)))
    print(f"prediction {factor} times the measurement: error_pct = {found['error_pct']:.6g} against {PREDICTION_LIMIT}")
    assert found["error_pct"] == pytest.approx(100 * (factor - 1), rel=1e-6)
    assert (found["error_pct"] > PREDICTION_LIMIT) == (factor > 1.25)


def test_prediction_above_and_below_give_opposite_signs(tmp_path):
    write_predict_run(tmp_path)
    errors = {}
    for factor in (1.2, 0.8):
        sizing = write_sizing(tmp_path / f"sizing_{factor}.json", points=[(0.15, 100 * factor)])
        found = figures("\n".join(measure.predict(tmp_path, sizing, environment={})))
        print(f"prediction {factor} times the measurement: signed {found['signed_error_pct']:.6g} %, error {found['error_pct']:.6g} %")
        errors[factor] = found
    assert errors[1.2]["error_pct"] == pytest.approx(20, rel=1e-6)
    assert errors[0.8]["error_pct"] == pytest.approx(20, rel=1e-6)
    assert errors[1.2]["signed_error_pct"] == pytest.approx(20, rel=1e-6)
    assert errors[0.8]["signed_error_pct"] == pytest.approx(-20, rel=1e-6)


def test_committed_sizing_file_predicts_every_control_point_of_the_row():
    row = next(row for row in LIMITS["spec"] if row["name"] == "prediction")
    for vctrl in row["at"]["vctrl"]:
        prediction = measure.read_prediction(ROOT / measure.SIZING, vctrl)
        print(f"{measure.SIZING} predicts {prediction.frequency * 1e-3:.5g} kHz at VCTRL = {vctrl:g} V")
        assert prediction.load_ff * 1e-15 == pytest.approx(row["at"]["cload"], rel=1e-6)


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "sizing.json: no such sizing file"),
    (lambda path: path.write_text((CASES / "prediction_garbled.json").read_text()), "not a JSON file"),
    (lambda path: path.write_text("[88.0]\n"), "not a sizing file"),
    (lambda path: path.write_text(json.dumps({"block": "vco"})), "holds no prediction with points"),
    (lambda path: write_sizing(path, points=[]), "holds no prediction with points"),
    (lambda path: write_sizing(path, points=[(0.0, 88.0), (0.3, 88.0)]), "no frequency at VCTRL = 0.15 V"),
    (lambda path: write_sizing(path, points=[(0.15, 88.0), (0.15, 90.0)]), "2 frequencies at VCTRL = 0.15 V"),
    (lambda path: write_sizing(path, corner="ff"), "at corner ff and 27.0 C, not at tt and 27 C"),
    (lambda path: write_sizing(path, temperature=85.0), "at corner tt and 85.0 C, not at tt and 27 C"),
    (lambda path: write_sizing(path, load_ff="10f"), "not a positive number of fF"),
    (lambda path: write_sizing(path, points=[(0.15, 0.0)]), "predicts 0.0 kHz"),
    (lambda path: write_sizing(path, points=[(0.15, -88.0)]), "predicts -88.0 kHz"),
    (lambda path: write_sizing(path, points=[(0.15, float("nan"))]), "predicts nan kHz"),
    (lambda path: write_sizing(path, points=[(0.15, "88")]), "predicts 88 kHz"),
    (lambda path: write_sizing(path, points=[("0.15", 88.0)]), "without a number for vctrl"),
])
def test_unusable_sizing_file_fails(tmp_path, damage, message):
    write_predict_run(tmp_path)
    sizing = write_sizing(tmp_path / "sizing.json")
    damage(sizing)
    with pytest.raises(BenchError, match=message):
        measure.predict(tmp_path, sizing, environment={})
    print(f"refused: {message}")


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_PROCESS": "ff"}, "at process ff, but"),
    ({"SIGNOFF_TEMP": "85"}, "at 85 C, but"),
    ({"SIGNOFF_TEMP": "-40.0"}, "at -40 C, but"),
    ({"SIGNOFF_CLOAD": "2e-14"}, "drives 20 fF, but"),
    ({"SIGNOFF_CLOAD": "10f"}, "SIGNOFF_CLOAD is '10f', not a number"),
    ({"SIGNOFF_TEMP": "nan"}, "SIGNOFF_TEMP is 'nan', not a number"),
])
def test_run_at_other_conditions_than_the_prediction_fails(tmp_path, change, message):
    write_predict_run(tmp_path)
    with pytest.raises(BenchError, match=message):
        measure.predict(tmp_path, CASES / "prediction_tt27.json", environment=SIGNOFF_SETTINGS | change)
    print(f"refused: {message}")


def test_run_at_the_conditions_of_the_prediction_is_measured(tmp_path):
    write_predict_run(tmp_path)
    settings = SIGNOFF_SETTINGS | {"SIGNOFF_TEMP": "27.0", "SIGNOFF_CLOAD": "10e-15", "SIGNOFF_VCTRL": "0.15"}
    lines = measure.predict(tmp_path, CASES / "prediction_tt27.json", environment=settings)
    print("\n".join(lines))
    assert figures("\n".join(lines))["error_pct"] == pytest.approx(12, rel=1e-6)


def two_runs(folder):
    write_wave(folder / "predict_1.txt", square_wave(steady_rises(21), vctrl=0.3))
    with (folder / "predict_points.txt").open("a") as manifest:
        manifest.write("predict_1.txt 0.3 6 4e-05\n")


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "predict_points.txt").unlink(), "predict_points.txt is missing, so the deck did not finish"),
    (lambda folder: (folder / "predict.txt").unlink(), "predict.txt is missing"),
    (lambda folder: cut_line(folder / "predict.txt"), "predict.txt is garbled"),
    (lambda folder: put_nan(folder / "predict.txt"), "not a finite number"),
    (lambda folder: (folder / "predict_points.txt").write_text(MANIFEST + "\n"), "names no control point"),
    (lambda folder: (folder / "predict_points.txt").write_text(MANIFEST + "\nnone 0.15 2 0.65536\n"), "does not oscillate"),
    (two_runs, "lists 2 runs, not one"),
])
def test_damaged_prediction_run_fails(tmp_path, damage, message):
    write_predict_run(tmp_path)
    damage(tmp_path)
    with pytest.raises(BenchError, match=message):
        measure.predict(tmp_path, CASES / "prediction_tt27.json", environment={})
    print(f"refused: {message}")


@pytest.mark.parametrize("sizing, settings, run, message", [
    ("absent.json", {}, True, "absent.json: no such sizing file"),
    ("prediction_garbled.json", {}, True, "not a JSON file"),
    ("prediction_tt27.json", {"SIGNOFF_PROCESS": "ff"}, True, "at process ff"),
    ("prediction_tt27.json", {}, False, "predict_points.txt is missing"),
])
def test_prediction_command_fails_without_a_figure(tmp_path, sizing, settings, run, message):
    if run:
        write_predict_run(tmp_path)
    done = run_measure("predict", str(tmp_path), "--sizing", str(CASES / sizing), settings=settings)
    print(done.stderr)
    assert done.returncode == 1
    assert message in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
    assert done.stdout == ""


def test_sizing_option_serves_the_predict_bench_only(tmp_path):
    done = run_measure("tuning", str(tmp_path), "--sizing", str(CASES / "prediction_tt27.json"))
    print(done.stderr)
    assert done.returncode == 2
    assert "predict bench only" in done.stderr


# Run the benches in ngspice

def run_bench(folder, deck, *parameters):
    """Run a bench deck on the stand-in block, with the settings that signoff gives ngspice."""
    title, body = (ROOT / "benches" / deck).read_text().split("\n", 1)
    body = body.rstrip()
    assert body.endswith(".end")
    lines = [title, f'.include "{CASES / "vco_standin.spice"}"', body[:-len(".end")],
             *(f".param {parameter}" for parameter in parameters), ".end"]
    (folder / deck).write_text("\n".join(lines) + "\n")
    for include in ("probe.sp", "point.sp", "tuning_control.sp"):
        (folder / include).write_text((ROOT / "benches" / include).read_text())
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    print(f"running {deck} in ngspice in {folder}")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout[-3000:]
    assert "rror" not in done.stdout, done.stdout[-3000:]


def test_tuning_bench_on_the_stand_in(tmp_path):
    run_bench(tmp_path, "tuning.sp")
    lines = measure.tuning(tmp_path)
    print("\n".join(lines))
    figures = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    assert len(figures["duty_pct"]) >= 4
    assert figures["duty_pct"] == pytest.approx([40] * len(figures["duty_pct"]), abs=0.05)
    assert figures["fmax_khz"] == pytest.approx([140], rel=1e-3)
    assert figures["fmin_khz"] == pytest.approx([100], rel=1e-3)
    assert figures["ratio"] == pytest.approx([1.4], rel=1e-3)
    assert figures["power_fmax_nw"] == pytest.approx([0.6 ** 2 / 6e6 * 1e9 + 0.4 ** 2 / 100e6 * 1e9], rel=1e-3)

    # Check the ring nodes of the last point
    # The stand-in's n2 rises 0.12 of a period after n1 falls and falls 0.08 after n1 rises.
    assert figures["delay_ratio"] == pytest.approx([1.5], rel=1e-3)
    headers = [path.read_text().split("\n", 1)[0].split() for path in sorted(tmp_path.glob("tuning_[0-9].txt"))]
    print(f"{len(headers)} waveform files, the last with the columns {' '.join(headers[-1])}")
    assert headers[-1] == RING_COLUMNS.split()
    assert all(header == COLUMNS.split() for header in headers[:-1])


@pytest.mark.parametrize("deck, cell", [("conventional.sp", "vco_conventional"), ("dtmos.sp", "vco_dtmos")])
def test_variant_decks_are_the_tuning_deck_on_their_cell(deck, cell):
    tuning = (ROOT / "benches/tuning.sp").read_text().splitlines()
    variant = (ROOT / "benches" / deck).read_text().splitlines()
    differ = [(old, new) for old, new in zip(tuning, variant) if old != new]
    print(differ)
    assert len(variant) == len(tuning)
    assert differ[1:] == [("Xdut VDD 0 VCTRL OUT vco", f"Xdut VDD 0 VCTRL OUT {cell}")]
    assert differ[0][0] == tuning[0]


def test_startup_bench_on_the_stand_in(tmp_path):
    run_bench(tmp_path, "startup.sp", "vctrl=0", "standin_delay=107.5e-6")
    lines = measure.startup(tmp_path)
    print("\n".join(lines))
    assert lines[-1].startswith("cycles = ")
    assert float(lines[-1].split(" = ")[1]) == pytest.approx(11.05, abs=0.01)


def test_predict_bench_on_the_stand_in(tmp_path):
    # The stand-in runs at 100 kHz (1 + 2 VCTRL - 2.5 VCTRL^2), which is 137.5 kHz at 0.3 V.
    factor = 1.1
    run_bench(tmp_path, "predict.sp", "vctrl=0.3")
    sizing = write_sizing(tmp_path / "sizing.json", points=[(0.0, 100.0), (0.3, 137.5 * factor), (0.6, 130.0)])
    done = run_measure("predict", "--sizing", str(sizing), folder=tmp_path, settings=SIGNOFF_SETTINGS | {"SIGNOFF_VCTRL": "0.3"})
    print(done.stdout)
    assert done.returncode == 0, done.stderr

    # Hold the error to the factor
    # The frequency of the deck is good to 0.1 %, as in the tuning bench, so the error is good to 0.11 points.
    found = figures(done.stdout)
    assert found["measured_khz"] == pytest.approx(137.5, rel=1e-3)
    assert found["predicted_khz"] == pytest.approx(137.5 * factor, rel=1e-6)
    assert found["signed_error_pct"] == pytest.approx(100 * (factor - 1), abs=100 * factor * 1e-3)
    assert found["error_pct"] == pytest.approx(100 * (factor - 1), abs=100 * factor * 1e-3)
