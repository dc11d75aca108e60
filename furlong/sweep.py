"""Device sweeps in ngspice"""

import os
import re
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .legfit import read_plan
from .sizing import finite_number, read_toml
from .spice import GMIN, FitError, Size, errors, run_ngspice

LIBRARY = "libs.tech/combined/sky130.lib.spice"
MODELS = "libs.tech/combined/continuous/models_fet.spice"
MATCHING = "libs.tech/combined/continuous/models_global.spice"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
BODIES = ("conventional", "dtmos")
CAPACITANCES = ("cgg", "capbd", "capbs", "qg", "cgdo", "cgso")


@dataclass
class Grid:
    path: Path
    kit: str
    library: Path
    corners: list
    temperatures: list
    bodies: list
    vds: list
    vgs_stop: float
    vgs_step: float
    sizes: list
    slices: dict = field(default_factory=dict)
    matching: dict = field(default_factory=dict)
    legs: object = None

    def runs(self, slice_name=None):
        """(size, corner) pairs of the whole grid or of one slice."""
        if slice_name is None:
            return [(size, corner) for size in self.sizes for corner in self.corners]
        if slice_name not in self.slices:
            known = ", ".join(sorted(self.slices)) or "none"
            raise FitError(f"{self.path}: no slice '{slice_name}' (slices: {known})")
        return self.slices[slice_name]


def _numbers(table, key, where, minimum=None):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise FitError(f"{where}: '{key}' must be a list of numbers")
    for value in values:
        if not finite_number(value):
            raise FitError(f"{where}: '{key}' holds {value!r}, which is not a number")
        if minimum is not None and value <= minimum:
            raise FitError(f"{where}: '{key}' holds {value!r}, which is not above {minimum}")
    return [float(value) for value in values]


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise FitError(f"{where}: '{key}' must be a positive number, not {value!r}")
    return float(value)


def kit_bins(models, device):
    """The W and L bins, in um, of a device's model in the kit, or None if the kit has no such device."""
    match = re.search(rf"^\.subckt\s+sky130_fd_pr__{re.escape(device)}\s.*?^\.ends", models, re.S | re.M)
    if not match:
        return None
    bins = []
    for card in re.findall(r"^\.model\s+\S+\s+[np]mos\b(.*?)(?=^\.model|\Z)", match[0], re.S | re.M):
        values = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*(\S+)", card))
        if len(values) != 4:
            raise FitError(f"the kit's model of {device} has a bin without lmin, lmax, wmin and wmax")
        bins.append({key: float(value) * 1e6 for key, value in values.items()})
    if not bins:
        raise FitError(f"the kit's model of {device} has no bins")
    return bins


def inside(bins, w, l):
    return any(b["wmin"] - 1e-9 <= w <= b["wmax"] + 1e-9 and b["lmin"] - 1e-9 <= l <= b["lmax"] + 1e-9 for b in bins)


