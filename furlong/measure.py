"""Bench figures of the ring VCO"""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .sizing import finite_number, read_json

PERIOD_TOLERANCE = 0.05
SWING_FRACTION = 0.90
MEASURE_CYCLES = 10
LEAST_CYCLES = 5
STEADY_CYCLES = 10
REQUIRED_CONTROL = (0.0, 0.2, 0.4, 0.6)
CONTROL_MATCH = 1e-6
MANIFEST_HEADER = ["file", "vctrl", "probe_edges", "probe_window"]
SIZING = "design/vco/sizing.json"
PREDICTION_CORNER = "tt"
PREDICTION_TEMPERATURE = 27.0
TEMPERATURE_MATCH = 1e-6
LOAD_MATCH = 1e-6
NODE_PREFIX = "v(xdut."
RING_NODES = ("v(xdut.n1)", "v(xdut.n2)")
DELAY_CONTROL = 0.6


class BenchError(Exception):
    pass


@dataclass
class Waveform:
    path: Path
    time: numpy.ndarray
    out: numpy.ndarray
    sources: list
    vdd: float
    vctrl: float
    nodes: dict = field(default_factory=dict)


@dataclass
class Entry:
    file: str
    vctrl: float
    probe_edges: float
    probe_window: float


@dataclass
class Point:
    vctrl: float
    frequency: float
    power: float
    duty: float
    cycles: int
    start: float
    end: float


@dataclass
class Startup:
    vctrl: float
    cycles: float
    period: float
    edge: int
    edge_time: float
    edges: int


@dataclass
class Delays:
    vctrl: float
    rise: float
    fall: float
    cycles: int


@dataclass
class Prediction:
    path: Path
    corner: str
    temperature: float
    load_ff: float
    frequency: float


