"""Fit of the stacked reference legs"""

import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from .device import thermal_voltage
from .leg import LegError, Terms, junction_leak, solve
from .sizing import Device
from .spice import GMIN, FitError, Size, errors, run_ngspice

FIT_BISECTIONS = 30
FIT_ITERATIONS = 40
FLOOR_FACTOR = 100
RESIDUAL_PCT = 10.0
JUNCTION_LENGTH = 1.0
JUNCTION_STEP = 0.025
IDEALITIES = numpy.round(numpy.arange(0.8, 2.5, 0.005), 3)


# Plan

@dataclass(frozen=True)
class Plan:
    """The leg runs of the fit grid: element sizes, stack depths, gate voltages and top voltages."""

    device: str
    widths: tuple
    lengths: tuple
    stacks: tuple
    gates: tuple
    tops: tuple
    junction_widths: tuple

    def sizes(self):
        return [Size(self.device, w, l) for w in self.widths for l in self.lengths]


def read_plan(table, where):
    """The [legs] table of the fit grid, or None."""
    entry = table.get("legs")
    if entry is None:
        return None
    if not isinstance(entry, dict):
        raise FitError(f"{where}: [legs] must be a table")
    device = entry.get("device")
    if device != "nfet_01v8":
        raise FitError(f"{where} [legs]: 'device' must be nfet_01v8, the device of the reference legs")

    def numbers(key, whole=False):
        values = entry.get(key)
        if not isinstance(values, list) or not values or any(
                isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 for value in values):
            raise FitError(f"{where} [legs]: '{key}' must be a list of positive numbers")
        if whole and any(value != int(value) or value < 2 for value in values):
            raise FitError(f"{where} [legs]: '{key}' must list whole stack depths of at least 2")
        return tuple(int(value) if whole else float(value) for value in values)

    tops = numbers("tops")
    if len(tops) < 2 or any(later - earlier <= 0 for earlier, later in zip(tops, tops[1:])):
        raise FitError(f"{where} [legs]: 'tops' must rise in equal steps")
    if max(abs((later - earlier) - (tops[1] - tops[0])) for earlier, later in zip(tops, tops[1:])) > 1e-9:
        raise FitError(f"{where} [legs]: 'tops' must rise in equal steps")
    return Plan(device, numbers("w"), numbers("l"), numbers("stacks", whole=True), numbers("gates"), tops,
                numbers("junction_widths"))


# Decks and sweeps

