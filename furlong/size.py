"""Sizer of the ring VCO"""

import functools
import itertools
import json
import math
import multiprocessing
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import model, npn
from . import wiring as wiring_tool
from .device import thermal_voltage
from .model import ModelError
from .sizing import ROLE_OF, Device, SizingError, finite_number, read_json, read_toml, ring_stages, write_whole

MODELS = {"nfet": "nfet_01v8", "pfet": "pfet_01v8"}
BODIES = ("conventional", "dtmos")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
GROUPS = {
    "mirror": ("pfet", ("M4", "M12", "M13", "M16")),
    "vbn": ("nfet", ("M1", "M14", "M15")),
    "M3": ("pfet", ("M3",)),
    "M2": ("nfet", ("M2",)),
    "M10": ("nfet", ("M10",)),
    "M11": ("nfet", ("M11",)),
}
BUFFER = {"MP1": "pfet", "MN1": "nfet", "MP2": "pfet", "MN2": "nfet", "MC": "nfet"}
KINDS = {role: kind for kind, roles in GROUPS.values() for role in roles} | BUFFER
GOALS = ("fmax_khz", "fmax_tolerance_pct", "energy_fj", "power_margin_pct", "ratio_margin_pct", "balance_pct",
         "saturation_thermal_voltages", "duty_sigmas", "off_leakage_pct", "leg_leak_pct",
         "leg_charge_periods", "signoff_core_minutes", "start_asymmetry_pct")
# A goal that a target may leave out, which then holds nothing
OPTIONAL_GOALS = ("body_pct",)
BUDGET = ("devices", "core_minutes", "exponent")
BATCH = 4000
WINDOW_SCALE = 0.01


@dataclass(frozen=True)
class Group:
    """The choices of one group of devices that share a finger."""

    name: str
    kind: str
    roles: tuple
    bodies: tuple
    widths: tuple
    lengths: tuple
    counts: dict
    stacks: tuple


@dataclass
class Target:
    path: Path
    name: str
    stages: int
    specification: Path
    fit: Path
    wiring: Path
    goals: dict
    groups: dict
    fixed: dict
    crossings: tuple = ()
    budget: dict = None
    npn: Path = None
    buffer: dict = None

    @property
    def replica(self):
        """True where the target sizes the replica M15 and the diode M16 of vbp."""
        return "M16" in self.groups["mirror"].counts


@dataclass
class Specification:
    """What the sizer takes from the locked specification: supply, load, corners and limits."""

    path: Path
    vdd: float
    load: float
    processes: tuple
    temperatures: tuple
    power_limit: float
    ratio_limit: float
    control: tuple
    prediction_control: tuple
    duty_limits: tuple


def _numbers(table, key, where, kind=float, positive=True):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise SizingError(f"{where}: '{key}' must be a list of numbers")
    result = []
    for value in values:
        if not finite_number(value):
            raise SizingError(f"{where}: '{key}' holds {value!r}, not a number")
        if kind is int and value != int(value):
            raise SizingError(f"{where}: '{key}' holds {value!r}, not a whole number")
        if positive and value <= 0:
            raise SizingError(f"{where}: '{key}' holds {value!r}, which is not positive")
        result.append(kind(value))
    return tuple(result)


def _number(table, key, where):
    value = table.get(key)
    if not finite_number(value):
        raise SizingError(f"{where}: '{key}' must be a number, not {value!r}")
    return float(value)


def _text(table, key, where):
    value = table.get(key)
    if not isinstance(value, str) or not value:
        raise SizingError(f"{where}: '{key}' must be a path or a name")
    return value


def read_target(path):
    path = Path(path)
    table = read_toml(path, "target", SizingError)
    where = f"{path}"
    block = table.get("block")
    if not isinstance(block, dict):
        raise SizingError(f"{where}: the [block] table is missing")
    stages = ring_stages(block.get("stages"), f"{where} [block]")
    goal = table.get("goal")
    if not isinstance(goal, dict):
        raise SizingError(f"{where}: the [goal] table is missing")
    goals = {key: _number(goal, key, f"{where} [goal]") for key in GOALS + OPTIONAL_GOALS
             if key in goal or key not in OPTIONAL_GOALS}
    for key, value in goals.items():
        if value < 0 or (key in ("fmax_khz", "energy_fj", "saturation_thermal_voltages", "off_leakage_pct",
                                 "leg_leak_pct", "leg_charge_periods", "signoff_core_minutes",
                                 "start_asymmetry_pct") and value <= 0):
            raise SizingError(f"{where} [goal]: '{key}' = {value:g} is out of range")
    unknown = set(goal) - set(GOALS) - set(OPTIONAL_GOALS)
    if unknown:
        raise SizingError(f"{where} [goal]: unknown keys {', '.join(sorted(unknown))}")

    # Read the search space of every group
    search = table.get("search")
    if not isinstance(search, dict):
        raise SizingError(f"{where}: the [search] tables are missing")
    groups = {}
    for name, (kind, roles) in GROUPS.items():
        if not isinstance(search.get(name), dict):
            raise SizingError(f"{where}: [search.{name}] is missing")
        groups[name] = _group(search[name], name, kind, roles, f"{where} [search.{name}]")
    if ("M16" in groups["mirror"].counts) != ("M15" in groups["vbn"].counts):
        raise SizingError(f"{where}: [search.mirror] M16 and [search.vbn] M15 come together, since the replica and "
                          f"the diode of vbp do")
    unknown = set(search) - set(GROUPS) - set(BUFFER)
    if unknown:
        raise SizingError(f"{where}: unknown search groups {', '.join(sorted(unknown))}")

    # Read the buffer devices, each searched or taken as it is
    fixed, buffer = {}, {}
    for role, kind in BUFFER.items():
        entry = table.get("fixed", {}).get(role)
        inside = f"{where} [fixed.{role}]"
        if isinstance(search.get(role), dict):
            if entry is not None:
                raise SizingError(f"{where}: {role} is both in [search.{role}] and in [fixed.{role}]")
            buffer[role] = _group(search[role], role, kind, (role,), f"{where} [search.{role}]")
            continue
        if not isinstance(entry, dict):
            raise SizingError(f"{where}: {role} is in neither [search.{role}] nor [fixed.{role}]")
        device = entry.get("model")
        if device not in MODELS.values():
            raise SizingError(f"{inside}: unknown device '{device}' (known: {', '.join(MODELS.values())})")
        nf = _number(entry, "nf", inside)
        if nf != int(nf) or nf < 1:
            raise SizingError(f"{inside}: 'nf' must be a whole number of at least 1")
        fixed[role] = Device(role, device, _number(entry, "w", inside), _number(entry, "l", inside), int(nf),
                             "conventional", 1, ROLE_OF[role])

    # Read the run time law of the sign-off
    entry = table.get("budget")
    if not isinstance(entry, dict):
        raise SizingError(f"{where}: the [budget] table is missing")
    budget = {key: _number(entry, key, f"{where} [budget]") for key in BUDGET}
    if any(value <= 0 for value in budget.values()) or budget["devices"] != int(budget["devices"]):
        raise SizingError(f"{where} [budget]: 'devices' must be a whole number and every figure positive")
    unknown = set(entry) - set(BUDGET)
    if unknown:
        raise SizingError(f"{where} [budget]: unknown keys {', '.join(sorted(unknown))}")

    wiring = block.get("wiring")
    crossings = []
    for entry in block.get("crossings", []):
        if not (isinstance(entry, list) and len(entry) == 2 and entry[0] in PROCESSES
                and isinstance(entry[1], (int, float)) and not isinstance(entry[1], bool)):
            raise SizingError(f"{where} [block]: each crossing must be a process of {', '.join(PROCESSES)} and a "
                              f"temperature, not {entry!r}")
        crossings.append((entry[0], float(entry[1])))
    return Target(path, _text(block, "name", f"{where} [block]"), stages,
                  Path(_text(block, "specification", f"{where} [block]")), Path(_text(block, "fit", f"{where} [block]")),
                  Path(wiring) if wiring else None, goals, groups, fixed, tuple(crossings), budget,
                  Path(_text(block, "npn", f"{where} [block]")) if "npn" in block else None, buffer)


