"""Delay and power model of the ring"""

import copy
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import leg, npn
from .device import KELVIN, interpolation, thermal_voltage
from .sizing import diffusions, finite_number

# The kit's toxe of nfet_01v8 and pfet_01v8, 4.148 nm, under silicon dioxide
OXIDE_CAPACITANCE = 3.9 * 8.8541878128e-12 / 4.148e-9 * 1e-12
BISECTIONS = 26
SWING_POINTS = 16
CLAMP_FRACTION = 0.9
TAIL_FLOOR = 1e-3
MIRROR_PASSES = 2
# Ring node n2, whose rise and fall delays the tuning bench prints
DELAY_NODE = 1
RING_ROLES = ("M1", "M2", "M3", "M4")
BIAS_ROLES = ("M10", "M11", "M12", "M13", "M14", "M15", "M16")
REPLICA_ROLES = ("M15", "M16")
BUFFER_ROLES = ("MP1", "MN1", "MP2", "MN2", "MC")
ROLES = RING_ROLES + BIAS_ROLES + BUFFER_ROLES

# Weight of each kind of wiring on a ring node's rise and fall
# The input moves the other way through the whole edge. The stage's own inner node is bridged by the conducting
# device on one edge and held by the starving device on the other.
EDGE_WEIGHTS = {
    "rise": {"held": 1, "input": 2, "output": 1, "ring": 1, "pull_up": 0, "pull_down": 1},
    "fall": {"held": 1, "input": 2, "output": 1, "ring": 1, "pull_up": 1, "pull_down": 0},
}


class ModelError(Exception):
    pass


# Equations 4 to 9 of the DTMOS ring oscillator paper, as written there

def total_capacitance(oxide, wp, lp, wn, ln, load):
    """Equation 4, with the two gate areas summed."""
    return 2.5 * oxide * (wp * lp + wn * ln) + load


def rise_time(capacitance, switching, current):
    """Equation 5: t1, charging from 0 to the switching point with the pfet's current."""
    return capacitance * switching / current


def fall_time(capacitance, vdd, switching, current):
    """Equation 6: t2, discharging from VDD to the switching point with the nfet's current."""
    return capacitance * (vdd - switching) / current


def cycle_time(capacitance, vdd, current):
    """Equation 7: t1 + t2 with equal currents."""
    return capacitance * vdd / current


def oscillation_frequency(current, stages, capacitance, vdd):
    """Equation 8."""
    return current / (stages * capacitance * vdd)


def average_power(vdd, current):
    """Equation 9."""
    return vdd * current


@dataclass(frozen=True)
class Wiring:
    """Wiring capacitance in F that the model adds to each ring node on each edge, to the inner nodes and to OUT.

    An inner node shares its charge with the ring node only through its held wiring, because the ring nodes on
    its other capacitors move during the edge."""

    rise: tuple
    fall: tuple
    pull_up: float
    pull_down: float
    out: float

    @classmethod
    def none(cls, stages):
        return cls((0.0,) * stages, (0.0,) * stages, 0.0, 0.0, 0.0)

    @classmethod
    def from_coupling(cls, nodes, pull_ups, pull_downs, out):
        """From the split wiring of each ring node and the held wiring of each stage's inner nodes, in F."""
        edges = {edge: tuple(sum(weights[kind] * node[kind] for kind in weights) for node in nodes)
                 for edge, weights in EDGE_WEIGHTS.items()}
        return cls(edges["rise"], edges["fall"], sum(pull_ups) / len(pull_ups), sum(pull_downs) / len(pull_downs), out)


# Fitted devices

@dataclass(frozen=True)
class Point:
    """One fitted device of the library at one corner and temperature, per finger."""

    device: str
    w: float
    l: float
    body: str
    corner: str
    temperature: float
    i_s: float
    n: float
    vth: float
    dibl: float
    first: float
    last: float
    i_sat: float
    ideality: float
    diode: str
    gate_charge: float
    cgso: float
    cgdo: float
    drain_junction: float
    source_junction: float
    body_effect: float = math.nan
    linear: float = math.nan
    scale: float = math.nan
    leak_area: float = math.nan
    leak_perimeter: float = math.nan
    leak_ideality: float = math.nan
    gmin: float = math.nan
    charge_gates: tuple = ()
    channel_charge: tuple = ()


def _size(value):
    """A width or length in um, rounded so that a finger's width from W / nf finds its entry."""
    return round(float(value), 6)


def _simpson(values):
    """Mean of three samples at the ends and the middle of a range."""
    return (values[0] + 4 * values[1] + values[2]) / 6


