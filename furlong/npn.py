"""Parasitic NPN of a DTMOS nfet"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import sweep
from .device import thermal_voltage
from .sizing import finite_number, points_text, read_json, write_whole
from .spice import GMIN, FitError, errors, run_ngspice

DEVICES = ("npn_05v5_W1p00L1p00", "npn_05v5_W1p00L2p00")
MODELS = "continuous/models_bjt.spice"
COLLECTOR_V = 0.6
VBE_START = 0.1
VBE_STOP = 0.6
VBE_STEP = 0.01
FLOOR_FACTOR = 100
RESIDUAL_PCT = 10.0
MINIMUM_POINTS = 5
NAME = re.compile(r"npn_05v5_W(\d+)p(\d+)L(\d+)p(\d+)")
FIELDS = ("temperature", "j_s_a_per_um2", "n_f")


class NpnError(FitError):
    pass


def kit_emitter_area(device):
    """Emitter area in um2 of a kit NPN, read from the W and L in its name."""
    match = NAME.fullmatch(device)
    if not match:
        raise NpnError(f"'{device}' is not named as the kit's NPNs are, such as {DEVICES[0]}")
    return float(f"{match[1]}.{match[2]}") * float(f"{match[3]}.{match[4]}")


def emitter_area(device):
    """Emitter area in um2 of the NPN under a DTMOS nfet of furlong.sizing, its drain and source areas together.

    Both diffusions count as emitter at the source's V_BE, which overstates the current of the drain side."""
    if device.model != "nfet_01v8" or device.body != "dtmos":
        raise NpnError(f"device {device.name} is a {device.body} {device.model}, not a DTMOS nfet_01v8, "
                       "so it has no NPN in a deep n-well")
    junctions = device.junctions()
    return junctions["ad"] + junctions["as"]


def sweep_voltages():
    count = round((VBE_STOP - VBE_START) / VBE_STEP)
    return numpy.round(VBE_START + VBE_STEP * numpy.arange(count + 1), 9)


# Sweep the kit's NPNs