def _group(entry, name, kind, roles, inside):
    bodies = entry.get("bodies")
    if not isinstance(bodies, list) or not bodies or any(body not in BODIES for body in bodies):
        raise SizingError(f"{inside}: 'bodies' must list some of {', '.join(BODIES)}")
    counts = {role: _numbers(entry, role, inside, int) for role in roles
              if name not in ("M10", "M11") and (role not in model.REPLICA_ROLES or role in entry)}
    stacks = _numbers(entry, "stacks", inside, int) if name in ("M10", "M11") else (1,)
    return Group(name, kind, roles, tuple(bodies), _numbers(entry, "widths", inside),
                 _numbers(entry, "lengths", inside), counts, stacks)


def _row(table, name, path):
    for row in table.get("spec", []):
        if row.get("name") == name:
            return row
    raise SizingError(f"{path}: the specification has no row '{name}'")


def read_specification(path):
    """Supply, load, corners, temperatures and the limits the sizer holds, from the locked limits file."""
    path = Path(path)
    table = read_toml(path, "specification", SizingError)
    corners = table.get("corner")
    if not isinstance(corners, list) or not corners:
        raise SizingError(f"{path}: the specification names no corner")
    supplies = {corner.get("vdd") for corner in corners}
    if len(supplies) != 1 or not isinstance(next(iter(supplies)), (int, float)):
        raise SizingError(f"{path}: the corners do not share one supply")
    processes = tuple(corner.get("process") for corner in corners)
    ratio, power = _row(table, "tuning_ratio", path), _row(table, "power_fmax", path)
    prediction = _row(table, "prediction", path)
    temperatures = sorted({float(value) for row in (ratio, power) for value in row.get("at", {}).get("temp", [])})
    if not temperatures:
        raise SizingError(f"{path}: the rows 'tuning_ratio' and 'power_fmax' name no temperature")
    load = power.get("at", {}).get("cload")
    if not isinstance(load, (int, float)) or load <= 0:
        raise SizingError(f"{path}: the row 'power_fmax' names no load")
    if not isinstance(ratio.get("min"), (int, float)) or not isinstance(power.get("max"), (int, float)):
        raise SizingError(f"{path}: the rows 'tuning_ratio' and 'power_fmax' need their limits")
    if power.get("unit") != "nW":
        raise SizingError(f"{path}: the row 'power_fmax' is not in nW")
    control = tuple(float(value) for value in prediction.get("at", {}).get("vctrl", []))
    if not control:
        raise SizingError(f"{path}: the row 'prediction' names no control points")
    duty = _row(table, "duty", path)
    if not all(isinstance(duty.get(key), (int, float)) for key in ("min", "max")) or duty.get("unit") != "%" \
            or not duty["min"] < duty["max"]:
        raise SizingError(f"{path}: the row 'duty' needs a min and a max in %")
    return Specification(path, float(next(iter(supplies))), float(load), processes, tuple(temperatures),
                         power["max"] * 1e-9, float(ratio["min"]), (min(control), max(control)), control,
                         (duty["min"] / 100, duty["max"] / 100))


def read_wiring(path, stages):
    """The model's wiring from a wiring file in fF, or none."""
    if path is None:
        return model.Wiring.none(stages)
    path = Path(path)
    table = read_json(path, "wiring", SizingError)
    if table.get("stages") != stages:
        raise SizingError(f"{path}: the wiring file is for {table.get('stages')!r} stages, not {stages}")
    nets = table.get("wiring_ff")
    coupling = table.get("coupling_ff")
    if not isinstance(nets, dict) or not nets or not isinstance(coupling, dict) or not coupling:
        raise SizingError(f"{path}: the wiring file has no 'wiring_ff' and 'coupling_ff' tables")

    def farads(where, value):
        if not finite_number(value) or value < 0:
            raise SizingError(f"{path}: {where} has wiring {value!r}, not a capacitance in fF")
        return value * 1e-15

    def split(net, kinds):
        table = coupling.get(net)
        if not isinstance(table, dict) or set(table) != set(kinds):
            raise SizingError(f"{path}: net {net} does not split its wiring into {', '.join(kinds)}")
        return {kind: farads(f"net {net} ({kind})", table[kind]) for kind in kinds}

    # Split each ring node and inner node
    nodes = [split(f"n{index}", wiring_tool.RING_COUPLINGS) for index in range(1, stages + 1)]
    inner = {net: [split(wiring_tool.inner_net(index, net), wiring_tool.INNER_COUPLINGS)["held"]
                   for index in range(1, stages + 1)] for net in wiring_tool.INNER_NETS}
    out = farads(f"net {wiring_tool.OUTPUT_NET}", nets.get(wiring_tool.OUTPUT_NET))
    return model.Wiring.from_coupling(nodes, inner["sp"], inner["sn"], out)


# Candidates

def fingers(library, group, corners):
    """Each finger and body of a group that the fit covers at every corner and temperature, or why none does."""
    device = MODELS[group.kind]
    chosen, misses = [], []
    for body in group.bodies:
        for w in group.widths:
            for l in group.lengths:
                statuses = [(corner, library.status(device, w, l, body, *corner)) for corner in corners]
                failed = [(corner, status) for corner, status in statuses if status[0] != "fitted"]
                if failed:
                    (process, temperature), (status, reason) = failed[0]
                    misses.append(f"W = {w:g} um, L = {l:g} um {body} is {status.replace('_', ' ')} at {process}, "
                                  f"{temperature:g} C")
                else:
                    chosen.append((w, l, body))
    if not chosen:
        raise SizingError(f"no finger of group {group.name} is fitted at every corner: " + "; ".join(misses[:4]))
    return chosen


def body_bound(library, group, finger, corners, limit_pct):
    """A corner where a DTMOS diode device alone loses more than the limit to its body at every drive, or None.

    The diode of each mirror (M12 on vbp, M14 on vbn) carries the node's current, so its own body share is a floor
    under the node's summed share. Fingers that share their diffusions lose less than one finger alone, so the
    diode is taken with the most fingers that the group offers it."""
    w, l, body = finger
    if body != "dtmos":
        return None
    diode = {"mirror": "M12", "vbn": "M14"}[group.name]
    count = max(group.counts[diode])
    for corner in corners:
        point = library.point(MODELS[group.kind], w, l, body, *corner)
        bank = model.Bank([point], [Device(diode, point.device, w * count, l, count, body, 1, "bias")])
        vt = thermal_voltage(corner[1])
        drives = numpy.linspace(point.first, point.last, 25)
        channel = bank.current(drives, drives, vt)
        lost = bank.body_current(drives, drives, vt)
        with numpy.errstate(divide="ignore", invalid="ignore"):
            share = numpy.nan_to_num(lost / (channel + lost), nan=0.0)
        if share.min() * 100 > limit_pct:
            return corner, float(share.min())
    return None