def stack_deck(plan, size, corner, temperatures):
    """Stacks of one element size at each depth and gate voltage, their top swept, at each temperature."""
    lines = [f"* furlong fit legs of {size} at {corner}", f".lib kit/sky130.lib.spice {corner}",
             f".option gmin={GMIN:g}", f"vtop top 0 {plan.tops[0]:g}"]
    saves = []
    for gate_index, gate in enumerate(plan.gates, 1):
        lines.append(f"vg{gate_index} g{gate_index} 0 {gate:g}")
        for depth in plan.stacks:
            name = f"{gate_index}_{depth}"
            nodes = [f"t{name}_{index}" for index in range(depth + 1)]
            lines.append(f"vh{name} top {nodes[0]} 0")
            for index in range(depth):
                lines.append(size.instance(f"{name}_{index + 1}", nodes[index], f"g{gate_index}", nodes[index + 1], "0"))
            lines.append(f"vl{name} {nodes[-1]} 0 0")
            saves += [f"i(vh{name})", f"i(vl{name})"]

        # Take the channel charge of one element with its source and drain on the body
        lines.append(size.instance(f"{gate_index}_charge", "0", f"g{gate_index}", "0", "0"))
        saves += [_charge(f"{gate_index}_charge", size.device, terminal) for terminal in ("qd", "qs")]
    lines += [".control", "save " + " ".join(saves), "set wr_singlescale", "set wr_vecnames"]
    step = plan.tops[1] - plan.tops[0]
    for temperature in temperatures:
        lines += [f"option temp={temperature:g}", f"dc vtop {plan.tops[0]:g} {plan.tops[-1]:g} {step:g}",
                  f"wrdata legs_{temperature:g}.txt " + " ".join(saves)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def _charge(index, device, terminal):
    return f"@m.x{index}.msky130_fd_pr__{device}[{terminal}]"


def junction_deck(plan, corner, temperatures):
    """The drain junction of two widths of element reverse biased from the body, at each temperature."""
    lines = [f"* furlong fit junctions of {plan.device} at {corner}", f".lib kit/sky130.lib.spice {corner}",
             f".option gmin={GMIN:g}", f"vd d 0 {JUNCTION_STEP:g}"]
    saves = []
    for index, width in enumerate(plan.junction_widths, 1):
        lines.append(Size(plan.device, width, JUNCTION_LENGTH).instance(index, "d", "0", "0", "0"))
        saves.append(f"@m.x{index}.msky130_fd_pr__{plan.device}[ibd]")
    lines += [".control", "save " + " ".join(saves), "set wr_singlescale", "set wr_vecnames"]
    for temperature in temperatures:
        lines += [f"option temp={temperature:g}", f"dc vd {JUNCTION_STEP:g} 0.6 {JUNCTION_STEP:g}",
                  f"wrdata junctions_{temperature:g}.txt " + " ".join(saves)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_columns(path, names, rows):
    """The named columns of a wrdata file with vector names, checked for its row count and finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing, so the run did not finish")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    header = [name.lower() for name in lines[0].split()] if lines else []
    try:
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise FitError(f"{path} is garbled: {error}") from None
    if data.shape != (rows, len(header)) or not numpy.all(numpy.isfinite(data)):
        raise FitError(f"{path} holds {data.shape[0]} rows of {data.shape[1] if data.ndim == 2 else 0} numbers, "
                       f"not {rows} rows of the {len(header)} columns it names")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise FitError(f"{path} has no column {name}")
        columns[name] = data[:, header.index(name.lower())]
    return data[:, 0], columns


def sweep_stacks(folder, plan, size, corner, temperatures, library):
    """Top and bottom currents of each stack, by temperature, gate and depth, over the top voltages."""
    text = run_ngspice(folder, stack_deck(plan, size, corner, temperatures), library)
    found = errors(text)
    if found:
        raise FitError(f"ngspice reported errors in {folder}: {found[:2]}")
    measured = {}
    for temperature in temperatures:
        names = [f"i(v{end}{gate}_{depth})" for gate in range(1, len(plan.gates) + 1) for depth in plan.stacks
                 for end in "hl"]
        names += [_charge(f"{gate}_charge", size.device, terminal) for gate in range(1, len(plan.gates) + 1)
                  for terminal in ("qd", "qs")]
        tops, columns = read_columns(Path(folder, f"legs_{temperature:g}.txt"), names, len(plan.tops))
        if numpy.max(numpy.abs(tops - numpy.array(plan.tops))) > 1e-6:
            raise FitError(f"{folder}: the top sweep is not the plan's")
        for gate_index, gate in enumerate(plan.gates, 1):
            for depth in plan.stacks:
                measured[(temperature, gate, depth)] = (columns[f"i(vh{gate_index}_{depth})"],
                                                        columns[f"i(vl{gate_index}_{depth})"])
            charge = -(columns[_charge(f"{gate_index}_charge", size.device, "qd")]
                       + columns[_charge(f"{gate_index}_charge", size.device, "qs")])
            measured[(temperature, gate, "charge")] = float(charge[0])
    return measured


def sweep_junctions(folder, plan, corner, temperatures, library):
    """Reverse current of the drain junction of each width, by temperature, over the drain voltages."""
    text = run_ngspice(folder, junction_deck(plan, corner, temperatures), library)
    found = errors(text)
    if found:
        raise FitError(f"ngspice reported errors in {folder}: {found[:2]}")
    voltages = numpy.round(numpy.arange(1, round(0.6 / JUNCTION_STEP) + 1) * JUNCTION_STEP, 9)
    measured = {}
    for temperature in temperatures:
        names = [f"@m.x{index}.msky130_fd_pr__{plan.device}[ibd]" for index in range(1, len(plan.junction_widths) + 1)]
        drains, columns = read_columns(Path(folder, f"junctions_{temperature:g}.txt"), names, len(voltages))
        if numpy.max(numpy.abs(drains - voltages)) > 1e-6:
            raise FitError(f"{folder}: the junction sweep is not the plan's")
        measured[temperature] = (voltages, [-columns[name] for name in names])
    return measured


# Fits

def junction_geometry(width):
    """Area and perimeter of the drain of one element of a width, as the xschem symbol gives them."""
    junctions = Device("M", "nfet_01v8", width, JUNCTION_LENGTH, 1, "conventional", 1, "fit").junctions()
    return junctions["ad"], junctions["pd"]


def fit_junction(voltages, currents, widths, temperature):
    """Area and perimeter saturation currents and the ideality of the reverse junction, with ngspice's gmin.

    The ideality is searched on a grid and the two currents solved by least squares of the relative error."""
    vt = thermal_voltage(temperature)
    geometry = [junction_geometry(width) for width in widths]
    for current in currents:
        if numpy.any(current <= GMIN * voltages):
            raise FitError(f"a junction sweep at {temperature:g} C lies at or under its gmin floor")
    best = None
    for ideality in IDEALITIES:
        shape = -numpy.expm1(-voltages / (ideality * vt))
        rows = numpy.vstack([numpy.column_stack([area * shape, perimeter * shape]) / current[:, None]
                             for (area, perimeter), current in zip(geometry, currents)])
        wanted = numpy.concatenate([(current - GMIN * voltages) / current for current in currents])
        solution = numpy.maximum(numpy.linalg.lstsq(rows, wanted, rcond=None)[0], 0.0)
        predicted = [(solution[0] * area + solution[1] * perimeter) * shape + GMIN * voltages for area, perimeter in geometry]
        worst = max(float(numpy.max(numpy.abs(model / current - 1))) for model, current in zip(predicted, currents))
        if best is None or worst < best[0]:
            best = (worst, solution, ideality)
    worst, (area, perimeter), ideality = best
    reason = beyond_residual(worst * 100, f"the junction fit at {temperature:g} C")
    if reason:
        raise FitError(reason)
    return {"area_a_per_um2": _round(area), "perimeter_a_per_um": _round(perimeter), "ideality": float(ideality),
            "worst_pct": round(worst * 100, 3)}


def beyond_residual(worst_pct, what):
    """The reason a fit whose worst point misses by a percentage is refused, or None within RESIDUAL_PCT."""
    if not worst_pct <= RESIDUAL_PCT:
        return f"{what} misses a point by {worst_pct:.4g} %, over {RESIDUAL_PCT:g} %"
    return None


def _round(value, digits=5):
    return float(f"{float(value):.{digits}g}") + 0.0


def element_terms(channel, junction, size, stack, parameters, count=1):
    """Terms of legs of one element size, from the fitted channel, the junction and the stack terms."""
    junctions = Device("M", size.device, size.w * count, size.l, count, "conventional", stack, "leg").junctions()
    leak = junction_leak(junction["area_a_per_um2"], junction["perimeter_a_per_um"], junctions)
    body_effect, linear, scale = parameters
    shape = numpy.shape(stack)
    return Terms(numpy.full(shape, count * channel["i_s_a"] * size.w / size.l * scale), numpy.full(shape, channel["n"]),
                 numpy.full(shape, channel["vth_v"]), numpy.full(shape, channel["dibl"]),
                 numpy.full(shape, body_effect), numpy.full(shape, linear), numpy.full(shape, leak),
                 numpy.full(shape, junction["ideality"]), GMIN, numpy.asarray(stack, dtype=float))


STARTS = (0.2, 0.7, 1.07)


def fit_stack(plan, size, channel, junction, measured, temperature):
    """Body effect, strong-inversion drain factor and current scale of an element in a stack, by least squares of
    the log of the top and bottom currents over every stack, gate and top voltage above the gmin floor."""
    vt = thermal_voltage(temperature)
    rows = []
    for gate in plan.gates:
        for depth in plan.stacks:
            tops, bottoms = measured[(temperature, gate, depth)]
            for top, top_current, bottom_current in zip(plan.tops, tops, bottoms):
                floor = FLOOR_FACTOR * GMIN * top
                if top_current > floor and bottom_current > floor:
                    rows.append((gate, top, depth, top_current, bottom_current))
    if len(rows) < 6:
        raise FitError(f"{size} at {temperature:g} C has {len(rows)} stack points above the gmin floor, under 6")
    data = numpy.array(rows)

    def model(sets):
        count = len(sets)
        stack = numpy.tile(data[:, 2], count)
        parameters = [numpy.repeat(sets[:, index], len(data)) for index in range(3)]
        terms = element_terms(channel, junction, size, stack, (parameters[0], parameters[1], numpy.exp(parameters[2])))
        top, bottom = solve(terms, numpy.tile(data[:, 0], count), numpy.tile(data[:, 1], count), vt, FIT_BISECTIONS)
        errors = numpy.concatenate([numpy.log(top / numpy.tile(data[:, 3], count)).reshape(count, -1),
                                    numpy.log(bottom / numpy.tile(data[:, 4], count)).reshape(count, -1)], axis=1)
        return errors

    parameters = numpy.array([STARTS[0], STARTS[1], math.log(STARTS[2])])
    errors = model(parameters[None])[0]
    cost = errors @ errors
    damping = 1e-3
    for _ in range(FIT_ITERATIONS):
        # Take the jacobian of all three parameters in one batch of chains
        steps = 1e-4 * numpy.maximum(1.0, numpy.abs(parameters))
        shifted = parameters[None] + numpy.diag(steps)
        jacobian = ((model(shifted) - errors[None]) / steps[:, None]).T
        normal, gradient = jacobian.T @ jacobian, jacobian.T @ errors
        trials = numpy.array([parameters + numpy.linalg.solve(normal + factor * numpy.diag(numpy.diag(normal) + 1e-12),
                                                              -gradient) for factor in damping * 10.0 ** numpy.arange(4)])
        trial_errors = model(trials)
        trial_costs = numpy.where(numpy.all(numpy.isfinite(trial_errors), axis=1),
                                  numpy.sum(trial_errors ** 2, axis=1), numpy.inf)
        best = int(numpy.argmin(trial_costs))
        if trial_costs[best] >= cost:
            damping *= 1e4
            if damping > 1e8:
                break
            continue
        improvement = cost - trial_costs[best]
        parameters, errors, cost = trials[best], trial_errors[best], trial_costs[best]
        damping = max(damping * 10.0 ** best / 10, 1e-9)
        if improvement < 1e-10 * max(cost, 1e-30):
            break
    worst = float(numpy.max(numpy.abs(numpy.expm1(errors)))) * 100
    charges = [measured[(temperature, gate, "charge")] for gate in plan.gates]
    if min(charges) <= 0:
        raise FitError(f"{size} at {temperature:g} C has a channel charge of {min(charges):.3g} C, not above zero")
    entry = {"body_effect": _round(parameters[0]), "linear": _round(parameters[1]),
             "scale": _round(math.exp(parameters[2])), "gates": list(plan.gates),
             "channel_charge_fc": [_round(charge * 1e15) for charge in charges], "worst_pct": round(worst, 2),
             "rms_pct": round(float(numpy.sqrt(numpy.mean(errors ** 2))) * 100, 2), "points": len(data)}
    reason = beyond_residual(worst, "the stack fit")
    if reason:
        return {"status": "out_of_range", "reason": reason, **entry}
    return {"status": "fitted", **entry}


def _fit_task(arguments):
    plan, size, channel, junction, measured, temperature = arguments
    try:
        return fit_stack(plan, size, channel, junction, measured, temperature)
    except (FitError, LegError) as error:
        return {"status": "out_of_range", "reason": str(error)}


def fit_legs(plan, entries, stacks, junctions, jobs, report):
    """Add the stack terms to each fitted conventional point of a leg size, in place."""
    tasks, targets = [], []
    for entry in entries:
        key = (Size(entry["device"], entry["w"], entry["l"]), entry["corner"])
        if entry["body"] != "conventional" or entry["status"] != "fitted" or key not in stacks:
            continue
        junction = junctions[(entry["corner"], entry["temperature"])]
        tasks.append((plan, key[0], entry["channel"], junction, stacks[key], entry["temperature"]))
        targets.append(entry)
    with ProcessPoolExecutor(max(1, jobs)) as pool:
        for done, (entry, result) in enumerate(zip(targets, pool.map(_fit_task, tasks)), 1):
            entry["stack"] = result
            report(f"furlong fit: stack terms of {entry['device']} W = {entry['w']:g} um, L = {entry['l']:g} um at "
                   f"{entry['corner']}, {entry['temperature']:g} C ({done} of {len(tasks)})")
    return entries