class Library:
    """The committed device fit, looked up by device, finger, body, corner and temperature."""

    HEADER = ("generated", "gmin_s", "floor_factor", "residual_pct", "points")

    def __init__(self, path):
        self.path = Path(path)
        try:
            table = json.loads(self.path.read_text())
        except FileNotFoundError:
            raise ModelError(f"{self.path}: no such fit file") from None
        except (json.JSONDecodeError, UnicodeDecodeError) as problem:
            raise ModelError(f"{self.path}: not a fit file ({problem})") from None
        missing = [key for key in self.HEADER if not isinstance(table, dict) or key not in table]
        if missing:
            raise ModelError(f"{self.path}: not a fit file, '{missing[0]}' is missing")
        self.matching = table.get("matching_v_um", {})
        self.entries = {}
        for entry in table["points"]:
            try:
                key = (entry["device"], _size(entry["w"]), _size(entry["l"]), entry["body"], entry["corner"],
                       float(entry["temperature"]))
            except (KeyError, TypeError, ValueError):
                raise ModelError(f"{self.path}: a point lacks its device, size, body, corner or temperature") from None
            self.entries[key] = entry
        self.drain_voltages = table.get("vds")
        self.gmin = table["gmin_s"]
        self.junctions = {}
        for entry in table.get("junctions", []):
            try:
                self.junctions[(entry["corner"], float(entry["temperature"]))] = (
                    float(entry["area_a_per_um2"]), float(entry["perimeter_a_per_um"]), float(entry["ideality"]))
            except (KeyError, TypeError, ValueError):
                raise ModelError(f"{self.path}: a junction lacks its corner, temperature or terms") from None
        self.cache = {}

    def supply_range(self):
        """The least and greatest drain voltage of the sweeps, which bound the supply that the fit serves."""
        voltages = self.drain_voltages
        if not isinstance(voltages, list) or not voltages or not all(finite_number(value) for value in voltages):
            raise ModelError(f"{self.path}: the fit does not record the drain voltages of its sweeps")
        return float(min(voltages)), float(max(voltages))

    def temperatures(self):
        return sorted({key[5] for key in self.entries})

    def _entry(self, device, w, l, body, corner, temperature):
        return self.entries.get((device, _size(w), _size(l), body, corner, float(temperature)))

    def status(self, device, w, l, body, corner, temperature):
        """'fitted', 'out_of_range', 'refused' or 'absent', and the reason."""
        entry = self._entry(device, w, l, body, corner, temperature)
        if entry is None:
            return "absent", "not in the fit's grid"
        return entry["status"], entry.get("reason", "")

    def stack_status(self, device, w, l, body, corner, temperature):
        """'fitted', 'out_of_range' or 'absent' for the stack terms of an element, and the reason."""
        entry = self._entry(device, w, l, body, corner, temperature)
        if entry is None or "stack" not in entry:
            return "absent", "the fit has no stack terms for it"
        if (corner, float(temperature)) not in self.junctions:
            return "absent", "the fit has no junction at its corner and temperature"
        return entry["stack"]["status"], entry["stack"].get("reason", "")

    def point(self, device, w, l, body, corner, temperature):
        key = (device, _size(w), _size(l), body, corner, float(temperature))
        if key not in self.cache:
            self.cache[key] = self._point(*key)
        return self.cache[key]

    def _point(self, device, w, l, body, corner, temperature):
        where = f"{device} W = {w:g} um, L = {l:g} um, {body}, {corner}, {temperature:g} C"
        status, reason = self.status(device, w, l, body, corner, temperature)
        if status != "fitted":
            raise ModelError(f"{where} is {status.replace('_', ' ')} in the fit ({reason})")
        entry = self._entry(device, w, l, body, corner, temperature)
        channel, capacitance = entry["channel"], entry["capacitance"]

        # Take the junctions over their swing from the DTMOS twin, whose drain bias sweeps 0 to 0.6 V
        twin = self._entry(device, w, l, "dtmos", corner, temperature)
        junctions = twin["capacitance"] if twin is not None and "capacitance" in twin else capacitance
        i_sat, ideality, diode = 0.0, 1.0, "none"
        if body == "dtmos":
            i_sat, ideality, diode = self._diode(device, w, l, corner, temperature, where)
        stack = {}
        if self.stack_status(device, w, l, body, corner, temperature)[0] == "fitted":
            terms = entry["stack"]
            area, perimeter, leak_ideality = self.junctions[(corner, float(temperature))]
            stack = dict(body_effect=terms["body_effect"], linear=terms["linear"], scale=terms["scale"], leak_area=area,
                         leak_perimeter=perimeter, leak_ideality=leak_ideality, gmin=self.gmin,
                         charge_gates=tuple(terms["gates"]),
                         channel_charge=tuple(value * 1e-15 for value in terms["channel_charge_fc"]))
        return Point(device, float(w), float(l), body, corner, float(temperature), channel["i_s_a"], channel["n"],
                     channel["vth_v"], channel["dibl"], channel["vgs_first"], channel["vgs_last"], i_sat, ideality,
                     diode, capacitance["gate_charge_fc"] * 1e-15, capacitance["cgso_ff"] * 1e-15,
                     capacitance["cgdo_ff"] * 1e-15, _simpson(junctions["capbd_ff"]) * 1e-15,
                     _simpson(junctions["capbs_ff"]) * 1e-15, **stack)

    def _diode(self, device, w, l, corner, temperature, where):
        """The fitted body diode, or one carried over in temperature from the two nearest fitted ones."""
        entry = self._entry(device, w, l, "dtmos", corner, temperature)
        diode = entry.get("body_diode", {})
        if diode.get("status") == "fitted":
            return diode["i_sat_a"], diode["ideality"], "fitted"

        # Carry I_sat along ln(I_sat) = a - b / T through two fitted temperatures
        fitted = []
        for other in sorted({key[5] for key in self.entries}):
            twin = self._entry(device, w, l, "dtmos", corner, other)
            if twin is not None and twin.get("body_diode", {}).get("status") == "fitted":
                fitted.append((other, twin["body_diode"]))
        if len(fitted) < 2:
            raise ModelError(f"{where}: the body diode is out of range and fewer than two temperatures are fitted")
        fitted.sort(key=lambda item: abs(item[0] - temperature))
        (t1, d1), (t2, d2) = sorted(fitted[:2])
        inverse = [1 / (t + KELVIN) for t in (t1, t2, temperature)]
        slope = (math.log(d2["i_sat_a"]) - math.log(d1["i_sat_a"])) / (inverse[1] - inverse[0])
        i_sat = math.exp(math.log(d1["i_sat_a"]) + slope * (inverse[2] - inverse[0]))
        return i_sat, d1["ideality"], f"carried from {t1:g} and {t2:g} C"


