"""Phase noise of the ring VCO"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path
from typing import NamedTuple

import numpy

from . import measure, spice

CHARGE = 1.602176634e-19
CONTROL = 0.6
LOAD = 10e-15
STAGES = 5
OFFSET = 1e3
SCHEMATIC = "build/vco.spice"
BLOCK = "vco"
STAGE = "vco_stage"
STAGE_PORTS = ["in", "out", "vbp", "vbn", "vdd", "vss"]
BIAS = "vco_bias"
BIAS_PORTS = ["vctrl", "vbp", "vbn", "vdd", "vss"]
POINT = Path(__file__).resolve().parent.parent / "benches" / "point.sp"
KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# Sweep and fit the stage noise
SWEEP_START = 0.1
SWEEP_STOP = 1e7
SWEEP_POINTS = 10
FIT_SPAN = (1.0, 1e5)
LEAST_FIT_POINTS = 10
EXPONENTS = (0.3, 2.0)
FIT_TOLERANCE = 0.1
PART_FLOOR = 1e-6

# Run the ring
SAMPLE_TIME = 2e-6
RUN_CYCLES = 4000
SETTLE_CYCLES = 20
PROBE_SLACK = 0.01
CYCLE_SAMPLES = 50

# Average the phase spectrum
SEGMENT_CYCLES = 64
BAND = (OFFSET / 2, OFFSET * 2)
LEAST_SEGMENTS = 8
LEAST_BAND_BINS = 4

PATHS = {"pullup": "0", "pulldown": "{vdd}"}
PLACEMENTS = ("starving", "node")
KINDS = ("trnoise", "trrandom", "none")


class NoiseError(Exception):
    pass


class MirrorNode(NamedTuple):
    plus: str
    minus: str
    diode: str
    kept: tuple | None

    @property
    def net(self):
        return self.minus if self.plus == "VDD" else self.plus


# The bias nodes that carry a source of the mirror, without and with the replica: the ends of the source in the
# extracted block, the diode of the node, and the devices of the bias cell whose noise the node keeps. Without the
# replica, vbp keeps every device of the cell.
MIRROR_NODES = {"vbp": MirrorNode("VDD", "vbp", "xm12", None),
                "vbn": MirrorNode("vbn", "VSS", "xm14", ("xm13", "xm14"))}
REPLICA_NODES = {"vbr": MirrorNode("VDD", "xbias_vbr", "xm12", ("xm10", "xm11", "xm12")),
                 "vbn": MIRROR_NODES["vbn"],
                 "vbp": MirrorNode("VDD", "vbp", "xm16", ("xm15", "xm16"))}
BIAS_NODES = {False: MIRROR_NODES, True: REPLICA_NODES}
# vbr lies inside the bias cell, so the flat netlist names it xbias_vbr and the deck of the bias cell xbias.vbr
REPLICA_NET = "xbias_vbr"
REPLICA_DEVICES = ("xm15", "xm16")
DECK_NETS = {REPLICA_NET: "xbias.vbr", "VSS": "0"}


@dataclass(frozen=True)
class Density:
    """One-sided current noise density white + flicker / f^exponent, in A2/Hz with f in Hz."""
    white: float
    flicker: float
    exponent: float

    def at(self, frequency):
        return self.white + self.flicker * numpy.asarray(frequency, dtype=float) ** -self.exponent

    def scaled(self, factor):
        return replace(self, white=self.white * factor, flicker=self.flicker * factor)


@dataclass
class StageNoise:
    name: str
    current: float
    frequency: numpy.ndarray
    density: numpy.ndarray
    devices: dict
    fit: Density


@dataclass
class Ring:
    frequency: float
    power: float
    jitter: float
    pn_jitter: float
    pn_spectrum: float
    cycles: int
    segments: int
    bins: int
    start: float
    end: float


@dataclass(frozen=True)
class Options:
    placement: str = "starving"
    kind: str = "trnoise"
    white_only: bool = False
    sample_time: float = SAMPLE_TIME
    mirror: bool = True
    cycles: int = RUN_CYCLES


def decibels(value):
    return 10 * math.log10(value)


# Size the sources

def fit_density(frequency, density, span=FIT_SPAN):
    """Split a density into a white level and a flicker part by a fit of their sum in the log domain."""
    frequency, density = numpy.asarray(frequency, dtype=float), numpy.asarray(density, dtype=float)
    inside = (frequency >= span[0]) & (frequency <= span[1])
    if inside.sum() < LEAST_FIT_POINTS:
        raise NoiseError(f"the density has {inside.sum()} points from {span[0]:g} to {span[1]:g} Hz, "
                         f"and {LEAST_FIT_POINTS} are needed for the fit")
    frequencies, densities = frequency[inside], density[inside]
    if not numpy.all(numpy.isfinite(densities)) or numpy.any(densities <= 0):
        raise NoiseError("the density holds a value that is not a positive number")

    # Solve the two levels for each exponent on a grid
    # Weighting each point by its own density makes the linear fit one of relative errors.
    def levels(exponent):
        design = numpy.stack((numpy.ones_like(frequencies), frequencies ** -exponent), axis=1) / densities[:, None]
        white, flicker = numpy.linalg.lstsq(design, numpy.ones_like(frequencies), rcond=None)[0]
        white, flicker = max(white, 0.0), max(flicker, 0.0)
        model = white + flicker * frequencies ** -exponent
        if not numpy.all(model > 0):
            return numpy.inf, white, flicker
        return float(numpy.sqrt(numpy.mean(numpy.log(model / densities) ** 2))), white, flicker

    grid = numpy.arange(EXPONENTS[0], EXPONENTS[1] + 1e-9, 0.01)
    errors = [levels(exponent)[0] for exponent in grid]
    best = float(grid[int(numpy.argmin(errors))])
    fine = numpy.arange(best - 0.01, best + 0.01 + 1e-9, 0.0005)
    best = float(min(fine, key=lambda exponent: levels(exponent)[0]))
    error, white, flicker = levels(best)

    # Drop a part under a millionth of the density where that part is largest
    low, high = numpy.argmin(frequencies), numpy.argmax(frequencies)
    if flicker * frequencies[low] ** -best < PART_FLOOR * densities[low]:
        flicker = 0.0
    if flicker > 0 and (best <= EXPONENTS[0] + 0.005 or best >= EXPONENTS[1] - 0.005):
        raise NoiseError(f"the flicker exponent comes out at {best:g}, at the edge of {EXPONENTS[0]:g} to {EXPONENTS[1]:g}")
    if white < PART_FLOOR * densities[high]:
        raise NoiseError("the fit leaves no white level")
    if error > FIT_TOLERANCE:
        raise NoiseError(f"white plus flicker misses the density by {100 * error:.3g} % rms, more than "
                         f"{100 * FIT_TOLERANCE:g} %")
    return Density(float(white), float(flicker), best)


def source_values(density, sample_time):
    """NA, NALPHA and NAMP of a trnoise source of this one-sided density.

    ngspice gives white samples of rms NA, NT apart, the one-sided density 2 NA^2 NT, and its 1/f part the density
    2 NAMP^2 NT (2 pi f NT)^-NALPHA, as tests/test_noise.py measures into a resistor."""
    white = math.sqrt(density.white / (2 * sample_time))
    flicker = math.sqrt(density.flicker * (2 * math.pi * sample_time) ** density.exponent / (2 * sample_time))
    return white, density.exponent, flicker


def source_density(white, exponent, flicker, sample_time, frequency):
    """The one-sided density of a trnoise source at low frequency, the inverse of source_values."""
    frequency = numpy.asarray(frequency, dtype=float)
    return 2 * white ** 2 * sample_time + 2 * flicker ** 2 * sample_time * (2 * math.pi * frequency * sample_time) ** -exponent


def source_line(name, plus, minus, density, options):
    if options.kind == "none":
        value = f"trnoise(0 {options.sample_time:.6g} 0 0)"
    elif options.kind == "trrandom":
        white = source_values(density, options.sample_time)[0]
        value = f"trrandom(2 {options.sample_time:.6g} 0 {white:.6g} 0)"
    else:
        white, exponent, flicker = source_values(density, options.sample_time)
        value = (f"trnoise({white:.6g} {options.sample_time:.6g} 0 0)" if options.white_only else
                 f"trnoise({white:.6g} {options.sample_time:.6g} {exponent:.6g} {flicker:.6g})")
    return f"{name} {plus} {minus} dc 0 {value}"


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def source_lines(pullup, pulldown, options, mirror=None, replica=False):
    """The noise sources of every stage, across its starving devices or at its ring node, and those of the mirror on
    vbp and vbn, or on vbr, vbn and vbp with the replica."""
    if options.placement not in PLACEMENTS:
        raise NoiseError(f"placement {options.placement} is not one of {', '.join(PLACEMENTS)}")
    if options.kind not in KINDS:
        raise NoiseError(f"source kind {options.kind} is not one of {', '.join(KINDS)}")
    if options.kind == "trrandom" and not options.white_only:
        raise NoiseError("trrandom has no 1/f part, so it runs with the white densities only")
    lines = []
    for stage in range(1, STAGES + 1):
        if options.placement == "starving":
            lines.append(source_line(f"inoise_pullup_{stage}", "VDD", f"xstage{stage}_sp", pullup, options))
            lines.append(source_line(f"inoise_pulldown_{stage}", f"xstage{stage}_sn", "VSS", pulldown, options))
        else:
            lines.append(source_line(f"inoise_pullup_{stage}", f"n{stage}", "VSS", pullup.scaled(0.5), options))
            lines.append(source_line(f"inoise_pulldown_{stage}", f"n{stage}", "VSS", pulldown.scaled(0.5), options))
    if options.mirror:
        nodes = BIAS_NODES[replica]
        if mirror is None:
            raise NoiseError(f"the mirror's sources need the densities of {listed(nodes)}")
        for node, ends in nodes.items():
            lines.append(source_line(f"inoise_{node}", ends.plus, ends.minus, mirror[node], options))
    return lines


def insert_sources(text, lines, cell=BLOCK):
    """The netlist with the lines added just before the .ends of the cell, each on nets the cell holds."""
    rows = text.splitlines()
    heads = [index for index, row in enumerate(rows) if row.lower().split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise NoiseError(f"the netlist holds {len(heads)} subcircuits named {cell}, not one")
    ends = [index for index in range(heads[0] + 1, len(rows)) if rows[index].lower().startswith(".ends")]
    if not ends:
        raise NoiseError(f"{cell} has no .ends")
    nets = set(" ".join(rows[heads[0]:ends[0]]).lower().split())
    for line in lines:
        for net in line.split()[1:3]:
            if net.lower() not in nets:
                raise NoiseError(f"{net} is no net of {cell}")
    return "\n".join(rows[:ends[0]] + lines + rows[ends[0]:]) + "\n"


# Run ngspice

def kit_header(corner="tt", temperature=27.0, vdd=0.6, seed=1):
    """The models, options, temperature and supply that signoff's header holds, from the kit under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NoiseError("PDK_ROOT is not set")
    library = Path(root, KIT_LIBRARY)
    if not library.is_file():
        raise NoiseError(f"{library} is missing")
    return (f"* {corner} at {temperature:g} C from the kit\n.lib {library} {corner}\n"
            f".option seed={seed} method=gear gmin={spice.GMIN:g}\n.temp {temperature:g}\n.param vdd={vdd:g}\n")