def design_area(design, stages):
    """Gate area of the whole block in um2, with every stage counted."""
    ring = sum(design[role].area() for role in model.RING_ROLES)
    return stages * ring + sum(design[role].area() for role in model.BIAS_ROLES + model.BUFFER_ROLES if role in design)


# What a forked worker of Evaluator.map reads: the evaluator and the designs of the call
_FORKED = {}


def _forked(task):
    function, corner, start = task
    return function(_FORKED["evaluator"], _FORKED["designs"][start:start + BATCH], corner)


class Evaluator:
    """The model of many designs at every corner, in batches, on up to jobs processes."""

    def __init__(self, library, specification, target, wiring, collectors=None, jobs=1):
        self.library = library
        self.specification = specification
        self.target = target
        self.wiring = wiring
        self.collectors = collectors
        self.jobs = jobs
        self.corners = [(process, temperature) for process in specification.processes
                        for temperature in specification.temperatures]
        self.corners += [corner for corner in target.crossings if corner not in self.corners]

    def ring(self, designs, corner):
        """The banks and the ring model of one batch of designs at one corner."""
        banks = model.banks(self.library, designs, *corner)
        return banks, model.Ring(banks, self.specification.vdd, corner[1], self.target.stages, self.specification.load,
                                 self.wiring, self.collectors, corner[0])

    def map(self, function, designs, corners):
        """function(evaluator, batch, corner) of every batch of the designs at each corner, a list of batches for each
        corner. Each batch is worked whole by one process, so the figures do not depend on the count of jobs."""
        tasks = [(function, corner, start) for corner in corners for start in range(0, len(designs), BATCH)]
        if self.jobs > 1 and len(tasks) > 1:
            _FORKED.update(evaluator=self, designs=designs)
            try:
                with multiprocessing.get_context("fork").Pool(min(self.jobs, len(tasks))) as pool:
                    results = pool.map(_forked, tasks, chunksize=1)
            finally:
                _FORKED.clear()
        else:
            results = [function(self, designs[start:start + BATCH], corner) for function, corner, start in tasks]
        count = len(tasks) // len(corners)
        return [results[index * count:(index + 1) * count] for index in range(len(corners))]

    def run(self, designs, corner, vctrl, supply=True):
        results = self.map(functools.partial(_evaluate_batch, vctrl=vctrl, supply=supply), designs, [corner])[0]
        return {key: _join([result[key] for result in results]) for key in results[0]}


def _evaluate_batch(evaluator, designs, corner, vctrl, supply):
    return evaluator.ring(designs, corner)[1].evaluate(vctrl, supply)


def _join(values):
    """One result of many batches, for an array, a list of arrays or of names, or a figure that all share."""
    if isinstance(values[0], list):
        if values[0] and isinstance(values[0][0], str):
            return [name for value in values for name in value]
        return [numpy.concatenate([value[index] for value in values]) for index in range(len(values[0]))]
    if numpy.ndim(values[0]) == 0:
        return values[0]
    return numpy.concatenate(values)


def windows(banks_of, result, vdd, control_leg):
    """How far each biased device sits outside its fitted window, in volts.

    The control leg counts only at the top of the control range. Below it, M11 may sit under its window, where
    the fit's weak-inversion exponential carries on and its current is small against M10's."""
    drive, reference = vdd - result["vbp"], vdd - result["vbr"]
    biased = {"M4": drive, "M16": drive, "M12": reference, "M13": reference, "M1": result["vbn"], "M14": result["vbn"],
              "M15": result["vbn"], "M10": vdd + 0.0 * drive, "M3": result["vsg_m3"], "M2": result["vgs_m2"]}
    biased = {role: vgs for role, vgs in biased.items() if role in banks_of}
    if control_leg:
        biased["M11"] = result["vctrl"] + 0.0 * drive
    outside = {role: numpy.maximum(banks_of[role].first - vgs, vgs - banks_of[role].last) for role, vgs in biased.items()}
    return outside


CONSTRAINTS = ("fmax", "energy", "power_fmax", "tuning_ratio", "duty", "headroom", "saturation", "body_current",
               "clamp", "balance", "off_leakage", "fit_window", "stall", "leg_leak", "leg_charge", "signoff_budget",
               "start_asymmetry")


def signoff_devices(banks, stages):
    """Devices of the extracted netlist once its fingers are merged: one for each role of each stage, of the bias
    branch and of the buffer, and one for each element of the two legs."""
    bias = sum(role not in model.REPLICA_ROLES or role in banks for role in model.BIAS_ROLES)
    fixed = stages * len(model.RING_ROLES) + bias - 2 + len(model.BUFFER_ROLES)
    return fixed + banks["M10"].stack + banks["M11"].stack


def core_minutes(devices, budget):
    """User and system time of a whole sign-off run, scaled from a recorded run by a power of the device count."""
    return budget["core_minutes"] * (devices / budget["devices"]) ** budget["exponent"]


def judge(specification, target, corner, low, high, banks):
    """Normalised violation of each constraint at one corner, positive where it fails, with the figures."""
    with numpy.errstate(divide="ignore", invalid="ignore"):
        return _judge(specification, target, corner, low, high, banks)