def read_grid(path):
    path = Path(path)
    table = read_toml(path, "grid", FitError)

    # Find the kit
    kit = table.get("kit")
    if not isinstance(kit, str) or not kit:
        raise FitError(f"{path}: 'kit' must name a process kit")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FitError("PDK_ROOT is not set")
    library, models = Path(root, kit, LIBRARY), Path(root, kit, MODELS)
    if not library.is_file() or not models.is_file():
        raise FitError(f"{path}: kit '{kit}' is not under PDK_ROOT, or has no {LIBRARY}")
    sections = set(re.findall(r"(?m)^\.lib\s+(\w+)\s*$", library.read_text()))

    # Read the conditions
    corners = table.get("corners")
    if not isinstance(corners, list) or not corners:
        raise FitError(f"{path}: 'corners' must be a list of corners")
    for corner in corners:
        if corner not in CORNERS or corner not in sections:
            raise FitError(f"{path}: unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    bodies = table.get("bodies")
    if not isinstance(bodies, list) or not bodies or any(body not in BODIES for body in bodies):
        raise FitError(f"{path}: 'bodies' must be a list of {' and '.join(BODIES)}")
    temperatures = _numbers(table, "temperatures", path)
    vds = _numbers(table, "vds", path, 0)
    if len(vds) != 2 or vds[0] >= vds[1]:
        raise FitError(f"{path}: 'vds' must be two drain voltages, the lower first")
    vgs_stop, vgs_step = _number(table, "vgs_stop", path), _number(table, "vgs_step", path)
    if abs(vgs_stop / vgs_step - round(vgs_stop / vgs_step)) > 1e-6:
        raise FitError(f"{path}: vgs_stop is not a whole number of vgs_step")

    # Check every size against the kit's bins
    text = models.read_text()
    sizes = []
    devices = table.get("device")
    if not isinstance(devices, dict) or not devices:
        raise FitError(f"{path}: no [device.NAME] table")
    for device, entry in devices.items():
        bins = kit_bins(text, device)
        if bins is None or not re.fullmatch(r"[np]fet_01v8", device):
            raise FitError(f"{path}: unknown device '{device}' (known: nfet_01v8, pfet_01v8)")
        where = f"{path}: device {device}"
        for w in _numbers(entry, "w", where, 0):
            for l in _numbers(entry, "l", where, 0):
                if not inside(bins, w, l):
                    low_w, high_w = min(b["wmin"] for b in bins), max(b["wmax"] for b in bins)
                    low_l, high_l = min(b["lmin"] for b in bins), max(b["lmax"] for b in bins)
                    raise FitError(f"{where}: W = {w:g} um, L = {l:g} um is outside the kit's range "
                                   f"(W {low_w:g} to {high_w:g} um, L {low_l:g} to {high_l:g} um)")
                sizes.append(Size(device, w, l))

    # Read the slices
    slices = {}
    for name, entry in table.get("slice", {}).items():
        runs = []
        for point in entry.get("runs", []) if isinstance(entry, dict) else []:
            try:
                size, corner = Size(point["device"], float(point["w"]), float(point["l"])), point["corner"]
            except (KeyError, TypeError, ValueError):
                raise FitError(f"{path}: slice {name} has a run without device, w, l and corner") from None
            if size not in sizes or corner not in corners:
                raise FitError(f"{path}: slice {name} names {size} at {corner}, which the grid does not hold")
            runs.append((size, corner))
        if not runs:
            raise FitError(f"{path}: slice {name} lists no runs")
        slices[name] = runs
    matching = kit_matching(Path(root, kit, MATCHING), sorted({size.device for size in sizes}))

    # Read the leg runs, whose element sizes the grid must hold
    legs = read_plan(table, path)
    if legs is not None:
        for size in legs.sizes():
            if size not in sizes:
                raise FitError(f"{path} [legs]: {size} is not in the grid")
        if "conventional" not in bodies:
            raise FitError(f"{path} [legs]: the grid sweeps no conventional body, which the legs take")
    return Grid(path, kit, library, corners, temperatures, bodies, vds, vgs_stop, vgs_step, sizes, slices, matching,
                legs)


def kit_matching(path, devices):
    """The kit's threshold matching constant of each device in V um, which sigma(V_th) = A / sqrt(W L) takes."""
    if not path.is_file():
        raise FitError(f"the kit has no {MATCHING}")
    text = path.read_text()
    matching = {}
    for device in devices:
        found = re.search(rf"(?m)^\+?\s*sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([-+0-9.eE]+)", text)
        if not found:
            raise FitError(f"{path}: no threshold matching constant for {device}")
        matching[device] = float(found.group(1))
    return matching


# Decks

def _vector(index, device, name):
    return f"@m.x{index}.msky130_fd_pr__{device}[{name}]"


def sweep_deck(grid, device, corner, length, widths):
    """A DC sweep of every width at one length and corner, both bodies and both drain voltages, at each temperature."""
    sign = Size(device, 1, 1).sign
    lines = [f"* furlong fit sweep of {device} at {corner}, L = {length:g} um", f".lib kit/sky130.lib.spice {corner}",
             f".option gmin={GMIN:g}", "vg g 0 0"]
    saves = []
    index = 0
    for w in widths:
        size = Size(device, w, length)
        for body in grid.bodies:
            for vds in grid.vds:
                index += 1
                lines += [f"vs{index} s{index} 0 0", f"vd{index} d{index} 0 {sign * vds:g}",
                          f"vb{index} b{index} {'g' if body == 'dtmos' else '0'} 0",
                          size.instance(index, f"d{index}", "g", f"s{index}", f"b{index}")]
                saves += [f"i(vs{index})", f"i(vb{index})", _vector(index, device, "ibs")]
                if vds == grid.vds[-1]:
                    saves += [_vector(index, device, name) for name in CAPACITANCES]
    lines += [".control", "save " + " ".join(saves), "set wr_singlescale", "set wr_vecnames"]
    for temperature in grid.temperatures:
        lines += [f"option temp={temperature:g}", f"dc vg 0 {sign * grid.vgs_stop:g} {sign * grid.vgs_step:g}",
                  f"wrdata sweep_{temperature:g}.txt " + " ".join(saves)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def check_deck(device, corner, sizes, temperatures):
    """An operating point of each size at each temperature, to be run without ng_nomodcheck."""
    sign = Size(device, 1, 1).sign
    lines = [f"* furlong fit model check of {device} at {corner}", f".lib kit/sky130.lib.spice {corner}",
             f"vg g 0 {sign * 0.6:g}"]
    for index, size in sizes.items():
        lines += [f"vd{index} d{index} 0 {sign * 0.6:g}", size.instance(index, f"d{index}", "g", "0", "0")]
    lines.append(".control")
    for temperature in temperatures:
        lines += [f"option temp={temperature:g}", "op"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# Reading a deck back

@dataclass(frozen=True)
class Instance:
    size: Size
    body: str
    vds: float


@dataclass
class SweepDeck:
    corner: str
    gmin: float
    instances: dict
    files: list
    vgs: numpy.ndarray


SOURCE = re.compile(r"^v([sdb])(\d+)\s+([sdb])(\d+)\s+(\S+)\s+(\S+)$")
INSTANCE = re.compile(r"^x(\d+)\s+d(\d+)\s+g\s+s(\d+)\s+b(\d+)\s+sky130_fd_pr__(\w+)\s+(.*)$")
JUNCTIONS = ("as", "ad", "ps", "pd")


def _float(text, where):
    try:
        return float(text)
    except ValueError:
        raise FitError(f"{where}: '{text}' is not a number") from None


def read_deck(text, where="sweep deck"):
    """The instances, corner, drain voltages and output files of a sweep deck that sweep_deck wrote."""
    corner, gmin, sweep, temperature = None, None, None, None
    sources, instances, files = {}, {}, []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        here = f"{where}, line {number}"
        words = line.split()
        if not line or line.startswith("*") or line in (".control", ".endc", ".end") or words[0] in ("save", "set"):
            continue
        if words[0] == ".lib" and len(words) == 3:
            corner = words[2]
        elif words[0] == ".option" and len(words) == 2 and words[1].startswith("gmin="):
            gmin = _float(words[1][5:], here)
            if gmin != GMIN:
                raise FitError(f"{here}: gmin = {gmin:g} S, but the fitting window stands on {GMIN:g} S")
        elif words[:3] == ["vg", "g", "0"] and len(words) == 4:
            continue
        elif match := SOURCE.match(line):
            kind, index, node, node_index, low, value = match.groups()
            expected_low = {"s": "0", "d": "0", "b": ("g", "0")}[kind]
            if node != kind or node_index != index or low not in expected_low:
                raise FitError(f"{here}: unparsed source '{line}'")
            sources[(kind, int(index))] = (low, _float(value, here))
        elif match := INSTANCE.match(line):
            index = int(match[1])
            if {int(match[2]), int(match[3]), int(match[4])} != {index}:
                raise FitError(f"{here}: the nodes of '{words[0]}' are not its own")
            values = dict(re.findall(r"(\w+)=(\S+)", match[6]))
            missing = [key for key in JUNCTIONS if key not in values or _float(values[key], here) <= 0]
            if missing:
                raise FitError(f"{here}: {words[0]} has no junction areas ({', '.join(missing)}). The kit's wrapper "
                               "then takes zero areas, whose body diode is another model (design review DR-1), "
                               "so the fit refuses the deck")
            if "W" not in values or "L" not in values or values.get("nf") != "1":
                raise FitError(f"{here}: {words[0]} needs W, L and nf=1")
            instances[index] = (match[5], _float(values["W"], here), _float(values["L"], here))
        elif words[0] == "option" and len(words) == 2 and words[1].startswith("temp="):
            temperature = _float(words[1][5:], here)
        elif words[0] == "dc" and len(words) == 5 and words[1] == "vg":
            sweep = [_float(word, here) for word in words[2:]]
        elif words[0] == "wrdata" and len(words) > 2:
            if temperature is None or sweep is None:
                raise FitError(f"{here}: wrdata before a temperature and a sweep")
            files.append((temperature, words[1]))
        else:
            raise FitError(f"{here}: unparsed line '{line}'")
    if corner is None or gmin is None or sweep is None or not instances or not files:
        raise FitError(f"{where}: the deck lacks its .lib corner, gmin option, sweep, instances or wrdata lines")

    # Tie each instance to its sources
    result = {}
    for index, (device, w, l) in sorted(instances.items()):
        if not all((kind, index) in sources for kind in "sdb"):
            raise FitError(f"{where}: x{index} lacks its own source, drain or body source")
        size = Size(device, w, l)
        vds = size.sign * sources[("d", index)][1]
        if vds <= 0:
            raise FitError(f"{where}: x{index} has its drain on the wrong side of its source")
        result[index] = Instance(size, "dtmos" if sources[("b", index)][0] == "g" else "conventional", vds)
    start, stop, step = sweep
    count = round((stop - start) / step)
    vgs = numpy.round(abs(step) * numpy.arange(count + 1) + abs(start), 9)
    return SweepDeck(corner, gmin, result, files, vgs)


def read_output(path, deck):
    """The channel and body currents and the capacitances of each instance, from one wrdata file.

    The channel is read at the source, less the source junction's share of the body current that the device reports
    (ibs). With the body on the source that share is zero, and the gmin floor of the drain junction never enters."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing, so the sweep did not finish")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    names = lines[0].split() if lines else []
    try:
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise FitError(f"{path} is garbled: {error}") from None
    if data.shape != (len(deck.vgs), len(names)) or not numpy.all(numpy.isfinite(data)):
        raise FitError(f"{path} holds {data.shape[0]} rows of {data.shape[1] if data.ndim == 2 else 0} numbers, "
                       f"not {len(deck.vgs)} rows of the {len(names)} columns it names")
    columns = {name.lower(): data[:, column] for column, name in enumerate(names)}
    gate = numpy.abs(data[:, 0])
    if numpy.max(numpy.abs(gate - deck.vgs)) > 1e-6:
        raise FitError(f"{path}: the gate sweep is not the deck's")

    def column(name):
        if name.lower() not in columns:
            raise FitError(f"{path} has no column {name}")
        return columns[name.lower()]

    results = {}
    for index, instance in deck.instances.items():
        sign = instance.size.sign
        device = instance.size.device
        junction = column(_vector(index, device, "ibs"))
        result = {"channel": sign * column(f"i(vs{index})") - junction, "body": -sign * column(f"i(vb{index})")}
        for name in CAPACITANCES:
            if _vector(index, device, name).lower() in columns:
                result[name] = column(_vector(index, device, name))
        results[index] = result
    return results


# Model check

FATAL = re.compile(r"^Fatal:\s*(.*?)\s*$")
INSTANCE_NAME = re.compile(r"device instance m\.x(\d+)\.")


def fatal_instances(text):
    """The instance numbers that a model check names in its fatal messages, each with the message before it."""
    messages, named = [], {}
    for line in text.splitlines():
        if match := FATAL.match(line.strip()):
            messages.append(match[1])
        elif match := INSTANCE_NAME.search(line):
            if not messages:
                raise FitError(f"the model check names the instance x{match[1]} without a fatal message")
            named.setdefault(int(match[1]), messages[-1])
    if len(messages) and not named:
        raise FitError(f"the model check prints '{messages[0]}' for no instance")
    return named


def model_check(folder, library, device, corner, sizes, temperatures):
    """The sizes whose model prints a fatal parameter message, each with the message.

    ngspice stops an analysis at the first such instance, so the check drops each one it names and runs again."""
    refused = {}
    left = dict(enumerate(sizes, 1))
    for attempt in range(len(sizes) + 1):
        if not left:
            return refused
        text = run_ngspice(Path(folder, f"round_{attempt}"), check_deck(device, corner, left, temperatures), library,
                           check=True)
        named = fatal_instances(text)
        unexplained = [line for line in errors(text) if not re.match(r"(Fatal|op simulation)", line)
                       and not (named and line.startswith("Error: incomplete or empty netlist"))]
        if unexplained or any(index not in left for index in named):
            raise FitError(f"the model check in {folder} failed: {unexplained[:2] or sorted(named)}")
        if not named:
            return refused
        for index, message in named.items():
            refused[left.pop(index)] = message
    raise FitError(f"the model check in {folder} did not settle")


@dataclass
class Measured:
    corner: str
    temperature: float
    vgs: numpy.ndarray
    sweeps: dict
    capacitance: dict


def sweep(folder, grid, device, corner, length, widths):
    """Measurements keyed by (size, body, corner, temperature)."""
    deck_text = sweep_deck(grid, device, corner, length, widths)
    deck = read_deck(deck_text)
    text = run_ngspice(folder, deck_text, grid.library)
    found = errors(text)
    if found:
        raise FitError(f"ngspice reported errors in {folder}: {found[:2]}")
    return collect(folder, deck)


def collect(folder, deck):
    measured = {}
    for temperature, file in deck.files:
        results = read_output(Path(folder, file), deck)
        for index, instance in deck.instances.items():
            key = (instance.size, instance.body, deck.corner, temperature)
            entry = measured.setdefault(key, Measured(deck.corner, temperature, deck.vgs, {}, {}))
            entry.sweeps[instance.vds] = {"channel": results[index]["channel"], "body": results[index]["body"]}
            capacitance = {name: results[index][name] for name in CAPACITANCES if name in results[index]}
            if capacitance:
                entry.capacitance = capacitance
    return measured


def _parallel(tasks, jobs, report, command="furlong fit"):
    """Run (label, task) pairs on jobs workers and return the results in order, reporting each as it finishes.

    The first task that fails cancels those not yet started."""
    results = [None] * len(tasks)
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = {pool.submit(task): (index, label) for index, (label, task) in enumerate(tasks)}
        try:
            for done, future in enumerate(as_completed(futures), 1):
                index, label = futures[future]
                results[index] = future.result()
                report(f"{command}: {label} ({done} of {len(tasks)})")
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def run_all(grid, runs, work, jobs, report):
    """Check the model of every (size, corner) of the runs, then sweep those it does not refuse."""
    checks = {}
    for size, corner in runs:
        checks.setdefault((size.device, corner), []).append(size)
    tasks = [(f"checked the model of {device} at {corner}",
              lambda f=Path(work, f"check_{device}_{corner}"), d=device, c=corner, s=sizes:
              model_check(f, grid.library, d, c, s, grid.temperatures))
             for (device, corner), sizes in sorted(checks.items())]
    groups = {}
    for size, corner in runs:
        groups.setdefault((size.device, corner, size.l), []).append(size.w)
    refused = {}
    for ((device, corner), _), found in zip(sorted(checks.items()), _parallel(tasks, jobs, report)):
        refused.update({(size, corner): message for size, message in found.items()})

    # Sweep what the check passed
    tasks = []
    for (device, corner, length), widths in sorted(groups.items()):
        widths = [w for w in widths if (Size(device, w, length), corner) not in refused]
        if not widths:
            report(f"furlong fit: no sweep of {device} at {corner}, L = {length:g} um, whose every width is refused")
            continue
        folder = Path(work, f"sweep_{device}_{corner}_l{length:g}")
        tasks.append((f"swept {device} at {corner}, L = {length:g} um",
                      lambda f=folder, d=device, c=corner, l=length, w=widths: sweep(f, grid, d, c, l, w)))
    measured = {}
    for result in _parallel(tasks, jobs, report):
        measured.update(result)
    return measured, refused