def simulate(folder, name, deck):
    """Run a deck in its own folder with one ngspice thread, and return what ngspice printed."""
    print(f"noise: running {name} in {folder}", file=sys.stderr)
    return spice.run_deck(folder, name, deck, NoiseError)


def printed(text, names):
    """The values that ngspice printed as 'name = number', one for each name."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and match[1].lower() in names:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise NoiseError(f"ngspice printed '{line.strip()}', not a number") from None
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise NoiseError(f"ngspice printed no number for {', '.join(missing)}")
    return values


def operating_point(header, netlist, folder, control=CONTROL):
    """vbp and vbn of the extracted block at the control voltage."""
    deck = f"""Bias point of the ring VCO
.include {header}
.include {netlist}

Vsupply VDD 0 {{vdd}}
Vcontrol VCTRL 0 {control:g}
Xdut VDD 0 VCTRL OUT {BLOCK}

.control
option noinit
op
print v(xdut.vbp) v(xdut.vbn)
.endc
.end
"""
    values = printed(simulate(folder, "bias", deck), ["v(xdut.vbp)", "v(xdut.vbn)"])
    return values["v(xdut.vbp)"], values["v(xdut.vbn)"]


def subcircuit_devices(text, cell=STAGE, ports=STAGE_PORTS):
    """The instance names and kit models inside a subcircuit of the schematic netlist."""
    rows = text.replace("\n+", " ").splitlines()
    heads = [index for index, row in enumerate(rows) if row.lower().split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise NoiseError(f"the schematic netlist holds {len(heads)} subcircuits named {cell}, not one")
    found = [word.lower() for word in rows[heads[0]].split()[2:]]
    if found != ports:
        raise NoiseError(f"{cell} has the ports {' '.join(found)}, not {' '.join(ports)}")
    devices = {}
    for row in rows[heads[0] + 1:]:
        if row.lower().startswith(".ends"):
            break
        models = re.findall(r"\b(sky130_fd_pr__\w+)", row)
        if row[:1] in "xX" and models:
            devices[row.split()[0].lower()] = models[0].lower()
    else:
        raise NoiseError(f"{cell} has no .ends")
    if not devices:
        raise NoiseError(f"{cell} holds no kit device")
    return devices


def stage_devices(text):
    return subcircuit_devices(text, STAGE, STAGE_PORTS)


def stage_noise(header, schematic, vbp, vbn, folder, name):
    """The noise density of one stage's output current, held at VDD/2, with one path conducting."""
    devices = stage_devices(Path(schematic).read_text())
    vectors = {device: f"onoise.m.xstage.{device}.m{model}" for device, model in devices.items()}
    deck = f"""Stage noise of the ring VCO
.include {header}
.include {Path(schematic).resolve()}

Vsupply VDD 0 {{vdd}}
Vbias_p vbp 0 {vbp!r}
Vbias_n vbn 0 {vbn!r}
Vinput in 0 {PATHS[name]} ac 1
Vhold hold 0 {{vdd / 2}}
Vsense out hold 0
Hsense sense 0 Vsense 1
Xstage in out vbp vbn VDD 0 {STAGE}

.control
set wr_singlescale
set wr_vecnames
option noinit
op
print i(vsense)
noise v(sense) Vinput dec {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g} 1
setplot noise1
wrdata stage_noise.txt onoise_spectrum {' '.join(vectors.values())}
.endc
.end
"""
    current = printed(simulate(folder, "stage", deck), ["i(vsense)"])["i(vsense)"]
    frequency, density, contributions = read_stage_noise(Path(folder) / "stage_noise.txt", list(vectors.values()))
    sense = 1 if name == "pullup" else -1
    if current * sense <= 0:
        raise NoiseError(f"the {name} path carries {current:g} A into the held output, the wrong way")
    per_device = {device: contributions[vector] for device, vector in vectors.items()}
    return StageNoise(name, abs(current), frequency, density, per_device, fit_density(frequency, density))