def _judge(specification, target, corner, low, high, banks):
    goals, vdd = target.goals, specification.vdd
    floor = goals["saturation_thermal_voltages"] * thermal_voltage(corner[1])
    fast = numpy.where(high["frequency"] >= low["frequency"], True, False)
    fmax = numpy.maximum(high["frequency"], low["frequency"])
    fmin = numpy.minimum(high["frequency"], low["frequency"])
    power = numpy.where(fast, high["power"], low["power"])
    figures = {"fmax_hz": fmax, "fmin_hz": fmin, "ratio": fmax / fmin, "power_fmax_w": power}
    violation = {}
    figures["energy_j"] = power / fmax
    if corner == ("tt", 27.0):
        violation["fmax"] = numpy.abs(fmax / (goals["fmax_khz"] * 1e3) - 1) * 100 / max(goals["fmax_tolerance_pct"], 1e-9) - 1
        violation["energy"] = figures["energy_j"] / (goals["energy_fj"] * 1e-15) - 1
    violation["power_fmax"] = power / (specification.power_limit * (1 - goals["power_margin_pct"] / 100)) - 1
    violation["tuning_ratio"] = 1 - figures["ratio"] / (specification.ratio_limit * (1 + goals["ratio_margin_pct"] / 100))

    # Hold the duty cycle and its mismatch spread inside the row's window
    lowest, highest = specification.duty_limits
    centre, half = (lowest + highest) / 2, (highest - lowest) / 2
    reach = [numpy.abs(point["duty"] - centre) + goals["duty_sigmas"] * point["duty_sigma"] for point in (high, low)]
    worst_duty = numpy.where(reach[0] >= reach[1], 0, 1)
    figures["duty"] = numpy.where(worst_duty == 0, high["duty"], low["duty"])
    figures["duty_sigma"] = numpy.where(worst_duty == 0, high["duty_sigma"], low["duty_sigma"])
    violation["duty"] = numpy.maximum(reach[0], reach[1]) / half - 1
    headroom = numpy.minimum.reduce([point[node] for point in (high, low) for node in ("vbr", "vbp")])
    drains = {"M4": numpy.minimum(high["vsd_m4"], low["vsd_m4"]), "M1": numpy.minimum(high["vds_m1"], low["vds_m1"]),
              "M13": numpy.minimum(vdd - high["vbn"], vdd - low["vbn"])}
    saturation = numpy.minimum.reduce(list(drains.values()))
    figures["saturation_role"] = [list(drains)[index] for index in numpy.argmin(numpy.array(list(drains.values())), axis=0)]
    violation["headroom"] = 1 - headroom / floor
    violation["saturation"] = 1 - saturation / floor

    # Hold the body shares where the target bounds them, and report the share of vbn where it does not
    body = numpy.maximum.reduce([point["body_vbn"] / point["i13"] for point in (high, low)])
    if "body_pct" in goals:
        body = numpy.maximum.reduce([body] + [(point["body_vbr"] + point["body_vbp"]) / (point["i10"] + point["i11"])
                                              for point in (high, low)])
        violation["body_current"] = body * 100 / goals["body_pct"] - 1
    clamp_high = numpy.minimum(high["clamp_high"], low["clamp_high"])
    clamp_low = numpy.maximum(high["clamp_low"], low["clamp_low"])
    violation["clamp"] = numpy.maximum(1 - clamp_high / (model.CLAMP_FRACTION * vdd),
                                       clamp_low / ((1 - model.CLAMP_FRACTION) * vdd) - 1)
    balance = numpy.maximum.reduce([numpy.maximum(point["i_p"], point["i_n"]) / numpy.minimum(point["i_p"], point["i_n"])
                                    for point in (high, low)])
    violation["balance"] = (balance - 1) * 100 / goals["balance_pct"] - 1
    leakage = numpy.minimum.reduce([numpy.minimum(point["i_p"] / numpy.maximum(point["leak_n"], 1e-30),
                                                  point["i_n"] / numpy.maximum(point["leak_p"], 1e-30))
                                    for point in (high, low)])
    violation["stall"] = numpy.where(high["stalled"] | low["stalled"], 1.0, -1.0)
    figures["edge_over_leakage"] = numpy.where(high["stalled"] | low["stalled"], 0.0, leakage)

    # Hold each off switch's leakage under a share of the starving current at fmin
    figures["off_leakage"] = numpy.where(fast, _off_share(low), _off_share(high))
    violation["off_leakage"] = figures["off_leakage"] * 100 / goals["off_leakage_pct"] - 1

    # Hold what a deep leg costs: leakage, charge time after supply rise and sign-off time
    # Each leg is judged where it carries its current, M10 at both ends and M11 at the top of the control range.
    leaked = numpy.maximum.reduce([high["leaked10"], low["leaked10"], high["leaked11"]])
    charge = numpy.maximum(low["charge10"] / low["i10"], high["charge11"] / high["i11"]) * fmin
    devices = signoff_devices(banks, target.stages)
    minutes = core_minutes(devices, target.budget)
    figures.update(leg_leak=leaked, leg_charge=charge, signoff_devices=devices, core_minutes=minutes)
    violation["leg_leak"] = leaked * 100 / goals["leg_leak_pct"] - 1
    violation["leg_charge"] = charge / goals["leg_charge_periods"] - 1
    violation["signoff_budget"] = minutes / goals["signoff_core_minutes"] - 1

    # Load the last ring node more than the others, so that the ring starts from its own asymmetry
    asymmetry = numpy.minimum.reduce([nodes[-1] / (sum(nodes[:-1]) / (len(nodes) - 1)) - 1
                                      for nodes in (high["node_rise"], high["node_fall"])])
    figures["start_asymmetry"] = asymmetry
    violation["start_asymmetry"] = 1 - asymmetry * 100 / goals["start_asymmetry_pct"]
    outside = [windows(banks, high, vdd, True), windows(banks, low, vdd, False)]
    roles = sorted(outside[0])
    stacked = numpy.array([numpy.maximum(outside[0][role], outside[1].get(role, -numpy.inf)) for role in roles])
    worst_window = stacked.max(axis=0)
    figures["window_role"] = [roles[index] for index in stacked.argmax(axis=0)]
    violation["fit_window"] = worst_window / WINDOW_SCALE
    figures.update(headroom_v=headroom, saturation_v=saturation, body_fraction=body, balance=balance,
                   clamp_high_v=clamp_high, clamp_low_v=clamp_low, window_v=worst_window)
    return violation, figures


def _off_share(point):
    """The larger leakage of the two off switches of a stage, as a share of the starving current it fights."""
    return numpy.maximum(point["leak_n"] / (point["i_p"] + point["leak_n"]), point["leak_p"] / (point["i_n"] + point["leak_p"]))


def _limits(specification, target):
    goals = target.goals
    return {"fmax": f"{goals['fmax_khz']:g} kHz within {goals['fmax_tolerance_pct']:g} %",
            "power_fmax": f"at most {specification.power_limit * 1e9 * (1 - goals['power_margin_pct'] / 100):.4g} nW",
            "tuning_ratio": f"at least {specification.ratio_limit * (1 + goals['ratio_margin_pct'] / 100):.4g}",
            "headroom": f"the gate of each pfet diode at least {goals['saturation_thermal_voltages']:g} V_T",
            "saturation": f"V_DS of M4, M1 and M13 at least {goals['saturation_thermal_voltages']:g} V_T",
            "body_current": f"at most {goals.get('body_pct', math.inf):g} % of the mirror current",
            "clamp": f"a node under DTMOS gates within {100 * (1 - model.CLAMP_FRACTION):g} % of its rail",
            "balance": f"pull-up and pull-down within {goals['balance_pct']:g} %",
            "energy": f"at most {goals['energy_fj']:g} fJ per cycle at fmax",
            "duty": f"{goals['duty_sigmas']:g} sigma of mismatch inside {specification.duty_limits[0] * 100:g} to "
                    f"{specification.duty_limits[1] * 100:g} %",
            "off_leakage": f"each off switch under {goals['off_leakage_pct']:g} % of the starving current at fmin",
            "fit_window": "every biased device inside its fitted window",
            "stall": "each edge's current above the off chain's leakage",
            "leg_leak": f"at most {goals['leg_leak_pct']:g} % of a leg's top current leaked",
            "leg_charge": f"at most {goals['leg_charge_periods']:g} periods of fmin",
            "signoff_budget": f"at most {goals['signoff_core_minutes']:g} core-minutes",
            "start_asymmetry": f"at least {goals['start_asymmetry_pct']:g} %"}


def _judge_batch(evaluator, designs, corner):
    specification = evaluator.specification
    banks, ring = evaluator.ring(designs, corner)
    low, high = ring.evaluate(specification.control[0]), ring.evaluate(specification.control[1])
    return judge(specification, evaluator.target, corner, low, high, banks)


def _joined(parts):
    return tuple({key: _join([part[side][key] for part in parts]) for key in parts[0][side]} for side in (0, 1))


def judge_corner(evaluator, designs, corner):
    """Violations and figures of some designs at one corner, at both ends of the control range."""
    return _joined(evaluator.map(_judge_batch, designs, [corner])[0])


def worst_of(violation, corner, worst, where, indices):
    """Fold one corner's violations into the worst so far of the designs at indices."""
    for name, values in violation.items():
        values = numpy.nan_to_num(values, nan=numpy.inf)
        better = values > worst[indices]
        worst[indices[better]] = values[better]
        for index in indices[better]:
            where[index] = (name, corner)


# Search

def _option_bank(library, parts, corner):
    points = [library.point(part.model, part.finger, part.l, part.body, *corner) for part in parts]
    return model.Bank(points, parts)