class Bank:
    """The fitted terms of one role for many sizings at once, one array element a sizing.

    Each sizing gives a device of furlong.sizing: a count of equal fingers, each a stack of equal devices in series."""

    NAMES = ("i_s", "n", "vth", "dibl", "first", "last", "i_sat", "ideality", "gate_charge", "cgso", "cgdo",
             "drain_junction", "source_junction")

    def __init__(self, points, parts, matching=None):
        for name in self.NAMES:
            setattr(self, name, numpy.array([getattr(point, name) for point in points]))
        matching = matching or {}
        self.sigma_vth = numpy.array([matching.get(part.model, math.nan) / math.sqrt(part.w * part.l * part.stack)
                                      for part in parts])
        self.count = numpy.array([part.nf for part in parts], dtype=float)
        self.aspect = numpy.array([part.finger / (part.l * part.stack) for part in parts])
        self.dtmos = numpy.array([part.body == "dtmos" for part in parts])
        self.drains = numpy.array([part.drains for part in parts], dtype=float)
        self.sources = numpy.array([part.sources for part in parts], dtype=float)
        self.stack = numpy.array([part.stack for part in parts], dtype=float)
        self.legs = [_leg_key(point, part) if part.stack > 1 else None for point, part in zip(points, parts)]
        self.leg_parts = {key: (point, part) for key, point, part in zip(self.legs, points, parts) if key}
        self.leg_terms = {}
        self.leg_rows = {}
        self.emitter_area = numpy.array([npn.emitter_area(part) if part.kind == "n" and part.body == "dtmos" else 0.0
                                         for part in parts])

    def with_count(self, count):
        """The same fingers in another count."""
        other = copy.copy(self)
        drains, sources = diffusions(count)
        other.count = numpy.full(len(self.count), float(count))
        other.drains = numpy.full(len(self.count), float(drains))
        other.sources = numpy.full(len(self.count), float(sources))
        return other

    def current(self, vgs, vds, vt, vsb=0.0):
        """Channel current from magnitudes of the voltages, with the body effect of a source off its body."""
        shift = numpy.where(self.dtmos, 0.0, (self.n - 1) * vsb)
        forward = (vgs - self.vth + self.dibl * vds - shift) / (self.n * vt)
        return self.count * self.i_s * self.aspect * (interpolation(forward) - interpolation(forward - vds / vt))

    def leg(self, gate, top, vt, vdd):
        """Current into the top and out of the bottom of each device, a stack solved element by element."""
        plain = self.current(gate, top, vt)
        stacked = [index for index, key in enumerate(self.legs) if key]
        if not stacked:
            return plain, plain
        memo = (float(gate), vdd)
        for key, (point, part) in self.leg_parts.items():
            if key not in self.leg_terms:
                self.leg_terms[key] = _leg_terms(point, part)
        if memo not in self.leg_rows:
            try:
                self.leg_rows[memo] = leg.rows([self.legs[index] for index in stacked], self.leg_terms, gate, vdd, vt)
            except leg.LegError as error:
                raise ModelError(f"at a gate of {float(gate):g} V, {error}") from None
        rows = self.leg_rows[memo]
        voltage = numpy.broadcast_to(numpy.asarray(top, dtype=float), plain.shape)[stacked]
        top_current, bottom_current = leg.lookup(rows, voltage, vdd)
        upper, lower = plain.copy(), plain.copy()
        upper[stacked], lower[stacked] = top_current, bottom_current
        return upper, lower

    def leg_charge(self, gate):
        """Channel charge of each stack with every element holding the charge of the bottom one, whose source sits on
        the body, zero for a single device. The elements above hold less, so this bounds the charge from above."""
        return numpy.where(self.stack > 1, self.stack * self.element_charge(gate), 0.0)

    def element_charge(self, gate):
        """Channel charge of one element at a gate voltage, linear in log between the fitted gates and held at the
        end values outside them."""
        charges = []
        for key in self.legs:
            if key is None:
                charges.append(0.0)
                continue
            point, part = self.leg_parts[key]
            if not point.channel_charge:
                _leg_terms(point, part)
            charge = numpy.interp(gate, point.charge_gates, numpy.log(point.channel_charge))
            charges.append(part.nf * math.exp(charge))
        return numpy.array(charges)

    def body_current(self, vbs, vds, vt):
        """Body current of the DTMOS fingers, zero for a conventional body."""
        scale = self.ideality * vt
        one = self.i_sat * (numpy.expm1(vbs / scale) + numpy.expm1((vbs - vds) / scale)) / 2
        return numpy.where(self.dtmos, one * (self.drains + self.sources), 0.0)

    def slope(self, vgs, vds, vt):
        """Relative change of the channel current per volt of gate drive, which turns sigma(V_th) into a current spread."""
        step = 1e-3
        return (numpy.log(self.current(vgs + step, vds, vt)) - numpy.log(self.current(vgs - step, vds, vt))) / (2 * step)

    def gate_load(self, vdd, drain_swings=True):
        """Charge a gate takes over the swing, per volt: intrinsic charge and both overlaps."""
        miller = 2 if drain_swings else 1
        return self.count * (self.gate_charge / vdd + self.cgso + miller * self.cgdo)

    def drain_load(self):
        """Drain junction over its swing and the overlap to a gate that swings the other way."""
        return self.drains * self.drain_junction + 2 * self.count * self.cgdo


def _leg_key(point, part):
    """The identity of a stack, by which its current tables are kept."""
    return (point.device, point.w, point.l, point.body, point.corner, point.temperature, part.nf, part.stack)