def read_manifest(path):
    """The entries of a bench's list of runs, one for each control point."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing, so the deck did not finish")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0] != MANIFEST_HEADER:
        raise BenchError(f"{path} does not begin with the line '{' '.join(MANIFEST_HEADER)}'")
    entries = []
    for row in rows[1:]:
        try:
            if len(row) != len(MANIFEST_HEADER):
                raise ValueError
            entries.append(Entry(row[0], *(float(word) for word in row[1:])))
        except ValueError:
            raise BenchError(f"{path} has a garbled line: {' '.join(row)}") from None
    if not entries:
        raise BenchError(f"{path} names no control point")
    return entries


def read_waveform(path):
    """A wrdata file of time, v(out), the voltage and current of each source, and then any nodes inside the block."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []

    # Split the sources from the nodes
    nodes = len(names)
    while nodes > 2 and names[nodes - 1].startswith(NODE_PREFIX):
        nodes -= 1
    voltages, currents = names[2:nodes:2], names[3:nodes:2]
    if (names[:2] != ["time", "v(out)"] or not {"v(vdd)", "v(vctrl)"} <= set(voltages) or len(voltages) != len(currents)
            or not all(name.startswith("v(") for name in voltages) or not all(name.startswith("i(") for name in currents)
            or len(set(names)) != len(names)):
        raise BenchError(f"{path} has the columns {' '.join(names) or 'none'}, "
                         f"not time, v(out), pairs of v() and i() that hold v(vdd) and v(vctrl), then any nodes {NODE_PREFIX}NAME)")
    if len(lines) < 4:
        raise BenchError(f"{path} holds {max(len(lines) - 1, 0)} rows, too few for a waveform")
    try:
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from None
    if data.shape[1] != len(names):
        raise BenchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, against {len(names)} names")
    if not numpy.all(numpy.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not a finite number")

    # Drop repeated time points
    # ngspice may write the stop time twice, and a repeated time would divide by zero later.
    steps = numpy.diff(data[:, 0])
    if data[0, 0] != 0 or numpy.any(steps < 0):
        raise BenchError(f"{path} does not start at t = 0 with time rising")
    data = data[numpy.concatenate((steps > 0, [True]))]
    time = data[:, 0]
    if len(time) < 3:
        raise BenchError(f"{path} holds {len(time)} distinct time points")
    sources = [(data[:, column], data[:, column + 1]) for column in range(2, nodes, 2)]
    supply = data[:, names.index("v(vdd)")]
    if abs(supply[0]) > 1e-9 or supply[-1] <= 0:
        raise BenchError(f"{path}: the supply goes from {supply[0]:g} V to {supply[-1]:g} V, not from 0 V up")
    control = data[:, names.index("v(vctrl)")]
    if numpy.ptp(control) > CONTROL_MATCH:
        raise BenchError(f"{path}: VCTRL moves by {numpy.ptp(control):g} V during the run")
    return Waveform(path, time, data[:, 1], sources, float(supply[-1]), float(control[0]),
                    {name: data[:, column] for column, name in enumerate(names) if column >= nodes})


def read_runs(folder, manifest):
    """The waveform of each control point that the manifest lists."""
    folder = Path(folder)
    waves = []
    for entry in read_manifest(folder / manifest):
        if entry.file == "none":
            raise BenchError(f"at VCTRL = {entry.vctrl:g} V the probe saw {entry.probe_edges:g} rising edges in "
                             f"{entry.probe_window:g} s, so OUT does not oscillate")
        wave = read_waveform(folder / entry.file)
        if abs(wave.vctrl - entry.vctrl) > CONTROL_MATCH:
            raise BenchError(f"{wave.path} ran at VCTRL = {wave.vctrl:g} V, but {manifest} says {entry.vctrl:g} V")
        waves.append(wave)
    return waves


def crossings(time, values, level, rising=True):
    """The times at which the values cross the level, interpolated between samples."""
    below = values < level
    index = numpy.nonzero((below[:-1] & ~below[1:]) if rising else (~below[:-1] & below[1:]))[0]
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def swings(wave, edges):
    """The swing of OUT between each pair of successive edges."""
    index = numpy.searchsorted(wave.time, edges)
    return numpy.array([numpy.ptp(wave.out[first:last]) if last > first else 0.0 for first, last in zip(index[:-1], index[1:])])


def settled_edge(edges, heights, period, vdd):
    """The first edge after which every period is near the steady one and every swing is full, or None."""
    periods = numpy.diff(edges)
    good = (numpy.abs(periods - period) <= PERIOD_TOLERANCE * period) & (heights > SWING_FRACTION * vdd)
    if good.size == 0 or not good[-1]:
        return None
    bad = numpy.nonzero(~good)[0]
    return int(bad[-1]) + 1 if bad.size else 0


def mean_over(time, values, start, end):
    """The time average of sampled values from start to end, by the trapezoidal rule."""
    inside = (time > start) & (time < end)
    times = numpy.concatenate(([start], time[inside], [end]))
    samples = numpy.concatenate(([numpy.interp(start, time, values)], values[inside], [numpy.interp(end, time, values)]))
    return float(numpy.sum((samples[1:] + samples[:-1]) * numpy.diff(times)) / 2 / (end - start))


def rising_edges(wave, needed):
    edges = crossings(wave.time, wave.out, wave.vdd / 2)
    if len(edges) < needed:
        raise BenchError(f"{wave.path} has {len(edges)} rising edges of OUT at {wave.vdd / 2:g} V, and {needed} are needed")
    return edges


def measure_point(wave):
    """Frequency, power and duty cycle over the last whole cycles of one control point."""
    edges = rising_edges(wave, LEAST_CYCLES + 1)
    steady = float(numpy.mean(numpy.diff(edges)[-LEAST_CYCLES:]))
    settled = settled_edge(edges, swings(wave, edges), steady, wave.vdd)
    if settled is None:
        raise BenchError(f"{wave.path}: OUT has not settled by the end of the run")

    # Pick the measured cycles
    first = max(settled, len(edges) - 1 - MEASURE_CYCLES)
    cycles = len(edges) - 1 - first
    if cycles < LEAST_CYCLES:
        raise BenchError(f"{wave.path} has {cycles} whole cycles after the start-up settled, and {LEAST_CYCLES} are needed")
    start, end = float(edges[first]), float(edges[-1])

    # Add up the high times
    # Rises and falls of one level alternate, so the first fall after each rise ends its high time.
    falls = crossings(wave.time, wave.out, wave.vdd / 2, rising=False)
    rises = edges[first:-1]
    high = float(numpy.sum(falls[numpy.searchsorted(falls, rises)] - rises))

    # Average the power of every source
    delivered = sum(voltage * current for voltage, current in wave.sources)
    power = -mean_over(wave.time, delivered, start, end)
    if power <= 0:
        raise BenchError(f"{wave.path}: the block takes {power:g} W, so a source's current has the wrong sense")
    return Point(wave.vctrl, cycles / (end - start), power, high / (end - start), cycles, start, end)


def stage_delays(wave, point, rising):
    """The delays from n1's crossings of VDD/2 to n2's next crossings the other way, for n2's rises or falls."""
    half = wave.vdd / 2
    starts = crossings(wave.time, wave.nodes[RING_NODES[0]], half, rising=not rising)
    ends = crossings(wave.time, wave.nodes[RING_NODES[1]], half, rising=rising)
    edge = "rising" if rising else "falling"

    # Take the crossings of n2 within the measured cycles
    # A delay belongs to the cycle in which n2 crosses, so the n1 crossing that starts the first one may lie before it.
    inside = numpy.nonzero((ends > point.start) & (ends <= point.end))[0]
    if len(inside) != point.cycles:
        raise BenchError(f"{wave.path}: n2 has {len(inside)} {edge} crossings of {half:g} V in the "
                         f"{point.cycles} measured cycles from {point.start:.6g} s, and needs one in each")

    # Pair each with the n1 crossing before it
    causes = numpy.searchsorted(starts, ends[inside]) - 1
    if causes[0] < 0:
        raise BenchError(f"{wave.path}: n1 has no {'falling' if rising else 'rising'} crossing before the {edge} crossing "
                         f"of n2 at {ends[inside[0]]:.6g} s")
    if numpy.any(numpy.searchsorted(ends, starts[causes], side="right") != inside):
        raise BenchError(f"{wave.path}: n2 crosses {half:g} V {edge} more than once after one crossing of n1 "
                         "in the measured cycles")
    return ends[inside] - starts[causes]


def measure_delays(wave, point):
    """Mean rise and fall delay of n2 after n1 over the measured cycles of one control point."""
    missing = [name for name in RING_NODES if name not in wave.nodes]
    if missing:
        raise BenchError(f"{wave.path} has no column {' or '.join(missing)}, so the delays of the ring can't be measured")
    rise = float(numpy.mean(stage_delays(wave, point, rising=True)))
    fall = float(numpy.mean(stage_delays(wave, point, rising=False)))
    return Delays(wave.vctrl, rise, fall, point.cycles)


def summarise(points):
    """fmax, fmin, their ratio and the power at fmax, over the control points run."""
    missing = [level for level in REQUIRED_CONTROL if not any(abs(point.vctrl - level) <= CONTROL_MATCH for point in points)]
    if missing:
        raise BenchError(f"the bench ran no control point at {', '.join(f'{level:g}' for level in missing)} V")
    fastest = max(points, key=lambda point: point.frequency)
    slowest = min(points, key=lambda point: point.frequency)
    return {
        "ratio": fastest.frequency / slowest.frequency,
        "power_fmax_nw": fastest.power * 1e9,
        "fmax_khz": fastest.frequency * 1e-3,
        "fmin_khz": slowest.frequency * 1e-3,
    }


def tuning(folder):
    """The printed lines of the tuning bench."""
    waves = read_runs(folder, "tuning_points.txt")
    points = [measure_point(wave) for wave in waves]
    lines = []
    for point in points:
        lines.append(f"VCTRL {point.vctrl:.3f} V gives {point.frequency * 1e-3:.5g} kHz and {point.power * 1e9:.4g} nW "
                     f"over {point.cycles} cycles from {point.start:.4g} s")
        lines.append(f"duty_pct = {point.duty * 100:.6g}")
    lines += [f"{name} = {value:.6g}" for name, value in summarise(points).items()]

    # Measure the ring at 0.6 V
    runs = [(wave, point) for wave, point in zip(waves, points) if abs(point.vctrl - DELAY_CONTROL) <= CONTROL_MATCH]
    if len(runs) != 1:
        raise BenchError(f"the bench ran {len(runs)} control points at {DELAY_CONTROL:g} V, not one")
    delays = measure_delays(*runs[0])
    lines.append(f"VCTRL {delays.vctrl:.3f} V gives n2 a rise delay of {delays.rise:.4g} s and a fall delay of "
                 f"{delays.fall:.4g} s after n1 over {delays.cycles} cycles")
    lines.append(f"delay_ratio = {delays.rise / delays.fall:.6g}")
    return lines


def count_startup(wave):
    """Steady periods from the start of the supply ramp to the edge after which OUT stays steady."""
    edges = rising_edges(wave, STEADY_CYCLES + 2)
    steady = float(numpy.mean(numpy.diff(edges)[-STEADY_CYCLES:]))
    settled = settled_edge(edges, swings(wave, edges), steady, wave.vdd)
    if settled is None or settled > len(edges) - 1 - STEADY_CYCLES:
        raise BenchError(f"{wave.path}: OUT had not settled {STEADY_CYCLES} cycles before the end of the run at {wave.time[-1]:g} s")
    cycles = float(edges[settled]) / steady
    if not cycles >= 0:
        raise BenchError(f"{wave.path}: the settled edge lies before the supply ramp")
    return Startup(wave.vctrl, cycles, steady, settled, float(edges[settled]), len(edges))


def startup(folder):
    """The printed lines of the start-up bench."""
    waves = read_runs(folder, "startup_points.txt")
    if len(waves) != 1:
        raise BenchError(f"startup_points.txt lists {len(waves)} runs, not one")
    count = count_startup(waves[0])
    return [f"VCTRL {count.vctrl:.3f} V settles at rising edge {count.edge + 1} of {count.edges}, at {count.edge_time:.4g} s, "
            f"with a steady period of {count.period:.4g} s",
            f"cycles = {count.cycles:.6g}"]


def read_prediction(path, vctrl):
    """The frequency that the committed sizing file predicts at this VCTRL, and the conditions it holds for."""
    path = Path(path)
    prediction = read_json(path, "sizing", BenchError).get("prediction")
    points = prediction.get("points") if isinstance(prediction, dict) else None
    if not isinstance(points, list) or not points:
        raise BenchError(f"{path} holds no prediction with points")

    # Check the conditions of the prediction
    corner, temperature, load = (prediction.get(key) for key in ("corner", "temperature", "load_ff"))
    if (corner != PREDICTION_CORNER or not finite_number(temperature)
            or abs(temperature - PREDICTION_TEMPERATURE) > TEMPERATURE_MATCH):
        raise BenchError(f"{path} predicts at corner {corner} and {temperature} C, "
                         f"not at {PREDICTION_CORNER} and {PREDICTION_TEMPERATURE:g} C")
    if not finite_number(load) or load <= 0:
        raise BenchError(f"{path} gives the load of its prediction as {load}, not a positive number of fF")

    # Find the point at this VCTRL
    if not all(isinstance(point, dict) and finite_number(point.get("vctrl")) for point in points):
        raise BenchError(f"{path} has a prediction point without a number for vctrl")
    matches = [point for point in points if abs(point["vctrl"] - vctrl) <= CONTROL_MATCH]
    if not matches:
        raise BenchError(f"{path} predicts no frequency at VCTRL = {vctrl:g} V")
    if len(matches) > 1:
        raise BenchError(f"{path} predicts {len(matches)} frequencies at VCTRL = {vctrl:g} V")
    frequency = matches[0].get("frequency_khz")
    if not finite_number(frequency) or frequency <= 0:
        raise BenchError(f"{path} predicts {frequency} kHz at VCTRL = {vctrl:g} V, not a positive number")
    return Prediction(path, corner, float(temperature), float(load), frequency * 1e3)


def environment_number(environment, name):
    """The number that signoff set in the environment, or None where it set nothing."""
    if name not in environment:
        return None
    try:
        value = float(environment[name])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise BenchError(f"{name} is '{environment[name]}', not a number")
    return value


def check_conditions(prediction, environment):
    """Refuse a run at another process, temperature or load than the prediction."""
    process = environment.get("SIGNOFF_PROCESS")
    if process is not None and process != prediction.corner:
        raise BenchError(f"the run is at process {process}, but {prediction.path} predicts at {prediction.corner}")
    temperature = environment_number(environment, "SIGNOFF_TEMP")
    if temperature is not None and abs(temperature - prediction.temperature) > TEMPERATURE_MATCH:
        raise BenchError(f"the run is at {temperature:g} C, but {prediction.path} predicts at {prediction.temperature:g} C")
    load = environment_number(environment, "SIGNOFF_CLOAD")
    if load is not None and abs(load * 1e15 - prediction.load_ff) > LOAD_MATCH * prediction.load_ff:
        raise BenchError(f"the run drives {load * 1e15:g} fF, but {prediction.path} predicts into {prediction.load_ff:g} fF")


def predict(folder, sizing=SIZING, environment=None):
    """The printed lines of the prediction bench."""
    waves = read_runs(folder, "predict_points.txt")
    if len(waves) != 1:
        raise BenchError(f"predict_points.txt lists {len(waves)} runs, not one")
    point = measure_point(waves[0])
    prediction = read_prediction(sizing, point.vctrl)
    check_conditions(prediction, os.environ if environment is None else environment)
    signed = 100 * (prediction.frequency - point.frequency) / point.frequency
    return [f"VCTRL {point.vctrl:.3f} V at {prediction.corner} and {prediction.temperature:g} C into {prediction.load_ff:g} fF "
            f"compares the frequency in {prediction.path} with OUT over {point.cycles} cycles from {point.start:.4g} s",
            f"predicted_khz = {prediction.frequency * 1e-3:.6g}",
            f"measured_khz = {point.frequency * 1e-3:.6g}",
            f"signed_error_pct = {signed:.6g}",
            f"error_pct = {abs(signed):.6g}"]


BENCHES = {"tuning": tuning, "startup": startup, "predict": predict}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m furlong.measure", description="Print the figures of a bench run.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("folder", nargs="?", metavar="RUN_FOLDER", help="the run folder, by default $SIGNOFF_DIR")
    parser.add_argument("--sizing", metavar="PATH", help=f"the sizing file of the predict bench, by default {SIZING}")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print(f"measure {arguments.bench}: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    if arguments.sizing and arguments.bench != "predict":
        print(f"measure {arguments.bench}: --sizing serves the predict bench only", file=sys.stderr)
        return 2
    options = {"sizing": arguments.sizing or SIZING} if arguments.bench == "predict" else {}
    try:
        lines = BENCHES[arguments.bench](Path(folder), **options)
    except BenchError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