def read_stage_noise(path, vectors):
    """Frequency, the output density and each device's part of it, squared from ngspice's V/sqrt(Hz) across 1 ohm."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing, so the noise analysis did not finish")
    lines = path.read_text().splitlines()
    expected = ["frequency", "onoise_spectrum"] + vectors
    if not lines or lines[0].split() != expected:
        raise NoiseError(f"{path} does not have the columns {' '.join(expected)}")
    try:
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path} is garbled: {error}") from None
    if data.shape[0] < LEAST_FIT_POINTS or data.shape[1] != len(expected) or not numpy.all(numpy.isfinite(data)):
        raise NoiseError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, or a value that is not a number")
    return data[:, 0], data[:, 1] ** 2, {vector: data[:, 2 + index] ** 2 for index, vector in enumerate(vectors)}


def has_replica(schematic, netlist=None):
    """True where the bias cell of the schematic netlist holds the replica M15 and the diode M16 of vbp, and False
    where M12 is the diode of vbp, with the diode of each source node checked.

    A bias cell with M16 but not M15, or an extracted block that holds xbias_vbr in the other case, mixes the two
    bias branches and is refused."""
    devices = subcircuit_devices(schematic, BIAS, BIAS_PORTS)
    present = [device for device in REPLICA_DEVICES if device in devices]
    replica = bool(present)
    for ends in BIAS_NODES[replica].values():
        if ends.diode not in devices:
            raise NoiseError(f"{BIAS} has no {ends.diode[1:].upper()}")
    if len(present) == 1:
        raise NoiseError(f"{BIAS} holds {present[0][1:].upper()} alone, so it mixes the two bias branches")
    if netlist is not None and (REPLICA_NET in netlist.lower().split()) != replica:
        raise NoiseError(f"{BIAS} {'holds' if replica else 'lacks'} the replica M15 and the diode M16, but the "
                         f"extracted block {'lacks' if replica else 'holds'} {REPLICA_NET}, so the schematic and the "
                         "block mix the two bias branches")
    return replica


def mirror_noise(header, schematic, folder, node):
    """The noise current that the bias cell drives into vbp, or that M13 and M14 drive into vbn. With the replica,
    that which M12 and the legs M10 and M11 drive into vbr, M13 and M14 into vbn, and M15 and M16 into vbp.

    A test current into the node makes ngspice refer the node's noise to a current there, which is what a source on
    that node of the extracted block must carry. vbn keeps only the parts of M13 and M14, because the transient
    carries the noise of vbp, or of vbr with the replica, into vbn through M13 itself. With the replica, vbp keeps
    only the parts of M15 and M16 for the same reason."""
    text = Path(schematic).read_text()
    devices = subcircuit_devices(text, BIAS, BIAS_PORTS)
    vectors = {device: f"onoise.m.xbias.{device}.m{model}" for device, model in devices.items()}
    nodes = BIAS_NODES[has_replica(text)]
    if node not in nodes:
        raise NoiseError(f"{BIAS} has no source node {node}, only {listed(nodes)}")
    ends = nodes[node]
    plus, minus = (DECK_NETS.get(net, net) for net in (ends.plus, ends.minus))
    net = DECK_NETS.get(ends.net, ends.net)
    probe = f"@{vectors[ends.diode][len('onoise.'):]}[id]"
    deck = f"""Mirror noise of the ring VCO