def bias_legs(library, specification, target, corners, report):
    """Pairs of M10 and M11 whose currents give the tuning ratio with margin at every corner, least area first.

    The drain of both legs is taken at a third of the supply here. The full model then solves vbp."""
    vdd = specification.vdd
    low_control, high_control = specification.control
    options = {}
    for name in ("M10", "M11"):
        group = target.groups[name]
        options[name] = [Device(name, MODELS[group.kind], w, l, 1, body, stack, "bias")
                         for w, l, body in fingers(library, group, corners) for stack in group.stacks
                         if stack == 1 or all(library.stack_status(MODELS[group.kind], w, l, body, *corner)[0] == "fitted"
                                              for corner in corners)]
        if not options[name]:
            raise SizingError(f"no leg of group {name} has fitted stack terms at every corner")
    fixed = numpy.zeros(len(options["M10"])), numpy.zeros(len(options["M11"]))
    ratio = numpy.full((len(options["M10"]), len(options["M11"])), numpy.inf)
    reference = None
    for corner in corners:
        vt = thermal_voltage(corner[1])
        fixed_leg = _option_bank(library, options["M10"], corner).leg(vdd, vdd / 3, vt, vdd)[0]
        control_leg = _option_bank(library, options["M11"], corner)
        high = control_leg.leg(high_control, vdd / 3, vt, vdd)[0]
        low = control_leg.leg(low_control, vdd / 3, vt, vdd)[0]
        ratio = numpy.minimum(ratio, (fixed_leg[:, None] + high[None, :]) / (fixed_leg[:, None] + low[None, :]))
        if corner == ("tt", 27.0):
            reference = fixed_leg[:, None] + high[None, :]
    if reference is None:
        raise SizingError(f"{specification.path}: the specification has no tt corner at 27 C for the fmax target")
    required = specification.ratio_limit * (1 + target.goals["ratio_margin_pct"] / 100)
    area = numpy.array([part.area() for part in options["M10"]])[:, None] + \
        numpy.array([part.area() for part in options["M11"]])[None, :]
    passing = numpy.argwhere(ratio >= required)
    if len(passing) == 0:
        raise SizingError(f"no pair of M10 and M11 gives a current ratio of {required:.3g} at every corner "
                          f"(best {ratio.max():.3g})")

    # Keep the pairs that no other pair beats on both area and ratio within each step of 1 % of reference
    bins = {}
    for i, j in passing:
        step = int(math.floor(math.log(reference[i, j]) / math.log(1.01)))
        bins.setdefault(step, []).append((float(area[i, j]), -float(ratio[i, j]), int(i), int(j)))
    legs = []
    for step in sorted(bins):
        best_ratio = -numpy.inf
        for leg_area, negative_ratio, i, j in sorted(bins[step]):
            if -negative_ratio > best_ratio:
                best_ratio = -negative_ratio
                legs.append((options["M10"][i], options["M11"][j], float(reference[i, j]), best_ratio))
    legs.sort(key=lambda leg: (leg[2], leg[0].area() + leg[1].area()))
    report(f"furlong size: {len(passing)} of {ratio.size} pairs of M10 and M11 give the ratio, "
           f"{len(legs)} kept from {legs[0][2] * 1e9:.3g} to {legs[-1][2] * 1e9:.3g} nA")
    return legs