def sweep_deck(corner, temperature):
    """A sweep of V_BE of each kit NPN at one corner and temperature, emitter and substrate on ground."""
    lines = [f"* furlong npn sweep at {corner}, {temperature:g} C", f".lib kit/sky130.lib.spice {corner}",
             f".option gmin={GMIN:g}", f".temp {temperature:g}", f"vb b 0 {VBE_START:g}"]
    for index, device in enumerate(DEVICES, 1):
        lines += [f"vc{index} c{index} 0 {COLLECTOR_V:g}", f"x{index} c{index} b 0 0 sky130_fd_pr__{device}"]
    currents = " ".join(f"i(vc{index})" for index in range(1, len(DEVICES) + 1))
    lines += [".control", f"save {currents}", "set wr_singlescale", "set wr_vecnames",
              f"dc vb {VBE_START:g} {VBE_STOP:g} {VBE_STEP:g}", f"wrdata sweep.txt {currents}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    """V_BE and the collector current into each kit NPN, from the wrdata file of a sweep deck."""
    path = Path(path)
    if not path.is_file():
        raise NpnError(f"{path} is missing, so the sweep did not finish")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    names = [name.lower() for name in lines[0].split()] if lines else []
    expected = ["v-sweep"] + [f"i(vc{index})" for index in range(1, len(DEVICES) + 1)]
    vbe = sweep_voltages()
    try:
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise NpnError(f"{path} is garbled: {error}") from None
    if names != expected or data.shape != (len(vbe), len(expected)) or not numpy.all(numpy.isfinite(data)):
        raise NpnError(f"{path} does not hold {len(vbe)} rows of {', '.join(expected)}")
    if numpy.max(numpy.abs(data[:, 0] - vbe)) > 1e-6:
        raise NpnError(f"{path}: the V_BE sweep is not the deck's")

    # Turn the source currents round into collector currents
    return vbe, {device: -data[:, index] for index, device in enumerate(DEVICES, 1)}


def sweep_point(folder, library, corner, temperature):
    text = run_ngspice(folder, sweep_deck(corner, temperature), library)
    found = errors(text)
    if found:
        raise NpnError(f"ngspice reported errors in {folder}: {found[:2]}")
    return read_sweep(Path(folder, "sweep.txt"))


# Fit the collector current

@dataclass
class Fit:
    j_s: float
    n_f: float
    first: int
    residuals: dict
    worst: dict


def window_start(vbe, sweeps, where):
    """The first V_BE from which every collector current stays at least FLOOR_FACTOR times its gmin floor."""
    floor = FLOOR_FACTOR * GMIN * COLLECTOR_V
    start = 0
    for device, current in sweeps.items():
        below = numpy.nonzero(~(current >= floor))[0]
        if len(below) == len(current):
            raise NpnError(f"{where}: the collector current of {device} is {current[-1]:.3g} A at V_BE = "
                           f"{vbe[-1]:g} V, under the window's start of {floor:.3g} A")
        if len(below):
            start = max(start, int(below[-1]) + 1)
    if len(vbe) - start < MINIMUM_POINTS:
        raise NpnError(f"{where}: the window from V_BE = {vbe[start]:g} V holds {len(vbe) - start} points, "
                       f"under {MINIMUM_POINTS}")
    return start


def fit_point(vbe, sweeps, temperature, where):
    """J_S in A/um2 and N_F of I_C = J_S A_E exp(V_BE / (N_F V_T)), fitted to every sweep at once on the logarithm."""
    first = window_start(vbe, sweeps, where)
    vt = thermal_voltage(temperature)
    window = vbe[first:]
    terms = numpy.column_stack([numpy.ones_like(window), window / vt])
    rows = numpy.vstack([terms for _ in sweeps])
    values = numpy.concatenate([numpy.log(current[first:] / kit_emitter_area(device))
                                for device, current in sweeps.items()])
    (log_j_s, slope), *_ = numpy.linalg.lstsq(rows, values, rcond=None)
    j_s, n_f = math.exp(log_j_s), 1 / slope

    # Refuse a fit that misses any point of the window by more than the limit
    residuals = {device: 100 * (j_s * kit_emitter_area(device) * numpy.exp(window / (n_f * vt)) / current[first:] - 1)
                 for device, current in sweeps.items()}
    worst = {device: float(numpy.max(numpy.abs(residual))) for device, residual in residuals.items()}
    device = max(worst, key=worst.get)
    if worst[device] > RESIDUAL_PCT:
        index = int(numpy.argmax(numpy.abs(residuals[device])))
        raise NpnError(f"{where}: the fit misses the collector current of {device} by "
                       f"{residuals[device][index]:+.2f} % at V_BE = {window[index]:g} V, over the limit of "
                       f"{RESIDUAL_PCT:g} %")
    return Fit(j_s, n_f, first, residuals, worst)


def _round(value, digits=6):
    return float(f"{value:.{digits}g}")


def entry(corner, temperature, vbe, fit):
    return {"corner": corner, "temperature": float(temperature), "j_s_a_per_um2": _round(fit.j_s),
            "n_f": _round(fit.n_f), "vbe_first_v": _round(vbe[fit.first]), "vbe_last_v": _round(vbe[-1]),
            "max_residual_pct": round(max(fit.worst.values()), 2),
            "worst_pct": {device: round(value, 2) for device, value in fit.worst.items()}}


# Write and read the table

def document(grid, entries):
    """The table as JSON text, one point a line, with the generator named on the first line."""
    head = {"generated": f"Generated by furlong npn from {grid.path.as_posix()}. Do not edit.", "kit": grid.kit,
            "library": sweep.LIBRARY, "devices": {device: kit_emitter_area(device) for device in DEVICES},
            "collector_v": COLLECTOR_V, "vbe_v": [VBE_START, VBE_STOP, VBE_STEP], "gmin_s": GMIN,
            "floor_factor": FLOOR_FACTOR, "residual_pct": RESIDUAL_PCT}
    return points_text(head, entries)


@dataclass(frozen=True)
class Table:
    path: Path
    points: dict

    def point(self, corner, temperature):
        for (known, celsius), item in self.points.items():
            if known == corner and abs(celsius - temperature) < 1e-9:
                return item
        corners = ", ".join(dict.fromkeys(known for known, _ in self.points))
        degrees = ", ".join(f"{value:g}" for value in sorted({value for _, value in self.points}))
        raise NpnError(f"{self.path}: no NPN fit at {corner}, {temperature:g} C "
                       f"(corners {corners}, temperatures {degrees} C)")


def read_table(path):
    path = Path(path)
    table = read_json(path, "NPN fit", NpnError)
    items = table.get("points")
    if not isinstance(items, list) or not items:
        raise NpnError(f"{path}: the NPN fit holds no points")
    points = {}
    for number, item in enumerate(items, 1):
        if (not isinstance(item, dict) or not isinstance(item.get("corner"), str)
                or not all(finite_number(item.get(key)) for key in FIELDS)
                or item["j_s_a_per_um2"] <= 0 or item["n_f"] <= 0):
            raise NpnError(f"{path}: point {number} lacks a corner, a temperature, or a positive j_s_a_per_um2 "
                           "and n_f")
        key = (item["corner"], float(item["temperature"]))
        if key in points:
            raise NpnError(f"{path}: {key[0]}, {key[1]:g} C is in the NPN fit twice")
        points[key] = item
    return Table(path, points)


def collector_current(table, emitter_area_um2, vbe, corner, temperature):
    """Collector current in A of NPNs of the given emitter areas in um2 at the given V_BE in V."""
    item = table.point(corner, temperature)
    area = numpy.asarray(emitter_area_um2, dtype=float)
    if numpy.any(area < 0):
        raise NpnError(f"an emitter area of {numpy.min(area):g} um2 is negative")
    vt = thermal_voltage(temperature)
    return item["j_s_a_per_um2"] * area * numpy.exp(numpy.asarray(vbe, dtype=float) / (item["n_f"] * vt))


# Run the whole table

def check_kit(grid):
    path = Path(grid.library).parent / MODELS
    if not path.is_file():
        raise NpnError(f"the kit {grid.kit} has no {MODELS}")
    text = path.read_text()
    for device in DEVICES:
        if not re.search(rf"(?m)^\.subckt\s+sky130_fd_pr__{device}\s", text):
            raise NpnError(f"{path} has no sky130_fd_pr__{device}")


def fit_condition(folder, library, corner, temperature):
    vbe, sweeps = sweep_point(folder, library, corner, temperature)
    return entry(corner, temperature, vbe, fit_point(vbe, sweeps, temperature, f"NPN at {corner}, {temperature:g} C"))


def run(grid_path, output, work, jobs, report=None):
    report = report or (lambda line: print(line, file=sys.stderr, flush=True))
    grid = sweep.read_grid(grid_path)
    check_kit(grid)
    conditions = [(corner, temperature) for corner in grid.corners for temperature in grid.temperatures]
    report(f"furlong npn: {len(conditions)} corners and temperatures of {grid.path}, {jobs} jobs")
    tasks = [(f"swept and fitted {corner}, {temperature:g} C",
              lambda f=Path(work, f"npn_{corner}_{temperature:g}"), c=corner, t=temperature:
              fit_condition(f, grid.library, c, t))
             for corner, temperature in conditions]
    entries = sweep._parallel(tasks, jobs, report, "furlong npn")

    write_whole(output, document(grid, entries))
    worst = max(item["max_residual_pct"] for item in entries)
    report(f"furlong npn: wrote {output}: {len(entries)} points, worst residual {worst:g} %")
    return entries
