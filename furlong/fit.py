"""Fit of the subthreshold device model"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import legfit, sweep
from .device import Channel, Diode, thermal_voltage
from .sizing import points_text, write_whole
from .spice import GMIN, FitError, Size

FLOOR_FACTOR = 100
DECADES = 1.5
RESIDUAL_PCT = 10.0
ITERATIONS = 200
REPORT_VGS = (0.3, 0.4, 0.6)
CAPACITANCE_VGS = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
JUNCTION_VGS = (0.0, 0.3, 0.6)
THRESHOLD_STARTS = (0.2, 0.35, 0.5, 0.65)

# Below this forward bias the reverse drain junction sets the body current, which the forward diode can't follow
DIODE_LOWEST = 0.1


@dataclass
class Result:
    parameters: numpy.ndarray
    first: int
    last: int
    residuals: dict
    worst: float


class OutOfRange(Exception):
    pass


def least_squares(residual, start):
    """Levenberg-Marquardt on a residual vector, with a fixed count of iterations."""
    parameters = numpy.array(start, dtype=float)
    errors = residual(parameters)
    cost = errors @ errors
    damping = 1e-3
    for _ in range(ITERATIONS):
        jacobian = numpy.empty((len(errors), len(parameters)))
        for column in range(len(parameters)):
            step = 1e-7 * max(1.0, abs(parameters[column]))
            shifted = parameters.copy()
            shifted[column] += step
            jacobian[:, column] = (residual(shifted) - errors) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ errors
        while True:
            try:
                change = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal) + 1e-12), -gradient)
            except numpy.linalg.LinAlgError:
                change = None
            if change is not None:
                trial = parameters + change
                trial_errors = residual(trial)
                trial_cost = trial_errors @ trial_errors if numpy.all(numpy.isfinite(trial_errors)) else math.inf
                if trial_cost < cost:
                    break
            damping *= 10
            if damping > 1e12:
                return parameters, cost
        improvement = cost - trial_cost
        parameters, errors, cost = trial, trial_errors, trial_cost
        damping = max(damping / 10, 1e-12)
        if improvement < 1e-14 * max(cost, 1e-30):
            break
    return parameters, cost


def window_start(vgs, sweeps):
    """The first gate voltage from which every sweep stays at least FLOOR_FACTOR times its gmin floor."""
    start, short = 0, []
    for vds, current in sorted(sweeps.items(), reverse=True):
        floor = FLOOR_FACTOR * GMIN * vds
        below = numpy.nonzero(current < floor)[0]
        if len(below) == len(current):
            short.append(f"at |V_DS| = {vds:g} V the current is {current[-1]:.3g} A at |V_GS| = {vgs[-1]:g} V, "
                         f"under the window's start of {floor:.3g} A")
        elif len(below):
            start = max(start, below[-1] + 1)
    if short:
        raise OutOfRange(" and ".join(short) + f" ({FLOOR_FACTOR} times the gmin floor of {GMIN:g} S times |V_DS|)")
    return start


def span(sweeps, first, last):
    return min(math.log10(current[last] / current[first]) for current in sweeps.values())


def fit_window(vgs, sweeps, model, starts, what, lowest=0.0):
    """Fit model(parameters, vgs, vds) to every sweep over one window of gate voltage, trimmed until it holds.

    The window starts FLOOR_FACTOR times above the gmin floor, and at lowest or above, and runs to the last gate
    voltage. While the worst residual is over RESIDUAL_PCT, the end of the window with the larger residual is
    dropped, the top on a tie."""
    first = max(window_start(vgs, sweeps), int(numpy.searchsorted(vgs, lowest - 1e-9)))
    last = len(vgs) - 1
    while True:
        if last <= first or span(sweeps, first, last) < DECADES:
            decades = span(sweeps, first, last) if last > first else 0.0
            reason = (f"the {what} window from |V_GS| = {vgs[first]:g} to {vgs[last]:g} V spans {decades:.2f} decades, "
                      f"under {DECADES}")
            raise OutOfRange(reason + (f", once trimmed to hold the residual within {RESIDUAL_PCT:g} %"
                                       if last < len(vgs) - 1 else ""))
        points = slice(first, last + 1)

        def residual(parameters):
            with numpy.errstate(all="ignore"):
                return numpy.concatenate([numpy.log(model(parameters, vgs[points], vds) / current[points])
                                          for vds, current in sweeps.items()])

        best = None
        for start in starts(first, last):
            parameters, cost = least_squares(residual, start)
            if numpy.isfinite(cost) and (best is None or cost < best[1]):
                best = (parameters, cost)
        if best is None:
            raise OutOfRange(f"the {what} fit found no finite solution")
        parameters = best[0]
        residuals = {vds: 100 * (model(parameters, vgs[points], vds) / current[points] - 1)
                     for vds, current in sweeps.items()}
        worst = numpy.max(numpy.abs(numpy.vstack(list(residuals.values()))), axis=0)
        if worst.max() <= RESIDUAL_PCT:
            return Result(parameters, first, last, residuals, float(worst.max()))
        first, last = trim(first, last, worst)


def trim(first, last, worst):
    """The window less the end whose worst residual is larger, the top on a tie."""
    return (first + 1, last) if worst[0] > worst[-1] else (first, last - 1)


def fit_channel(size, vgs, sweeps, vt):
    aspect = size.w / size.l
    low, high = sorted(sweeps)

    def model(parameters, gate, vds):
        return Channel(math.exp(parameters[0]), *parameters[1:]).current(aspect, gate, vds, vt)

    def starts(first, last):
        # Take the slope of the lower end and the drain effect between the two sweeps
        middle = min(first + 3, last)
        slope = (math.log(sweeps[high][middle]) - math.log(sweeps[high][first])) / (vgs[middle] - vgs[first])
        n = min(max(1 / (slope * vt), 1.0), 3.0)
        ratio = math.log(sweeps[high][first] / sweeps[low][first])
        ratio -= math.log((1 - math.exp(-high / vt)) / (1 - math.exp(-low / vt)))
        dibl = max(ratio * n * vt / (high - low), 0.0)
        for vth in THRESHOLD_STARTS:
            level = model([0.0, n, vth, dibl], vgs[first:first + 1], high)[0]
            yield [math.log(sweeps[high][first] / level), n, vth, dibl]

    return fit_window(vgs, sweeps, model, starts, "channel")


def fit_diode(vgs, sweeps, vt):
    def model(parameters, gate, vds):
        return Diode(math.exp(parameters[0]), parameters[1]).current(gate, vds, vt)

    def starts(first, last):
        high = max(sweeps)
        for ideality in (1.0, 1.5, 2.0):
            level = model([0.0, ideality], vgs[first:first + 1], high)[0]
            yield [math.log(sweeps[high][first] / level), ideality]

    return fit_window(vgs, sweeps, model, starts, "body", DIODE_LOWEST)


def _round(value, digits=5):
    return float(f"{value:.{digits}g}")


def _residuals(result, vgs):
    """The window of a fit, and its worst residual and the one at the top of the window, for each sweep."""
    sweeps = result.residuals.items()
    return {"vgs_first": _round(vgs[result.first]), "vgs_last": _round(vgs[result.last]),
            "max_residual_pct": round(result.worst, 2),
            "worst_pct": {f"{vds:g}": round(float(numpy.max(numpy.abs(values))), 2) for vds, values in sweeps},
            "last_pct": {f"{vds:g}": round(float(values[-1]), 2) + 0.0 for vds, values in sweeps}}


def fit_point(size, body, corner, temperature, measured):
    """One entry of the fit: the fitted channel and body diode, the report currents and the capacitances."""
    entry = {"device": size.device, "body": body, "w": size.w, "l": size.l, "corner": corner,
             "temperature": temperature}
    vgs, vt = measured.vgs, thermal_voltage(temperature)
    high = max(measured.sweeps)

    def nearest(values):
        return [int(numpy.argmin(numpy.abs(vgs - value))) for value in values]

    indices = nearest(REPORT_VGS)
    entry["report"] = {"channel_a": [_round(measured.sweeps[high]["channel"][index], 4) for index in indices],
                       "body_a": [_round(measured.sweeps[high]["body"][index], 4) for index in indices]}
    capacitance = measured.capacitance
    points, junctions = nearest(CAPACITANCE_VGS), nearest(JUNCTION_VGS)
    entry["capacitance"] = {
        "cgg_ff": [_round(capacitance["cgg"][index] * 1e15, 4) for index in points],
        "capbd_ff": [_round(capacitance["capbd"][index] * 1e15, 4) for index in junctions],
        "capbs_ff": [_round(capacitance["capbs"][index] * 1e15, 4) for index in junctions],
        "cgdo_ff": _round(capacitance["cgdo"][0] * 1e15, 4),
        "cgso_ff": _round(capacitance["cgso"][0] * 1e15, 4),
        "gate_charge_fc": _round(abs(capacitance["qg"][-1] - capacitance["qg"][0]) * 1e15, 4)}

    # Fit the channel
    try:
        result = fit_channel(size, vgs, {vds: data["channel"] for vds, data in measured.sweeps.items()}, vt)
    except OutOfRange as error:
        entry.update(status="out_of_range", reason=f"channel: {error}")
        return entry
    log_i_s, n, vth, dibl = result.parameters
    entry.update(status="fitted", channel={
        "i_s_a": _round(math.exp(log_i_s)), "n": _round(n), "vth_v": _round(vth), "dibl": _round(dibl),
        "gm_over_id_per_v": _round(1 / (n * vt)), **_residuals(result, vgs)})

    # Fit the body diode of a DTMOS device
    if body == "dtmos":
        try:
            diode = fit_diode(vgs, {vds: data["body"] for vds, data in measured.sweeps.items()}, vt)
            entry["body_diode"] = {"status": "fitted", "i_sat_a": _round(math.exp(diode.parameters[0])),
                                   "ideality": _round(diode.parameters[1]), **_residuals(diode, vgs)}
        except OutOfRange as error:
            entry["body_diode"] = {"status": "out_of_range", "reason": str(error)}
    return entry


def fit_all(measured, refused, bodies=(), temperatures=()):
    """Every fitted point, and an entry for each refused size at each body and temperature."""
    entries = [fit_point(size, body, corner, temperature, data)
               for (size, body, corner, temperature), data in measured.items()]
    for (size, corner), message in refused.items():
        for body in bodies:
            for temperature in temperatures:
                entries.append({"device": size.device, "body": body, "w": size.w, "l": size.l, "corner": corner,
                                "temperature": temperature, "status": "refused",
                                "reason": f"the model check without ng_nomodcheck prints 'Fatal: {message}'"})
    return sorted(entries, key=lambda entry: (entry["device"], entry["w"], entry["l"], entry["body"], entry["corner"],
                                              entry["temperature"]))


def fit_folder(folder):
    """Fit the sweep that a folder holds: its deck.sp and the wrdata files the deck names."""
    folder = Path(folder)
    if not (folder / "deck.sp").is_file():
        raise FitError(f"{folder} holds no deck.sp")
    deck = sweep.read_deck((folder / "deck.sp").read_text(), str(folder / "deck.sp"))
    return fit_all(sweep.collect(folder, deck), {})


def counts(entries):
    return {status: sum(entry["status"] == status for entry in entries) for status in ("refused", "out_of_range", "fitted")}


def fit_legs(grid, runs, entries, work, jobs, report):
    """The junction of each corner and temperature, and the stack terms of each leg size among the runs."""
    plan = grid.legs
    fitted = {(Size(entry["device"], entry["w"], entry["l"]), entry["corner"]) for entry in entries
              if entry["body"] == "conventional" and entry["status"] == "fitted"}
    leg_runs = [(size, corner) for size, corner in runs if size in plan.sizes() and (size, corner) in fitted]
    corners = sorted({corner for _, corner in runs})
    tasks = [(f"swept the junctions at {corner}", lambda c=corner: ("junction", c, legfit.sweep_junctions(
        Path(work, f"junctions_{c}"), plan, c, grid.temperatures, grid.library))) for corner in corners]
    tasks += [(f"swept the stacks of {size} at {corner}", lambda s=size, c=corner: ("stack", (s, c), legfit.sweep_stacks(
        Path(work, f"legs_{s.device}_w{s.w:g}_l{s.l:g}_{c}"), plan, s, c, grid.temperatures, grid.library)))
        for size, corner in leg_runs]
    junctions, stacks = {}, {}
    for kind, key, measured in sweep._parallel(tasks, jobs, report):
        if kind == "stack":
            stacks[key] = measured
            continue
        for temperature, (voltages, currents) in measured.items():
            junctions[(key, temperature)] = legfit.fit_junction(voltages, currents, plan.junction_widths, temperature)
    legfit.fit_legs(plan, entries, stacks, junctions, jobs, report)
    table = [{"corner": corner, "temperature": temperature, **junction}
             for (corner, temperature), junction in sorted(junctions.items())]
    return table


def document(grid, entries, slice_name=None, junctions=None):
    """The fit as JSON text, one entry a line, with the generator named on the first line."""
    source = grid.path.as_posix()
    head = {
        "generated": f"Generated by furlong fit from {source}{f' (slice {slice_name})' if slice_name else ''}. Do not edit.",
        "kit": grid.kit, "library": sweep.LIBRARY, "gmin_s": GMIN, "floor_factor": FLOOR_FACTOR,
        "decades": DECADES, "residual_pct": RESIDUAL_PCT, "vds": grid.vds, "vgs_step": grid.vgs_step,
        "report_vds": grid.vds[-1], "report_vgs": list(REPORT_VGS), "capacitance_vgs": list(CAPACITANCE_VGS),
        "junction_vgs": list(JUNCTION_VGS), "matching_v_um": grid.matching, **counts(entries)}
    if grid.legs is not None:
        plan = grid.legs
        head["legs"] = {"device": plan.device, "w": list(plan.widths), "l": list(plan.lengths), "stacks": list(plan.stacks),
                        "gates": list(plan.gates), "tops": list(plan.tops), "junction_widths": list(plan.junction_widths),
                        "junction_length": legfit.JUNCTION_LENGTH, "residual_pct": legfit.RESIDUAL_PCT}
        head["junctions"] = junctions or []
    return points_text(head, entries)


def run(grid_path, output, work, jobs, slice_name=None, report=None):
    report = report or (lambda line: print(line, file=sys.stderr, flush=True))
    grid = sweep.read_grid(grid_path)
    runs = grid.runs(slice_name)
    report(f"furlong fit: {len(runs)} sizes and corners of {grid.path}, {jobs} jobs")
    measured, refused = sweep.run_all(grid, runs, work, jobs, report)
    entries = fit_all(measured, refused, grid.bodies, grid.temperatures)
    junctions = fit_legs(grid, runs, entries, work, jobs, report) if grid.legs is not None else None
    text = document(grid, entries, slice_name, junctions)

    write_whole(output, text)
    number = counts(entries)
    report(f"furlong fit: wrote {output}: {number['fitted']} fitted, {number['out_of_range']} out of range, "
           f"{number['refused']} refused")
    return entries