.include {header}
.include {Path(schematic).resolve()}

Vsupply VDD 0 {{vdd}}
Vcontrol VCTRL 0 {CONTROL:g}
Itest {plus} {minus} dc 0 ac 1
Xbias VCTRL vbp vbn VDD 0 {BIAS}

.control
set wr_singlescale
set wr_vecnames
option noinit
op
print {probe}
noise v({net}) Itest dec {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g} 1
setplot noise1
wrdata mirror_noise.txt onoise_spectrum inoise_spectrum {' '.join(vectors.values())}
.endc
.end
"""
    current = abs(printed(simulate(folder, "mirror", deck), [probe])[probe])
    frequency, output, parts = read_stage_noise(Path(folder) / "mirror_noise.txt", ["inoise_spectrum"] + list(vectors.values()))
    transfer = output / parts.pop("inoise_spectrum")

    # Sum each stack of legs as one device
    kept = {}
    for device, vector in vectors.items():
        group = device.split("_")[0]
        if ends.kept is None or group in ends.kept:
            kept[group] = kept.get(group, 0) + parts[vector] / transfer
    density = sum(kept.values())
    return StageNoise(node, current, frequency, density, kept, fit_density(frequency, density))


def transient_deck(header, netlist, sample_time, cycles, load=LOAD, control=CONTROL):
    """A deck that probes the period of the noisy block and then runs a fixed count of cycles."""
    run_cycles = math.ceil((cycles + SETTLE_CYCLES) * (1 + PROBE_SLACK))
    return f"""Noise bench of the ring VCO