class Space:
    """The search space of a target: a design is one index into each list of choices."""

    VARIABLES = ("mirror", "M4", "M12", "M13", "vbn", "M1", "M14", "M3", "M3_count", "M2", "M2_count", "leg")
    # Place the counts of the replica's devices after those of M13 and M14
    REPLICA_VARIABLES = {"M16": "M13", "M15": "M14"}

    def __init__(self, library, target, corners, legs, report):
        groups = target.groups
        self.target = target
        self.legs = legs
        choices = {name: fingers(library, groups[name], corners) for name in ("mirror", "vbn", "M3", "M2")}
        for name in ("mirror", "vbn") if "body_pct" in target.goals else ():
            kept = []
            for finger in choices[name]:
                bound = body_bound(library, groups[name], finger, corners, target.goals["body_pct"])
                if bound is None:
                    kept.append(finger)
                else:
                    (process, temperature), share = bound
                    report(f"furlong size: {name} finger W = {finger[0]:g} um, L = {finger[1]:g} um {finger[2]} loses "
                           f"at least {share * 100:.3g} % to its body at {process}, {temperature:g} C, and is left out")
            if not kept:
                raise SizingError(f"every finger of group {name} loses more than {target.goals['body_pct']:g} % of "
                                  f"its current to its body at some corner")
            choices[name] = kept
        self.options = {"mirror": choices["mirror"], "M4": groups["mirror"].counts["M4"],
                        "M12": groups["mirror"].counts["M12"], "M13": groups["mirror"].counts["M13"],
                        "vbn": choices["vbn"], "M1": groups["vbn"].counts["M1"], "M14": groups["vbn"].counts["M14"],
                        "M3": choices["M3"], "M3_count": groups["M3"].counts["M3"], "M2": choices["M2"],
                        "M2_count": groups["M2"].counts["M2"], "leg": legs}
        self.replica = target.replica
        self.variables = self.VARIABLES
        if self.replica:
            for name, after in self.REPLICA_VARIABLES.items():
                self.options[name] = groups["mirror" if name == "M16" else "vbn"].counts[name]
                position = self.variables.index(after) + 1
                self.variables = self.variables[:position] + (name,) + self.variables[position:]

        # Search the buffer devices after the core, from the first size that each lists
        self.buffer = tuple(target.buffer or {})
        for role in self.buffer:
            group = target.buffer[role]
            self.options[role] = fingers(library, group, corners)
            self.options[role + "_count"] = group.counts[role]
            self.variables += (role, role + "_count")
        self.fingers = FINGERS + self.buffer
        self.sizes = tuple(len(self.options[name]) for name in self.variables)

    def design(self, genome):
        pick = {name: self.options[name][index] for name, index in zip(self.variables, genome)}
        leg = pick["leg"]
        searched = {role: part(role, pick[role], pick[role + "_count"]) for role in self.buffer}
        groups = {"M4": "mirror", "M12": "mirror", "M13": "mirror", "M16": "mirror", "M1": "vbn", "M14": "vbn",
                  "M15": "vbn"}
        core = {role: part(role, pick[group], pick[role]) for role, group in groups.items() if role in pick}
        return core | {"M3": part("M3", pick["M3"], pick["M3_count"]), "M2": part("M2", pick["M2"], pick["M2_count"]),
                       "M10": leg[0], "M11": leg[1]} | self.target.fixed | searched

    def nearest(self, name, wanted):
        """Index of the count of a variable nearest a wanted count."""
        counts = self.options[name]
        return counts.index(nearest_count(counts, wanted))

    def cores(self):
        """Every design over the fingers and the counts of M4, M1, M3 and M2, every second one of a long list,
        with M14 at two and at thirty-two times M1, M12 as M4, M13 as M4 in the ratio of M14 to M1, the replica M15
        as M1, M16 as M4 and the middle leg, for the funnel to scale. The pull-up then carries what M1 carries.
        The wide M14 keeps the summed body current of vbn small where DTMOS fingers lose several percent of their own
        current to their bodies."""
        names = ("mirror", "M4", "vbn", "M1", "M3", "M3_count", "M2", "M2_count")
        genomes = []
        ranges = [range(0, len(self.options[name]), FUNNEL_STRIDE if len(self.options[name]) > SHORT_LIST else 1)
                  if name not in FINGERS else range(len(self.options[name])) for name in names]
        for *values, diode_ratio in itertools.product(*ranges, DIODE_RATIOS):
            genome = dict(zip(names, values))
            n4 = self.options["M4"][genome["M4"]]
            genome["M14"] = self.nearest("M14", diode_ratio * self.options["M1"][genome["M1"]])
            ratio = self.options["M14"][genome["M14"]] / self.options["M1"][genome["M1"]]
            genome.update(M12=self.nearest("M12", n4), M13=self.nearest("M13", n4 * ratio), leg=len(self.legs) // 2)
            if self.replica:
                genome.update(M16=self.nearest("M16", n4), M15=self.nearest("M15", self.options["M1"][genome["M1"]]))
            genomes.append(tuple(genome.get(name, 0) for name in self.variables))
        return list(dict.fromkeys(genomes))

    def neighbours(self, genome):
        """Every design one step away: another finger, a count one or more places along its list, or the whole
        pfet mirror scaled."""
        result = []
        for position, size in enumerate(self.sizes):
            if self.variables[position] in self.fingers:
                result += [genome[:position] + (value,) + genome[position + 1:] for value in range(size)
                           if value != genome[position]]
                continue
            for step in STEPS:
                if step >= size:
                    continue
                for sign in (-1, 1):
                    value = genome[position] + sign * step
                    if 0 <= value < size:
                        result.append(genome[:position] + (value,) + genome[position + 1:])

        # Scale the whole pfet mirror, which keeps its ratios and changes its current density
        for factor in MIRROR_FACTORS:
            moved = list(genome)
            for name in ("M4", "M12", "M13", "M16")[:4 if self.replica else 3]:
                position = self.variables.index(name)
                moved[position] = self.nearest(name, self.options[name][genome[position]] * factor)
            if tuple(moved) != genome:
                result.append(tuple(moved))
        return result


def part(role, finger, count):
    """A device of a role built from a count of one finger."""
    w, l, body = finger
    return Device(role, MODELS[KINDS[role]], w * count, l, count, body, 1, ROLE_OF[role])


def nearest_count(counts, wanted):
    """The allowed count nearest a wanted one on a log scale, the smaller on a tie."""
    return min(counts, key=lambda count: (abs(math.log(count / max(wanted, 1e-9))), count))


def _nearest(legs, currents, ratios=None):
    """Index of the leg whose reference current is nearest each wanted current on a log scale, among the legs
    whose current ratio reaches the wanted ratio where one does."""
    logs = numpy.log([leg[2] for leg in legs])
    distance = numpy.abs(logs[None, :] - numpy.log(currents)[:, None])
    if ratios is not None:
        enough = numpy.array([leg[3] for leg in legs])[None, :] >= ratios[:, None]
        distance = numpy.where(enough | ~enough.any(axis=1, keepdims=True), distance, numpy.inf)
    return distance.argmin(axis=1)


SCALING_PASSES = 3
RATIO_SPREAD = 0.05
SEEDS = 24
SHORTLIST = 200
WALK_PASSES = 2
STEPS = (1, 4, 16)
MIRROR_FACTORS = (0.5, 2.0)
FINGERS = ("mirror", "vbn", "M3", "M2")
FUNNEL_STRIDE = 2
DIODE_RATIOS = (2, 32)
SHORT_LIST = 4
ROUNDS = 60


def scale(evaluator, space, genomes, passes):
    """The designs with the leg picked for the fmax target and balanced edges, at tt and 27 C.

    The edges are balanced by M13, which sets the pull-down, or by M16, which sets the pull-up where the target has
    the replica.

    Each pass takes the frequency as proportional to the reference current, and asks of the leg the current ratio
    that gives the frequency ratio, as the typical corner compresses it."""
    specification, target = evaluator.specification, evaluator.target
    typical = ("tt", 27.0)
    goal = target.goals["fmax_khz"] * 1e3
    required = specification.ratio_limit * (1 + target.goals["ratio_margin_pct"] / 100)
    balancing = "M16" if space.replica else "M13"
    leg_position, balance_position = space.variables.index("leg"), space.variables.index(balancing)
    for _ in range(passes):
        designs = [space.design(genome) for genome in genomes]
        high = evaluator.run(designs, typical, specification.control[1], supply=False)
        low = evaluator.run(designs, typical, specification.control[0], supply=False)
        frequency = numpy.maximum(high["frequency"], 1e-3)
        wanted = numpy.array([space.legs[genome[leg_position]][2] for genome in genomes]) * goal / frequency
        compression = (frequency / numpy.maximum(low["frequency"], 1e-3)) / \
            ((high["i10"] + high["i11"]) / (low["i10"] + low["i11"]))
        picks = _nearest(space.legs, wanted, required * (1 + RATIO_SPREAD) / numpy.maximum(compression, 1e-3))
        balance = high["i_p"] / high["i_n"]
        genomes = [genome[:balance_position]
                   + (space.nearest(balancing, space.options[balancing][genome[balance_position]] * ratio),)
                   + genome[balance_position + 1:leg_position] + (int(pick),) + genome[leg_position + 1:]
                   for genome, ratio, pick in zip(genomes, balance, picks)]
    return genomes


def funnel(evaluator, space, report):
    """The seeds of the walks, best first, and the count of choices they came from.

    Every core is scaled, and the best at tt and 27 C are judged at every corner."""
    genomes = space.cores()
    choices = len(genomes)
    report(f"furlong size: {choices} choices of the stage and mirror")
    genomes = scale(evaluator, space, genomes, SCALING_PASSES)
    report(f"furlong size: reference and {'M16' if space.replica else 'M13'} scaled at tt, 27 C in {SCALING_PASSES} passes")
    violation, figures = judge_corner(evaluator, [space.design(genome) for genome in genomes], ("tt", 27.0))
    total = sum(numpy.maximum(numpy.nan_to_num(values, nan=1e9), 0) for values in violation.values())
    shortlist = list(dict.fromkeys(genomes[index] for index in numpy.argsort(total, kind="stable")[:SHORTLIST]))
    total = score(evaluator, [space.design(genome) for genome in shortlist])[0]
    report(f"furlong size: the best {len(shortlist)} at tt, 27 C judged at every corner")
    return [shortlist[index] for index in numpy.argsort(total, kind="stable")], choices


def score(evaluator, designs):
    """Summed violation over every constraint and corner of each design, and its worst constraint and corner."""
    total = numpy.zeros(len(designs))
    worst = numpy.full(len(designs), -numpy.inf)
    where = [None] * len(designs)
    tables = {}
    judged = evaluator.map(_judge_batch, designs, evaluator.corners)
    for corner, parts in zip(evaluator.corners, judged):
        violation, figures = _joined(parts)
        tables[corner] = figures
        for values in violation.values():
            total += numpy.maximum(numpy.nan_to_num(values, nan=1e9), 0)
        worst_of(violation, corner, worst, where, numpy.arange(len(designs)))
    return total, worst, where, tables


def search(target, report, jobs=1):
    specification = read_specification(target.specification)
    library = model.Library(target.fit)
    wiring = read_wiring(target.wiring, target.stages)
    collectors = npn.read_table(target.npn) if target.npn else None
    evaluator = Evaluator(library, specification, target, wiring, collectors, jobs)
    if ("tt", 27.0) not in evaluator.corners:
        raise SizingError(f"{specification.path}: the specification has no tt corner at 27 C for the fmax target")
    for _, temperature in evaluator.corners:
        check_conditions(library, specification.vdd, temperature, specification.load, [0.0, specification.vdd])

    # Scale every core, then walk from the best few
    legs = bias_legs(library, specification, target, evaluator.corners, report)
    space = Space(library, target, evaluator.corners, legs, report)
    ranked, choices = funnel(evaluator, space, report)
    seeds = list(dict.fromkeys(ranked[:SEEDS]))
    current = seeds
    current_score = score(evaluator, [space.design(genome) for genome in current])
    seen = set(current)
    for round_number in range(ROUNDS):
        candidates = []
        owners = []
        for index, genome in enumerate(current):
            for neighbour in space.neighbours(genome):
                if neighbour not in seen:
                    seen.add(neighbour)
                    candidates.append(neighbour)
                    owners.append(index)
        if not candidates:
            break
        candidates = scale(evaluator, space, candidates, WALK_PASSES)
        designs = [space.design(genome) for genome in candidates]
        total, worst, where, tables = score(evaluator, designs)
        area = numpy.array([design_area(design, target.stages) for design in designs])
        moved = 0
        for index, genome in enumerate(current):
            mine = [position for position, owner in enumerate(owners) if owner == index]
            if not mine:
                continue
            best = min(mine, key=lambda position: (total[position], area[position]))
            base_total = current_score[0][index]
            base_area = design_area(space.design(genome), target.stages)
            both_meet = total[best] <= 1e-12 and base_total <= 1e-12
            if total[best] < base_total - 1e-12 or (both_meet and area[best] < base_area - 1e-9):
                current[index] = candidates[best]
                current_score[0][index] = total[best]
                current_score[1][index] = worst[best]
                current_score[2][index] = where[best]
                moved += 1
        feasible = int((current_score[0] <= 1e-12).sum())
        report(f"furlong size: step {round_number + 1}, {len(candidates)} designs tried, {moved} of {len(current)} "
               f"walks moved, {feasible} meet every constraint")
        if moved == 0:
            break

    # Take the least area among the feasible ends of the walks
    designs = [space.design(genome) for genome in current]
    total, worst, where, tables = score(evaluator, designs)
    feasible = [index for index in range(len(designs)) if worst[index] <= 0]
    statistics = {"legs": len(legs), "choices": choices, "walks": len(current), "tried": len(seen),
                  "feasible_walks": len(feasible)}
    if not feasible:
        closest = int(numpy.argmin(worst))
        name, corner = where[closest]
        detail = _describe(name, tables[corner], closest, specification, target)

        # Name every constraint that the closest sizing misses, at its worst corner
        misses = {}
        for other in evaluator.corners:
            violation, figures = judge_corner(evaluator, [designs[closest]], other)
            for constraint, values in violation.items():
                value = float(numpy.nan_to_num(values[0], nan=numpy.inf))
                if value > 0 and value > misses.get(constraint, (0.0,))[0]:
                    misses[constraint] = (value, other, _describe(constraint, figures, 0, specification, target))
        for constraint, (value, other, words) in sorted(misses.items(), key=lambda item: -item[1][0]):
            report(f"furlong size: the closest sizing misses {constraint} at {other[0]}, {other[1]:g} C: {words}")
        report("furlong size: the closest sizing is " + ", ".join(
            f"{role} {part.nf}x{part.finger:g}/{part.l:g}{' stack ' + str(part.stack) if part.stack > 1 else ''}"
            f"{' dtmos' if part.body == 'dtmos' else ''}" for role, part in designs[closest].items()))
        raise SizingError(f"no sizing of the {len(seen)} tried meets the target; the closest fails {name} at "
                          f"{corner[0]}, {corner[1]:g} C ({detail})")
    chosen = min(feasible, key=lambda index: (design_area(designs[index], target.stages), index))
    return designs[chosen], statistics, evaluator


def _describe(name, figures, index, specification, target):
    """The figure of a constraint for one design and its limit, in words."""
    value = {"fmax": f"fmax {figures['fmax_hz'][index] / 1e3:.4g} kHz",
             "power_fmax": f"power at fmax {figures['power_fmax_w'][index] * 1e9:.4g} nW",
             "tuning_ratio": f"tuning ratio {figures['ratio'][index]:.4g}",
             "headroom": f"pfet diode gate {figures['headroom_v'][index] * 1e3:.3g} mV",
             "saturation": f"{figures['saturation_role'][index]} V_DS {figures['saturation_v'][index] * 1e3:.3g} mV",
             "body_current": f"body current {figures['body_fraction'][index] * 100:.3g} %",
             "clamp": f"levels {figures['clamp_low_v'][index]:.3g} and {figures['clamp_high_v'][index]:.3g} V",
             "balance": f"pull-up over pull-down {figures['balance'][index]:.3g}",
             "energy": f"energy {figures['energy_j'][index] * 1e15:.4g} fJ per cycle",
             "duty": f"duty {figures['duty'][index] * 100:.3g} % with sigma {figures['duty_sigma'][index] * 100:.3g} %",
             "off_leakage": f"off leakage {figures['off_leakage'][index] * 100:.3g} % of the starving current",
             "fit_window": f"{figures['window_role'][index]} {abs(figures['window_v'][index]) * 1e3:.3g} mV "
                           f"{'outside' if figures['window_v'][index] > 0 else 'inside'} the edge of its fitted window",
             "stall": f"least edge current {figures['edge_over_leakage'][index]:.3g} times the off chain's leakage",
             "leg_leak": f"{figures['leg_leak'][index] * 100:.3g} % of a leg's top current leaked",
             "leg_charge": f"leg charge time {figures['leg_charge'][index]:.3g} periods of fmin",
             "signoff_budget": f"{figures['signoff_devices'][index]:.0f} devices, about "
                               f"{figures['core_minutes'][index]:.3g} core-minutes of sign-off",
             "start_asymmetry": f"last ring node {figures['start_asymmetry'][index] * 100:.3g} % above the mean of the "
                                f"others"}[name]
    return f"{value} against {_limits(specification, target)[name]}"


# Output

def _round(value, digits=5):
    return float(f"{float(value):.{digits}g}") + 0.0


TERMS = {"vbr": ("vbr_v", 1), "vbp": ("vbp_v", 1), "vbn": ("vbn_v", 1), "i10": ("i10_na", 1e9),
         "i11": ("i11_na", 1e9), "i12": ("i12_na", 1e9), "i13": ("i13_na", 1e9), "i14": ("i14_na", 1e9),
         "i15": ("i15_na", 1e9), "i16": ("i16_na", 1e9), "body_vbn": ("body_vbn_na", 1e9),
         "body_vbr": ("body_vbr_na", 1e9), "body_vbp": ("body_vbp_na", 1e9), "i_p": ("pull_up_na", 1e9), "i_n": ("pull_down_na", 1e9),
         "leak_p": ("leak_up_na", 1e9), "leak_n": ("leak_down_na", 1e9), "switching": ("switching_v", 1),
         "rise_lag": ("rise_lag_v", 1), "fall_lag": ("fall_lag_v", 1), "inner_p": ("inner_up_ff", 1e15),
         "inner_n": ("inner_down_ff", 1e15), "capacitance_rise": ("ring_rise_ff", 1e15),
         "capacitance_fall": ("ring_fall_ff", 1e15),
         "rise": ("rise_us", 1e6), "fall": ("fall_us", 1e6), "delay_ratio": ("delay_ratio", 1), "ring_current": ("ring_na", 1e9),
         "buffer_current": ("buffer_na", 1e9), "leakage_current": ("leakage_na", 1e9),
         "clamp_current": ("clamp_na", 1e9), "collector_current": ("collector_na", 1e9),
         "supply_current": ("supply_na", 1e9),
         "control_current": ("control_na", 1e9)}


def terms(result, index=0):
    """The model terms of one design at one point, in the units their names give."""
    entry = {"frequency_khz": _round(result["frequency"][index] / 1e3), "power_nw": _round(result["power"][index] * 1e9)}
    for key, (name, scale) in TERMS.items():
        entry[name] = _round(numpy.asarray(result[key])[index] * scale if numpy.ndim(result[key]) else result[key] * scale)
    entry["node_rise_ff"] = [_round(node[index] * 1e15) for node in result["node_rise"]]
    entry["node_fall_ff"] = [_round(node[index] * 1e15) for node in result["node_fall"]]
    return entry


def check_conditions(library, vdd, temperature, load, controls):
    """Refuse a supply, temperature, load or control voltage that the model was not fitted or written for."""
    low, high = library.supply_range()
    if not low <= vdd <= high:
        raise SizingError(f"a supply of {vdd:g} V is outside the {low:g} to {high:g} V that {library.path} was fitted for")
    temperatures = library.temperatures()
    if temperature not in temperatures:
        raise SizingError(f"a temperature of {temperature:g} C is not one of the {', '.join(f'{value:g}' for value in temperatures)} C "
                          f"that {library.path} was fitted at")
    if not finite_number(load) or load < 0:
        raise SizingError(f"a load of {load * 1e15:g} fF is not a capacitance of 0 fF or more")
    # The tuning bench drives VCTRL to 0.6 V at the low supply too, which the fitted gates cover
    for vctrl in controls:
        if not finite_number(vctrl) or not 0 <= vctrl <= high:
            raise SizingError(f"VCTRL = {vctrl:g} V is outside 0 to {high:g} V, the greatest voltage that "
                              f"{library.path} was swept to")


def predict(library, parts, stages, vdd, load, wiring, corner, temperature, controls, collectors=None):
    """Frequency, power and model terms of one design at some control voltages."""
    check_conditions(library, vdd, temperature, load, controls)
    banks = model.banks(library, [parts], corner, temperature)
    ring = model.Ring(banks, vdd, temperature, stages, load, wiring, collectors, corner)
    return [{"vctrl": _round(vctrl), **terms(ring.evaluate(vctrl))} for vctrl in controls]


def device_table(design):
    return {role: {"model": part.model, "w": _round(part.w), "l": _round(part.l), "nf": part.nf, "body": part.body,
                   "stack": part.stack} for role, part in sorted(design.items(), key=lambda item: model.ROLES.index(item[0]))}


def worst_by_constraint(records):
    """The corner where each constraint comes closest to failing, the first on a tie.

    Each record is a corner, the violation of each constraint there and the words that describe it."""
    worst = {}
    for corner, violations, words in records:
        for name, value in violations.items():
            if name not in worst or value > worst[name]["margin"]:
                worst[name] = {"margin": value, "corner": corner[0], "temperature": corner[1], "worst": words[name]}
    return worst


def document(target, design, statistics, evaluator):
    specification, library = evaluator.specification, evaluator.library
    corners = []
    records = []
    single = [design]
    for corner in evaluator.corners:
        low = evaluator.run(single, corner, specification.control[0])
        high = evaluator.run(single, corner, specification.control[1])
        banks = model.banks(library, single, *corner)
        violation, figures = judge(specification, target, corner, low, high, banks)
        corners.append({"corner": corner[0], "temperature": corner[1],
                        "fmax_khz": _round(figures["fmax_hz"][0] / 1e3), "fmin_khz": _round(figures["fmin_hz"][0] / 1e3),
                        "ratio": _round(figures["ratio"][0]), "power_fmax_nw": _round(figures["power_fmax_w"][0] * 1e9),
                        "headroom_v": _round(figures["headroom_v"][0]), "least_vds_v": _round(figures["saturation_v"][0]),
                        "body_pct": _round(figures["body_fraction"][0] * 100), "balance": _round(figures["balance"][0]),
                        "energy_fj": _round(figures["energy_j"][0] * 1e15), "duty_pct": _round(figures["duty"][0] * 100),
                        "duty_sigma_pct": _round(figures["duty_sigma"][0] * 100),
                        "off_leakage_pct": _round(figures["off_leakage"][0] * 100),
                        "leg_leak_pct": _round(figures["leg_leak"][0] * 100),
                        "leg_charge_periods": _round(figures["leg_charge"][0])})
        records.append((corner, {name: float(values[0]) for name, values in violation.items()},
                        {name: _describe(name, figures, 0, specification, target) for name in violation}))
    constraints = worst_by_constraint(records)

    # Take each leg figure at the corner where its constraint comes closest
    worst = {name: next(entry for entry in corners if (entry["corner"], entry["temperature"]) ==
                        (constraints[name]["corner"], constraints[name]["temperature"]))
             for name in ("leg_leak", "leg_charge")}
    legs = {"leaked_pct": worst["leg_leak"]["leg_leak_pct"], "leaked_corner": constraints["leg_leak"]["corner"],
            "leaked_temperature": constraints["leg_leak"]["temperature"],
            "charge_periods": worst["leg_charge"]["leg_charge_periods"],
            "charge_corner": constraints["leg_charge"]["corner"],
            "charge_temperature": constraints["leg_charge"]["temperature"],
            "signoff_devices": int(figures["signoff_devices"][0]), "core_minutes": _round(figures["core_minutes"][0], 3),
            "area_um2": _round(design["M10"].area() + design["M11"].area())}
    points = predict(library, design, target.stages, specification.vdd, specification.load, evaluator.wiring, "tt", 27.0,
                     specification.prediction_control, evaluator.collectors)
    sources = f"{target.path.as_posix()} with {target.fit.as_posix()}"
    table = {
        "generated": f"Generated by furlong size from {sources}. Do not edit.",
        "target": target.path.as_posix(), "fit": target.fit.as_posix(), "specification": specification.path.as_posix(),
        "wiring": target.wiring.as_posix() if target.wiring else None,
        "npn": target.npn.as_posix() if target.npn else None,
        "block": {"name": target.name, "stages": target.stages, "vdd": specification.vdd},
        "area_um2": _round(design_area(design, target.stages)),
        "devices": device_table(design),
        "prediction": {"corner": "tt", "temperature": 27.0, "load_ff": _round(specification.load * 1e15), "points": points},
        "corners": corners,
        "legs": legs,
        "constraints": {name: {"worst": entry["worst"], "corner": entry["corner"], "temperature": entry["temperature"],
                               "margin": _round(-entry["margin"], 3)}
                        for name, entry in sorted(constraints.items(), key=lambda item: CONSTRAINTS.index(item[0]))},
        "search": statistics,
    }
    return json.dumps(table, indent=1) + "\n"


def run(target_path, output, report=None, jobs=1):
    report = report or (lambda line: print(line, file=sys.stderr, flush=True))
    target = read_target(target_path)
    try:
        design, statistics, evaluator = search(target, report, jobs)
        text = document(target, design, statistics, evaluator)
    except ModelError as error:
        raise SizingError(str(error)) from None

    written = json.loads(text)
    legs = written["legs"]
    report(f"furlong size: the legs leak at most {legs['leaked_pct']:.3g} % ({legs['leaked_corner']}, "
           f"{legs['leaked_temperature']:g} C), fill their channels in at most {legs['charge_periods']:.3g} periods of "
           f"fmin ({legs['charge_corner']}, {legs['charge_temperature']:g} C), and give {legs['signoff_devices']} "
           f"devices, about {legs['core_minutes']:g} core-minutes of sign-off")
    typical = next(entry for entry in written["corners"] if (entry["corner"], entry["temperature"]) == ("tt", 27.0))
    report(f"furlong size: the sizing takes {written['area_um2']:g} um2 of gate, {legs['area_um2']:g} um2 of it in "
           f"the legs, and spends {typical['energy_fj']:g} fJ per cycle at fmax ({typical['fmax_khz']:g} kHz, tt, 27 C)")
    write_whole(output, text)
    report(f"furlong size: wrote {output}")
    return written