def _leg_terms(point, part):
    """The chain terms of one stack from its fitted element."""
    if math.isnan(point.scale):
        raise ModelError(f"{part.name}: {point.device} W = {point.w:g} um, L = {point.l:g} um, {point.body}, "
                         f"{point.corner}, {point.temperature:g} C has no fitted stack terms, which a stack of "
                         f"{part.stack} needs")
    leak = leg.junction_leak(point.leak_area, point.leak_perimeter, part.junctions())
    values = (part.nf * point.i_s * point.w / point.l * point.scale, point.n, point.vth, point.dibl, point.body_effect,
              point.linear, leak, point.leak_ideality, part.stack)
    return leg.Terms(*(numpy.array([value], dtype=float) for value in values[:8]), point.gmin,
                     numpy.array([values[8]], dtype=float))


def bisect(function, low, high, rising):
    """Root of a monotonic function of arrays, by a fixed count of halvings."""
    low, high = numpy.asarray(low, dtype=float), numpy.asarray(high, dtype=float)
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        above = function(middle) > 0
        if not rising:
            above = ~above
        high = numpy.where(above, middle, high)
        low = numpy.where(above, low, middle)
    return (low + high) / 2


def integral(values, levels, end, at_end):
    """Integral from the first level to end of values sampled at levels, linear between samples.

    at_end, when given, is the value at end itself; otherwise it is interpolated."""
    step = levels[1] - levels[0]
    cumulative = numpy.concatenate([numpy.zeros((1,) + values.shape[1:]),
                                    numpy.cumsum((values[1:] + values[:-1]) / 2 * step, axis=0)])
    index = numpy.clip(numpy.floor(end / step).astype(int), 0, len(levels) - 2)
    low = numpy.take_along_axis(values, index[None], 0)[0]
    high = numpy.take_along_axis(values, index[None] + 1, 0)[0]
    part = end - levels[index]
    value = low + (high - low) * part / step if at_end is None else at_end
    return numpy.take_along_axis(cumulative, index[None], 0)[0] + part * (low + value) / 2


def _spent(flows, density, levels, budget):
    """Charge that a current takes from a node that moves on from the first level, spending density seconds per
    volt at each level, until a time budget runs out. A node that arrives early rests at the last level."""
    step = abs(float(levels[1, 0] - levels[0, 0]))
    start = numpy.zeros((1,) + density.shape[1:])
    times = numpy.concatenate([start, numpy.cumsum((density[1:] + density[:-1]) / 2 * step, axis=0)])
    weighted = flows * density
    charges = numpy.concatenate([start, numpy.cumsum((weighted[1:] + weighted[:-1]) / 2 * step, axis=0)])
    budget = numpy.broadcast_to(budget, times.shape[1:])

    # Interpolate the charge at the level where the budget runs out
    index = numpy.clip(numpy.sum(times < budget, axis=0) - 1, 0, len(times) - 2)[None]
    low, high = numpy.take_along_axis(times, index, 0)[0], numpy.take_along_axis(times, index + 1, 0)[0]
    before, after = numpy.take_along_axis(charges, index, 0)[0], numpy.take_along_axis(charges, index + 1, 0)[0]
    part = numpy.clip((numpy.minimum(budget, high) - low) / (high - low), 0.0, 1.0)
    resting = numpy.where(numpy.isfinite(budget), numpy.maximum(budget - times[-1], 0.0), 0.0) * flows[-1]
    return before + part * (after - before) + resting