.include {header}
.include {netlist}
.param vctrl={control:g}
.csparam bench_vdd = {{vdd}}
.csparam bench_vctrl = {{vctrl}}

Vsupply VDD 0 pwl(0 0 100n {{vdd}})
Vcontrol VCTRL 0 {{vctrl}}
Xdut VDD 0 VCTRL OUT {BLOCK}
Cload OUT 0 {load:g}

.control
set wr_singlescale
set wr_vecnames
* Tighten the step on OUT's edges
* The breakpoints of the noise sources set the step elsewhere. With trtol at its default of 7, an edge of OUT
* gets two points, and a linear crossing between them wanders by 20 ns from cycle to cycle.
option noinit klu trtol=1
save out vdd vctrl vsupply#branch vcontrol#branch

* Set the counts of the probe and the run
* The run step stays above the noise sample time, so that it does not set the step.
let probe_first = 10e-6
let probe_growth = 4
let probe_rounds = 9
let probe_edges = 6
let probe_samples = 400
let run_cycles = {run_cycles}
let cycle_samples = {CYCLE_SAMPLES}
let half = bench_vdd / 2

* Run the point
set points = "noise_points.txt"
set wave = "noise_wave.txt"
.include {POINT}
.endc
.end
"""


# Measure the ring

def period_jitter(edges):
    """The rms deviation of the periods between successive edges."""
    periods = numpy.diff(edges)
    if len(periods) < 2:
        raise NoiseError(f"{len(periods)} periods give no jitter")
    return float(numpy.std(periods, ddof=1))


def jitter_phase_noise(frequency, jitter, offset=OFFSET):
    """L(offset) of white period jitter, f0^3 sigma_T^2 / offset^2."""
    return frequency ** 3 * jitter ** 2 / offset ** 2


def excess_phase(edges):
    """The carrier from the first to the last edge, and the phase of each edge against it in radians."""
    edges = numpy.asarray(edges, dtype=float)
    cycles = len(edges) - 1
    frequency = cycles / (edges[-1] - edges[0])
    return frequency, 2 * math.pi * (numpy.arange(cycles + 1) - frequency * (edges - edges[0]))


def phase_spectrum(phase, frequency, segment=SEGMENT_CYCLES):
    """L(f) from the phase sampled once a cycle, averaged over half-overlapping Hann segments.

    Each segment loses its straight line before the window, which takes out the random walk's drift. The edges see
    the phase once a period, so the spectrum holds the aliases of the 1/f^2 slope, which sinc^2(f / f0) takes out
    exactly for white period jitter."""
    phase = numpy.asarray(phase, dtype=float)
    starts = range(0, len(phase) - segment + 1, segment // 2)
    if len(starts) < LEAST_SEGMENTS:
        raise NoiseError(f"{len(phase)} edges give {len(starts)} segments of {segment} cycles, "
                         f"and {LEAST_SEGMENTS} are needed")
    window = 0.5 - 0.5 * numpy.cos(2 * math.pi * numpy.arange(segment) / segment)
    steps = numpy.arange(segment)
    powers = []
    for start in starts:
        piece = phase[start:start + segment]
        piece = piece - numpy.polyval(numpy.polyfit(steps, piece, 1), steps)
        powers.append(numpy.abs(numpy.fft.rfft(piece * window)) ** 2)
    spectrum = 2 * numpy.mean(powers, axis=0) / (frequency * numpy.sum(window ** 2))
    offsets = numpy.fft.rfftfreq(segment, 1 / frequency)
    return offsets[1:-1], spectrum[1:-1] / 2 * numpy.sinc(offsets[1:-1] / frequency) ** 2, len(starts)


def spectral_phase_noise(offsets, levels, offset=OFFSET, band=BAND):
    """L at the offset from a straight line through the spectrum in log-log over the band around it."""
    inside = (offsets >= band[0]) & (offsets <= band[1])
    if inside.sum() < LEAST_BAND_BINS:
        raise NoiseError(f"the spectrum has {inside.sum()} bins from {band[0]:g} to {band[1]:g} Hz, "
                         f"and {LEAST_BAND_BINS} are needed")
    if numpy.any(levels[inside] <= 0):
        raise NoiseError("the phase spectrum holds a level that is not positive")
    level = numpy.polyfit(numpy.log(offsets[inside] / offset), numpy.log(levels[inside]), 1)[1]
    return float(math.exp(level)), int(inside.sum())


def figure_of_merit(phase_noise_dbc, power, frequency, offset=OFFSET):
    """Equation 10 of the DTMOS ring oscillator paper, in dBc/Hz with the power in W."""
    return phase_noise_dbc + decibels(power / 1e-3) - 20 * math.log10(frequency / offset)


def measure_ring(wave, cycles=RUN_CYCLES, segment=SEGMENT_CYCLES):
    """Carrier, power, period jitter and phase noise over the last cycles of a run."""
    edges = measure.rising_edges(wave, cycles + 1)
    steady = float(numpy.mean(numpy.diff(edges)[-measure.STEADY_CYCLES:]))
    settled = measure.settled_edge(edges, measure.swings(wave, edges), steady, wave.vdd)
    first = len(edges) - 1 - cycles
    if settled is None or settled > first:
        raise NoiseError(f"{wave.path}: OUT has not settled {cycles} cycles before the end of the run")
    edges = edges[first:]

    # Take the carrier, the power and the jitter
    frequency, phase = excess_phase(edges)
    delivered = sum(voltage * current for voltage, current in wave.sources)
    power = -measure.mean_over(wave.time, delivered, float(edges[0]), float(edges[-1]))
    if power <= 0:
        raise NoiseError(f"{wave.path}: the block takes {power:g} W, so a source's current has the wrong sense")
    jitter = period_jitter(edges)

    # Fit the phase spectrum
    offsets, levels, segments = phase_spectrum(phase, frequency, segment)
    level, bins = spectral_phase_noise(offsets, levels)
    return Ring(frequency, power, jitter, jitter_phase_noise(frequency, jitter), level, cycles, segments, bins,
                float(edges[0]), float(edges[-1]))


def measure_folder(folder, cycles=RUN_CYCLES):
    """The ring's figures from the waveform that a run left in its folder."""
    waves = measure.read_runs(folder, "noise_points.txt")
    if len(waves) != 1:
        raise NoiseError(f"noise_points.txt lists {len(waves)} runs, not one")
    return measure_ring(waves[0], cycles)


def ring_lines(ring):
    pn = decibels(ring.pn_spectrum)
    return [f"{ring.cycles} cycles from {ring.start:.6g} s to {ring.end:.6g} s, {ring.segments} segments of "
            f"{SEGMENT_CYCLES} cycles, {ring.bins} bins from {BAND[0]:g} to {BAND[1]:g} Hz",
            f"pn_dbc_hz = {pn:.6g}",
            f"pn_jitter_dbc_hz = {decibels(ring.pn_jitter):.6g}",
            f"jitter_ns = {ring.jitter * 1e9:.6g}",
            f"carrier_khz = {ring.frequency * 1e-3:.6g}",
            f"power_nw = {ring.power * 1e9:.6g}",
            f"fom_dbc_hz = {figure_of_merit(pn, ring.power, ring.frequency):.6g}"]


def path_lines(path):
    shot = 2 * CHARGE * path.current
    lines = [f"{path.name}_current_na = {path.current * 1e9:.6g}",
             f"{path.name}_white_fa2_hz = {path.fit.white * 1e30:.6g}",
             f"{path.name}_flicker_1khz_fa2_hz = {path.fit.flicker * OFFSET ** -path.fit.exponent * 1e30:.6g}",
             f"{path.name}_flicker_exponent = {path.fit.exponent:.6g}",
             f"{path.name}_white_over_2qi = {path.fit.white / shot:.6g}"]
    target = "the held output" if path.name in PATHS else path.name
    for device, density in path.devices.items():
        low = numpy.interp(math.log(OFFSET), numpy.log(path.frequency), density)
        high = numpy.interp(math.log(FIT_SPAN[1]), numpy.log(path.frequency), density)
        lines.append(f"{path.name} {device[1:].upper()} gives {target} {low * 1e30:.4g} fA2/Hz at {OFFSET:g} Hz "
                     f"and {high * 1e30:.4g} fA2/Hz at {FIT_SPAN[1]:g} Hz")
    return lines