class Ring:
    """The block's model at one corner and temperature, for many sizings at once."""

    def __init__(self, banks, vdd, temperature, stages, load, wiring, collectors=None, corner=None):
        self.banks = banks
        self.vdd = vdd
        self.temperature = temperature
        self.vt = thermal_voltage(temperature)
        self.stages = stages
        self.load = load
        self.wiring = wiring
        self.collectors = collectors
        self.corner = corner
        self.replica = all(role in banks for role in REPLICA_ROLES)

    # Bias branch

    def reference(self, vctrl):
        """vbr from the balance of M12 and the pfet bodies on vbr against M10 and M11."""
        bank, vdd, vt = self.banks, self.vdd, self.vt

        def balance(vbr):
            drive = vdd - vbr
            into = bank["M12"].current(drive, drive, vt) + self.reference_bodies(vbr)
            return into - self.leg("M10", vdd, vbr)[0] - self.leg("M11", vctrl, vbr)[0]

        return bisect(balance, 0.0, vdd, rising=False)

    def leg(self, role, gate, top):
        """Current into the top and out of the bottom of a reference leg."""
        return self.banks[role].leg(gate, top, self.vt, self.vdd)

    def reference_bodies(self, vbr):
        """Body current that the DTMOS pfets on vbr take from VDD into vbr.

        The diode M12 has its drain on its body. M13, and the five M4 where vbr drives them, are taken with both
        junctions forward, their worst case."""
        bank, drive = self.banks, self.vdd - vbr
        bodies = bank["M12"].body_current(drive, drive, self.vt) + bank["M13"].body_current(drive, 0.0, self.vt)
        if not self.replica:
            bodies = bodies + self.stages * bank["M4"].body_current(drive, 0.0, self.vt)
        return bodies

    def pfet_bodies(self, vbp):
        """Body current that the DTMOS pfets on vbp take from VDD into vbp, where the diode M16 makes vbp.

        M16 has its drain on its body. The five M4 are taken with both junctions forward."""
        bank, drive = self.banks, self.vdd - vbp
        if not self.replica:
            return 0.0 * vbp
        return bank["M16"].body_current(drive, drive, self.vt) + self.stages * bank["M4"].body_current(drive, 0.0, self.vt)

    def nfet_bodies(self, vbn, vbp):
        """Body current that the DTMOS nfets on vbn take from vbn.

        The diode M14 has its drain on its body and the replica M15 its drain on vbp. The five M1 are taken with
        their drains at VSS, where they sit for most of the cycle and both junctions are forward."""
        bank = self.banks
        bodies = bank["M14"].body_current(vbn, vbn, self.vt) + self.stages * bank["M1"].body_current(vbn, 0.0, self.vt)
        if self.replica:
            bodies = bodies + bank["M15"].body_current(vbn, vbp, self.vt)
        return bodies

    def mirror(self, vbr):
        """vbn and vbp from the balance of M13 against M14 and the nfet bodies, with the replica M15 into the diode
        M16 on vbp, or with vbp on vbr where the sizing has no replica.

        M15's drain sits on vbp, which moves only its DIBL and one junction of its body, so vbn is solved with vbp
        from the pass before, and two passes settle both."""
        bank, vdd, vt = self.banks, self.vdd, self.vt
        vbp = vdd / 2 + 0.0 * vbr
        for _ in range(MIRROR_PASSES if self.replica else 1):

            def balance(vbn, vbp=vbp):
                return (bank["M13"].current(vdd - vbr, vdd - vbn, vt) - bank["M14"].current(vbn, vbn, vt)
                        - self.nfet_bodies(vbn, vbp))

            vbn = bisect(balance, 0.0 * vbr, vdd + 0.0 * vbr, rising=False)
            vbp = self.pull_up_bias(vbn) if self.replica else vbr
        return vbn, vbp

    def pull_up_bias(self, vbn):
        """vbp from the balance of M16 and the pfet bodies on vbp against the replica M15."""
        bank, vdd, vt = self.banks, self.vdd, self.vt

        def balance(vbp):
            drive = vdd - vbp
            into = bank["M16"].current(drive, drive, vt) + self.pfet_bodies(vbp)
            return into - bank["M15"].current(vbn, vbp, vt)

        return bisect(balance, 0.0 * vbn, vdd + 0.0 * vbn, rising=False)

    def collector_current(self, vbn):
        """Collector current from VDD of the vertical NPN under each DTMOS nfet in the deep n-well (design review R2-2).

        M1, M14 and M15 hold their bodies at vbn over a source on VSS. An M2 body follows its input, so M2 counts at the
        full supply for half of each cycle, with its source taken at VSS, which is its worst case."""
        bank = self.banks
        total = 0.0 * vbn
        roles = (("M1", self.stages, vbn), ("M14", 1, vbn), ("M15", 1, vbn), ("M2", self.stages / 2, self.vdd + 0.0 * vbn))
        for role, count, vbe in roles:
            if role not in bank:
                continue
            area = bank[role].emitter_area
            if not numpy.any(area > 0):
                continue
            if self.collectors is None:
                raise ModelError(f"{role} is a DTMOS nfet, whose NPN needs the NPN fit, and none was given")
            total = total + count * npn.collector_current(self.collectors, area, vbe, self.corner, self.temperature)
        return total

    # Stage

    def pull_up(self, vbp, gate, out):
        """Current of M4 and M3 in series into the output, and the node between them."""
        bank, vdd, vt = self.banks, self.vdd, self.vt

        def excess(node):
            starving = bank["M4"].current(vdd - vbp, vdd - node, vt)
            return starving - bank["M3"].current(node - gate, node - out, vt, vsb=vdd - node)

        node = bisect(excess, out, vdd, rising=False)
        return bank["M4"].current(vdd - vbp, vdd - node, vt), node

    def pull_down(self, vbn, gate, out):
        """Current of M2 and M1 in series out of the output, and the node between them."""
        bank, vt = self.banks, self.vt

        def excess(node):
            return bank["M1"].current(vbn, node, vt) - bank["M2"].current(gate - node, out - node, vt, vsb=node)

        node = bisect(excess, 0.0, out, rising=True)
        return bank["M1"].current(vbn, node, vt), node

    def inner_start(self, vbp, vbn, switching, slopes, inner):
        """Level of the node between M4 and M3, and of the node between M2 and M1, when the input reaches the
        switching point, the input falling at the first slope and rising at the second, with the capacitances
        of the two nodes.

        Each inner node starts where its inverter device is off and follows the input by implicit steps in time,
        its capacitance fed by the starving device and drained by the inverter device into an output that still
        sits on the other rail. A slow input leaves the node near its steady level, a fast one leaves it behind."""
        bank, vdd, vt = self.banks, self.vdd, self.vt
        inner_p, inner_n = inner
        steps = SWING_POINTS - 1
        upper = self.pull_up(vbp, vdd + 0.0 * vbp, 0.0 * vbp)[1]
        lower = self.pull_down(vbn, 0.0 * vbn, vdd + 0.0 * vbn)[1]
        for step in range(1, steps + 1):
            falling = vdd - (vdd - switching) * step / steps
            rising = switching * step / steps
            interval_p = (vdd - switching) / steps / slopes[0]
            interval_n = switching / steps / slopes[1]

            def excess_p(node, previous=upper, gate=falling, interval=interval_p):
                return (inner_p * (node - previous) / interval - bank["M4"].current(vdd - vbp, vdd - node, vt)
                        + bank["M3"].current(node - gate, node, vt, vsb=vdd - node))

            def excess_n(node, previous=lower, gate=rising, interval=interval_n):
                return (inner_n * (node - previous) / interval + bank["M1"].current(vbn, node, vt)
                        - bank["M2"].current(gate - node, vdd - node, vt, vsb=node))

            upper = bisect(excess_p, 0.0 * vbp, vdd + 0.0 * vbp, rising=True)
            lower = bisect(excess_n, 0.0 * vbn, vdd + 0.0 * vbn, rising=True)
        return upper, lower

    def node_capacitance(self, edge):
        """Capacitance of each ring node on a rise or a fall: the next gates, this stage's drains, the buffer on the
        last, wiring."""
        bank, vdd = self.banks, self.vdd
        ring = bank["M3"].gate_load(vdd) + bank["M2"].gate_load(vdd) + bank["M3"].drain_load() + bank["M2"].drain_load()
        nodes = [ring + wiring for wiring in getattr(self.wiring, edge)]
        nodes[-1] = (nodes[-1] + bank["MP1"].gate_load(vdd) + bank["MN1"].gate_load(vdd)
                     + bank["MC"].gate_load(vdd, drain_swings=False))
        return nodes

    def inner_capacitance(self):
        """Capacitance of the node between M4 and M3 and of the node between M2 and M1."""
        bank = self.banks
        inner_p = (bank["M4"].drains * bank["M4"].drain_junction + bank["M3"].sources * bank["M3"].source_junction
                   + bank["M4"].count * bank["M4"].cgdo + bank["M3"].count * bank["M3"].cgso + self.wiring.pull_up)
        inner_n = (bank["M1"].drains * bank["M1"].drain_junction + bank["M2"].sources * bank["M2"].source_junction
                   + bank["M1"].count * bank["M1"].cgdo + bank["M2"].count * bank["M2"].cgso + self.wiring.pull_down)
        return inner_p, inner_n

    # Output buffer

    def transfer(self, pfet, nfet, level):
        """Output level of an unloaded inverter held at an input level, and the current through both devices."""
        vdd, vt = self.vdd, self.vt

        def excess(out):
            return pfet.current(vdd - level, vdd - out, vt) - nfet.current(level, out, vt)

        out = bisect(excess, 0.0 * level, vdd + 0.0 * level, rising=False)
        return out, nfet.current(level, out, vt)

    def buffer_through(self, vbp, vbn, leaks, capacitances, frequency):
        """Mean current through both buffer inverters over a period of the last ring node, whose rise and fall
        charge the capacitances given.

        The node moves far slower than either inverter switches, so each inverter sits on its transfer curve and
        the second follows the first's output. The node spends half the period rising from VSS and half falling
        from VDD, at the current that its stage's chain gives at each level, so it lingers near the rail that it
        approaches, where the off device of each buffer inverter leaks. At 85 C that leakage of the short buffer
        pfets is a few nA. The inner node of the conducting chain follows the node once the edge is under way, so
        it moves with the node's own capacitance."""
        bank, vdd = self.banks, self.vdd
        levels = numpy.linspace(0.0, vdd, 2 * SWING_POINTS - 1)[:, None] + 0.0 * frequency
        middle, first = self.transfer(bank["MP1"], bank["MN1"], levels)
        flows = first + self.transfer(bank["MP2"], bank["MN2"], middle)[1]

        # Time the node spends at each level of its rise and of its fall
        rising = self.pull_up(vbp, 0.0 * levels, levels)[0] - leaks[0]
        falling = self.pull_down(vbn, vdd + 0.0 * levels, levels)[0] - leaks[1]
        rise = capacitances[0] / numpy.maximum(rising, rising[0] * TAIL_FLOOR)
        fall = capacitances[1] / numpy.maximum(falling, falling[-1] * TAIL_FLOOR)
        with numpy.errstate(divide="ignore"):
            half = numpy.where(frequency > 0, 0.5 / frequency, numpy.inf)
        charge = _spent(flows, rise, levels, half) + _spent(flows[::-1], fall[::-1], levels, half)
        resting = (flows[0] + flows[-1]) / 2
        return numpy.where(frequency > 0, charge * frequency, resting)

    def evaluate(self, vctrl, supply=True):
        """Bias, edges, frequency and, unless supply is false, the supply current and duty cycle at a control
        voltage."""
        bank, vdd, vt = self.banks, self.vdd, self.vt
        result = {"vctrl": vctrl}

        # Solve the bias branch
        vbr = self.reference(vctrl)
        vbn, vbp = self.mirror(vbr)
        i10, bottom10 = self.leg("M10", vdd, vbr)
        i11, bottom11 = self.leg("M11", vctrl, vbr)
        i13 = bank["M13"].current(vdd - vbr, vdd - vbn, vt)
        i15 = bank["M15"].current(vbn, vbp, vt) if self.replica else 0.0 * vbn
        i16 = bank["M16"].current(vdd - vbp, vdd - vbp, vt) if self.replica else 0.0 * vbp
        with numpy.errstate(divide="ignore", invalid="ignore"):
            leaked10 = numpy.nan_to_num((i10 - bottom10) / i10, nan=0.0)
            leaked11 = numpy.nan_to_num((i11 - bottom11) / i11, nan=0.0)
        result.update(leaked10=leaked10, leaked11=leaked11, charge10=bank["M10"].leg_charge(vdd),
                      charge11=bank["M11"].leg_charge(vctrl))
        result.update(vbr=vbr, vbp=vbp, vbn=vbn, i10=i10, i11=i11, i12=bank["M12"].current(vdd - vbr, vdd - vbr, vt),
                      i13=i13, i14=bank["M14"].current(vbn, vbn, vt), i15=i15, i16=i16,
                      body_vbn=self.nfet_bodies(vbn, vbp), body_vbr=self.reference_bodies(vbr),
                      body_vbp=self.pfet_bodies(vbp))

        # Solve both chains of a stage over the input's swing, with the output at half the supply
        levels = numpy.linspace(0.0, vdd, SWING_POINTS)
        gates = levels[:, None] + 0.0 * vbp
        up, inner_up = self.pull_up(vbp, gates, vdd / 2)
        down, inner_down = self.pull_down(vbn, gates, vdd / 2)

        # Take the off chain's leakage from each edge's current
        leak_n, leak_p = down[0], up[-1]
        i_p, i_n = up[0] - leak_n, down[-1] - leak_p
        stalled = (i_p <= 0) | (i_n <= 0)
        i_p, i_n = numpy.maximum(i_p, 1e-30), numpy.maximum(i_n, 1e-30)
        result.update(i_p=i_p, i_n=i_n, leak_p=leak_p, leak_n=leak_n, stalled=stalled, vsd_m4=vdd - inner_up[0],
                      vds_m1=inner_down[-1], vsg_m3=inner_up[0], vgs_m2=vdd - inner_down[-1])

        # Find the switching point where the chains carry equal currents
        net = down - up
        crossed = numpy.argmax(net > 0, axis=0)
        index = numpy.clip(crossed - 1, 0, SWING_POINTS - 2)
        before = numpy.take_along_axis(net, index[None], 0)[0]
        after = numpy.take_along_axis(net, index[None] + 1, 0)[0]
        switching = levels[index] + (levels[1] - levels[0]) * before / (before - after)
        result.update(switching=switching)

        # Integrate the soft switching on each side of the switching point
        rise_short = 1 - numpy.clip((up - down) / i_p, 0, 1)
        fall_short = 1 - numpy.clip((down - up) / i_n, 0, 1)

        # Slow the input where its own chain runs out of drain voltage near the rail it approaches
        input_fall = self.pull_down(vbn, vdd + 0.0 * gates, gates)[0] - leak_p
        input_rise = self.pull_up(vbp, 0.0 * gates, gates)[0] - leak_n
        rise_short = rise_short * i_n / numpy.maximum(input_fall, i_n * TAIL_FLOOR)
        fall_short = fall_short * i_p / numpy.maximum(input_rise, i_p * TAIL_FLOOR)
        rise_lag = integral(rise_short, levels, switching, None)
        fall_lag = integral(fall_short, levels, vdd + 0.0 * switching, None) - integral(fall_short, levels, switching, None)
        crossing = (integral(down, levels, switching, None)
                    + integral(up, levels, vdd + 0.0 * switching, 0.0) - integral(up, levels, switching, None))

        # Share the charge of the nodes inside the stage between the input's and the output's switching
        # The inner device already conducts while the input nears the switching point, and what the inner node
        # gives up before then flows through the other chain, which is still on.
        rising, falling = self.node_capacitance("rise"), self.node_capacitance("fall")
        total_rise, total_fall = sum(rising), sum(falling)
        inner_p, inner_n = self.inner_capacitance()
        start_p, start_n = self.inner_start(vbp, vbn, switching, (i_n * self.stages / total_fall,
                                                                  i_p * self.stages / total_rise), (inner_p, inner_n))
        node_p = self.pull_up(vbp, 0.0 * vbp, switching)[1]
        node_n = self.pull_down(vbn, vdd + 0.0 * vbn, switching)[1]
        shared_p = numpy.minimum(inner_p * numpy.maximum(start_p - node_p, 0.0), total_rise / self.stages * switching)
        shared_n = numpy.minimum(inner_n * numpy.maximum(node_n - start_n, 0.0), total_fall / self.stages * (vdd - switching))

        # Sum the delays around the ring
        rise = (total_rise * switching - self.stages * shared_p) / i_p + total_rise * rise_lag / i_n
        fall = (total_fall * (vdd - switching) - self.stages * shared_n) / i_n + total_fall * fall_lag / i_p
        frequency = numpy.where(stalled, 0.0, 1 / (rise + fall))

        # Split the edges of the node that the tuning bench times
        delay_ratio = (rise * rising[DELAY_NODE] / total_rise) / (fall * falling[DELAY_NODE] / total_fall)
        result.update(delay_ratio=delay_ratio)
        result.update(node_rise=rising, node_fall=falling, capacitance_rise=total_rise, capacitance_fall=total_fall,
                      inner_p=inner_p, inner_n=inner_n, shared_p=shared_p, shared_n=shared_n, rise_lag=rise_lag,
                      fall_lag=fall_lag, rise=rise, fall=fall, frequency=frequency)
        if not supply:
            return result

        # Add up the supply current
        # Each node takes its charge from VDD on its rise. The inner nodes also lose to VSS, through the chain
        # that is still on, what they give up before the input reaches the switching point.
        lost = self.stages * (inner_p * (vdd - start_p) + inner_n * start_n)
        ring = frequency * (total_rise * (vdd + crossing * (1 / i_p + 1 / i_n)) + lost)
        middle = bank["MP2"].gate_load(vdd) + bank["MN2"].gate_load(vdd) + bank["MP1"].drain_load() + bank["MN1"].drain_load()
        output = self.load + bank["MP2"].drain_load() + bank["MN2"].drain_load() + self.wiring.out
        through = self.buffer_through(vbp, vbn, (leak_n, leak_p), (rising[-1] + inner_p, falling[-1] + inner_n),
                                      frequency)
        buffer = frequency * (middle + output) * vdd + through
        clamp = self.clamps(vbp, vbn)
        result.update(ring_current=ring, buffer_current=buffer, clamp_high=clamp[0], clamp_low=clamp[1],
                      clamp_current=clamp[2])
        leakage = self.stages * (leak_p + leak_n) / 2
        result.update(leakage_current=leakage)
        collector = self.collector_current(vbn)
        supply = i10 + i11 + i13 + i16 + ring + buffer + clamp[2] + leakage + collector
        result.update(collector_current=collector, supply_current=supply, control_current=0.0 * supply,
                      power=vdd * supply)
        result.update(zip(("duty", "duty_sigma", "buffer_threshold"), self.duty(result)))
        return result

    def buffer_threshold(self):
        """Input level where the first buffer inverter's devices carry equal currents."""
        bank, vdd, vt = self.banks, self.vdd, self.vt

        def excess(level):
            return bank["MP1"].current(vdd - level, vdd / 2, vt) - bank["MN1"].current(level, vdd / 2, vt)

        return bisect(excess, 0.0 * bank["MP1"].count, vdd + 0.0 * bank["MP1"].count, rising=False)

    def duty(self, result):
        """Duty cycle at OUT and its spread from device mismatch, as fractions, and the buffer's threshold.

        Each node's rise and fall take the ring's totals in proportion to its capacitance. The last node stays
        high while the odd stages fall and the even ones rise. OUT follows the last node through the buffer,
        which switches at its own threshold rather than at the ring's switching point. The spread sums, over
        the stages, the pull-up and pull-down currents of each stage (M4, M1), the switching point of the
        inverter that reads each node (half the root sum of M3 and M2, an estimate), the buffer's threshold in
        the same way, and the currents of all stages together that one side of the bias sets. With the replica that side
        is the pull-up (M15 and M16), since a mismatch of M13 or M14 moves vbn, which sets M1 and M15 alike. Without
        it the side is the pull-down (M13 and M14)."""
        bank, vdd, vt = self.banks, self.vdd, self.vt
        rising, falling = result["node_rise"], result["node_fall"]
        i_p, i_n = result["i_p"], result["i_n"]
        period = result["rise"] + result["fall"]
        rises = [result["rise"] * node / result["capacitance_rise"] for node in rising]
        falls = [result["fall"] * node / result["capacitance_fall"] for node in falling]
        rise_counts = [index % 2 == 1 for index in range(self.stages)]
        high = sum(rise if counts else fall for rise, fall, counts in zip(rises, falls, rise_counts))
        threshold = self.buffer_threshold()
        skew = rising[-1] / i_p + falling[-1] / i_n
        duty = (high + (result["switching"] - threshold) * skew) / period

        # Spread of each stage and of the buffer
        low = period - high
        drive_p, drive_n = vdd - result["vbp"], result["vbn"]
        spread_p = bank["M4"].sigma_vth * bank["M4"].slope(drive_p, result["vsd_m4"], vt)
        spread_n = bank["M1"].sigma_vth * bank["M1"].slope(drive_n, result["vds_m1"], vt)
        trip = numpy.hypot(bank["M3"].sigma_vth, bank["M2"].sigma_vth) / 2
        variance = 0.0
        common = 0.0
        for rise, fall, up, down, counts in zip(rises, falls, rising, falling, rise_counts):
            by_rise = (low if counts else -high) / period ** 2
            by_fall = (-high if counts else low) / period ** 2
            variance = variance + (by_rise * rise * spread_p) ** 2 + (by_fall * fall * spread_n) ** 2 \
                + ((by_rise * up / i_p - by_fall * down / i_n) * trip) ** 2
            common = common + (by_rise * rise if self.replica else by_fall * fall)
        buffer_trip = numpy.hypot(bank["MP1"].sigma_vth, bank["MN1"].sigma_vth) / 2
        if self.replica:
            mirror = numpy.hypot(bank["M15"].sigma_vth * bank["M15"].slope(drive_n, result["vbp"], vt),
                                 bank["M16"].sigma_vth * bank["M16"].slope(drive_p, drive_p, vt))
        else:
            mirror = numpy.hypot(bank["M13"].sigma_vth * bank["M13"].slope(drive_p, vdd - result["vbn"], vt),
                                 bank["M14"].sigma_vth * bank["M14"].slope(drive_n, drive_n, vt))
        variance = variance + (skew * buffer_trip / period) ** 2 + (common * mirror) ** 2
        return duty, numpy.sqrt(variance), threshold

    def clamps(self, vbp, vbn):
        """High level of a node under DTMOS M2 bodies, low level under DTMOS M3 bodies, and their current."""
        bank, vdd, vt = self.banks, self.vdd, self.vt
        dtmos_n, dtmos_p = bank["M2"].dtmos, bank["M3"].dtmos

        def high_excess(level):
            return self.pull_up(vbp, 0.0, level)[0] - bank["M2"].body_current(level, 0.0, vt)

        def low_excess(level):
            return bank["M3"].body_current(vdd - level, 0.0, vt) - self.pull_down(vbn, vdd, level)[0]

        high = numpy.full(len(vbp), vdd)
        low = numpy.zeros(len(vbp))

        # Solve the levels only where a DTMOS inverter device needs them
        if dtmos_n.any():
            high = numpy.where(dtmos_n, bisect(high_excess, 0.0 * vbp, vdd + 0.0 * vbp, rising=False), vdd)
        if dtmos_p.any():
            low = numpy.where(dtmos_p, bisect(low_excess, 0.0 * vbp, vdd + 0.0 * vbp, rising=False), 0.0)
        current = self.stages / 2 * (bank["M2"].body_current(high, 0.0, vt) + bank["M3"].body_current(vdd - low, 0.0, vt))
        return high, low, current


def parts_of(sizing):
    """The devices of a sizing read by furlong.sizing, by role."""
    return dict(sizing.devices)


def banks(library, designs, corner, temperature):
    """The banks of many designs, each a dictionary of parts by role, at one corner and temperature."""
    result = {}
    for role in ROLES:
        holders = sum(role in design for design in designs)
        if holders == 0 and role in REPLICA_ROLES:
            continue
        if holders < len(designs):
            raise ModelError(f"{role} is missing from {len(designs) - holders} of {len(designs)} designs")
        parts = [design[role] for design in designs]
        points = [library.point(part.model, part.finger, part.l, part.body, corner, temperature) for part in parts]
        result[role] = Bank(points, parts, library.matching)
    return result