def run(header, netlist, folder, schematic=SCHEMATIC, options=Options(), load=LOAD):
    """The printed lines of the bench: the stage densities, then the figures of the noisy ring."""
    folder = Path(folder)
    vbp, vbn = operating_point(header, netlist, folder / "bias")
    replica = has_replica(Path(schematic).read_text(), Path(netlist).read_text())
    lines = [f"VCTRL {CONTROL:g} V sets vbp to {vbp:.6g} V and vbn to {vbn:.6g} V"]
    paths = {name: stage_noise(header, schematic, vbp, vbn, folder / name, name) for name in PATHS}
    mirror = ({node: mirror_noise(header, schematic, folder / node, node) for node in BIAS_NODES[replica]}
              if options.mirror else {})
    for path in list(paths.values()) + list(mirror.values()):
        lines += path_lines(path)

    # Add the sources to a copy of the block
    sources = source_lines(paths["pullup"].fit, paths["pulldown"].fit, options,
                           {node: path.fit for node, path in mirror.items()}, replica)
    lines += [f"source {line}" for line in sources]
    noisy = folder / "noisy.spice"
    noisy.write_text(insert_sources(Path(netlist).read_text(), sources))

    # Run the ring and measure it
    simulate(folder / "ring", "ring", transient_deck(header, noisy.resolve(), options.sample_time, options.cycles, load))
    return lines + ring_lines(measure_folder(folder / "ring", options.cycles))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m furlong.noise",
                                     description="Measure the phase noise of the extracted ring at fmax.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="by default $SIGNOFF_HEADER")
    parser.add_argument("--kit", action="store_true",
                        help="write a header of tt at 27 C and 0.6 V with seed 1 from the kit under PDK_ROOT, and use it")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="by default $SIGNOFF_NETLIST")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="by default $SIGNOFF_DIR")
    parser.add_argument("--schematic", default=SCHEMATIC, help=f"the netlist of {STAGE}, by default {SCHEMATIC}")
    parser.add_argument("--placement", choices=PLACEMENTS, default="starving")
    parser.add_argument("--sources", choices=KINDS, default="trnoise")
    parser.add_argument("--white-only", action="store_true", help="leave the flicker part out of the sources")
    parser.add_argument("--without-mirror", action="store_true",
                        help="leave out the sources on vbp and vbn, and on vbr with the replica")
    parser.add_argument("--sample-time", type=float, default=SAMPLE_TIME, help=f"NT in s, by default {SAMPLE_TIME:g}")
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES,
                        help=f"the measured cycles of the ring, by default {RUN_CYCLES}")
    parser.add_argument("--measure", metavar="RUN_FOLDER", help="measure the ring run in this folder again")
    arguments = parser.parse_args(argv)
    try:
        if arguments.measure:
            print("\n".join(ring_lines(measure_folder(Path(arguments.measure), arguments.cycles))))
            return 0
        if arguments.kit and arguments.folder:
            Path(arguments.folder).mkdir(parents=True, exist_ok=True)
            arguments.header = Path(arguments.folder, "header.spice")
            arguments.header.write_text(kit_header())
        missing = [name for name in ("header", "netlist", "folder") if not getattr(arguments, name)]
        if missing:
            print(f"noise: give --{missing[0]}, or run under signoff", file=sys.stderr)
            return 2
        if not arguments.sample_time > 0:
            raise NoiseError(f"the sample time {arguments.sample_time:g} s is not positive")
        options = Options(arguments.placement, arguments.sources, arguments.white_only, arguments.sample_time,
                          not arguments.without_mirror, arguments.cycles)
        load = measure.environment_number(os.environ, "SIGNOFF_CLOAD")
        lines = run(Path(arguments.header).resolve(), Path(arguments.netlist).resolve(), arguments.folder,
                    arguments.schematic, options, LOAD if load is None else load)
    except (NoiseError, measure.BenchError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
