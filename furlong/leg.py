"""Stacked reference legs"""

import math
from dataclasses import dataclass

import numpy

from .device import interpolation

BISECTIONS = 26
SETTLING = 3
TOP_STEPS = 48

# The bottom current lies between these factors of the current that the leg would carry as one long device
BRACKET = (math.exp(-50.0), math.exp(1.5))


class LegError(Exception):
    pass


# The parts of one element that the chain needs

@dataclass
class Terms:
    """Channel, stack and junction terms of the elements of many legs, one array element a leg."""

    current: numpy.ndarray
    n: numpy.ndarray
    vth: numpy.ndarray
    dibl: numpy.ndarray
    body_effect: numpy.ndarray
    linear: numpy.ndarray
    leak: numpy.ndarray
    ideality: numpy.ndarray
    gmin: float
    stack: numpy.ndarray


ARRAYS = ("current", "n", "vth", "dibl", "body_effect", "linear", "leak", "ideality", "stack")


def junction_leak(area_term, perimeter_term, junctions):
    """Reverse saturation current of the drain and source junctions of an element, from their areas and perimeters."""
    return area_term * (junctions["ad"] + junctions["as"]) + perimeter_term * (junctions["pd"] + junctions["ps"])


def inverse(value):
    """The normalised voltage u at which the interpolation ln(1 + e^(u/2))^2 takes a value."""
    return 2 * numpy.log(numpy.expm1(numpy.sqrt(value)))


def linear_factor(forward, linear):
    """Scale of the drain voltage in the reverse term: 1 in weak inversion, the fitted factor in strong inversion."""
    return 1 + (linear - 1) / (1 + numpy.exp(-forward))


def element_current(terms, gate, source, drain, vt):
    """Current of one element of a stack from its gate, source and drain voltages to the body."""
    vds = drain - source
    forward = (gate - source - terms.vth + terms.dibl * vds - terms.body_effect * source) / (terms.n * vt)
    reverse = forward - linear_factor(forward, terms.linear) * vds / vt
    return terms.current * (interpolation(forward) - interpolation(reverse))


def node_leak(terms, voltage, vt):
    """Reverse current of the two junctions on an inner node, with ngspice's gmin across each."""
    return terms.leak * -numpy.expm1(-voltage / (terms.ideality * vt)) + 2 * terms.gmin * voltage


def drain_voltage(terms, gate, source, current, vt):
    """Drain voltage at which an element with its source at a voltage carries a current, or inf where it can't."""
    failed = ~numpy.isfinite(source)
    source = numpy.where(failed, 0.0, source)
    drain = source
    for _ in range(SETTLING):
        forward = (gate - source - terms.vth + terms.dibl * (drain - source) - terms.body_effect * source) / (terms.n * vt)
        remaining = interpolation(forward) - current / terms.current
        failed = failed | (remaining <= 0)
        reverse = inverse(numpy.where(failed, 1.0, remaining))
        drain = numpy.where(failed, source, source + vt * (forward - reverse) / linear_factor(forward, terms.linear))
    return numpy.where(failed, numpy.inf, drain)


def climb(terms, gate, bottom, vt):
    """Node voltage and current at the top of each leg that carries a current at its bottom."""
    source = numpy.zeros(numpy.shape(bottom))
    current = numpy.asarray(bottom, dtype=float)
    for index in range(int(numpy.max(terms.stack))):
        active = index < terms.stack
        drain = drain_voltage(terms, gate, source, current, vt)
        inner = active & (index < terms.stack - 1) & numpy.isfinite(drain)
        current = numpy.where(inner, current + node_leak(terms, numpy.where(inner, drain, 0.0), vt), current)
        source = numpy.where(active, drain, source)
    return source, current


def solve(terms, gate, top, vt, bisections=BISECTIONS):
    """Top and bottom current of each leg with its gate and top at given voltages and its bottom on the body.

    Each element sits at its own drain voltage, and every inner node loses its junction current to the body. The
    bottom current is found by halving, in log, the range that BRACKET sets about the long-device estimate."""
    gate, top = numpy.broadcast_arrays(numpy.asarray(gate, dtype=float), numpy.asarray(top, dtype=float))
    forward = (gate - terms.vth + terms.dibl * top) / (terms.n * vt)
    estimate = terms.current / terms.stack * (interpolation(forward) - interpolation(forward - top / vt))
    low = numpy.log(numpy.maximum(estimate, 1e-300) * BRACKET[0])
    high = numpy.log(numpy.maximum(estimate, 1e-300) * BRACKET[1])
    for _ in range(bisections):
        middle = (low + high) / 2
        reached, _ = climb(terms, gate, numpy.exp(middle), vt)
        above = reached > top
        high = numpy.where(above, middle, high)
        low = numpy.where(above, low, middle)
    bottom = numpy.exp(low)
    reached, current = climb(terms, gate, bottom, vt)
    pinned = (low - numpy.log(numpy.maximum(estimate, 1e-300) * BRACKET[0])) < 1e-9
    if numpy.any(pinned & (top > 0)):
        raise LegError("a leg's bottom current lies below the range searched about its long-device estimate")
    return current, bottom


# Leg tables for the sizer

TABLES = {}


def _stacked(terms):
    """Many terms of one leg each joined into one Terms."""
    return Terms(gmin=terms[0].gmin, **{name: numpy.concatenate([getattr(term, name) for term in terms])
                                         for name in ARRAYS})


def rows(keys, terms, gate, vdd, vt):
    """The log top and bottom currents of legs over TOP_STEPS steps of top voltage from 0 to vdd, one row a key.

    Each leg's rows are solved once for a gate voltage and supply and kept in TABLES."""
    gate = float(gate)
    missing = sorted({key for key in keys if (key, gate, vdd) not in TABLES})
    if missing:
        tops = numpy.linspace(0.0, vdd, TOP_STEPS + 1)
        joined = _stacked([terms[key] for key in missing])
        expanded = Terms(gmin=joined.gmin, **{name: numpy.repeat(getattr(joined, name)[:, None], len(tops), axis=1)
                                              for name in ARRAYS})
        top, bottom = solve(expanded, gate, numpy.broadcast_to(tops, expanded.stack.shape), vt)
        for index, key in enumerate(missing):
            TABLES[(key, gate, vdd)] = (numpy.log(numpy.maximum(top[index], 1e-300)),
                                        numpy.log(numpy.maximum(bottom[index], 1e-300)))
    return [numpy.array([TABLES[(key, gate, vdd)][side] for key in keys]) for side in (0, 1)]


def lookup(tables, voltage, vdd):
    """Top and bottom current of legs at a top voltage each, linear in log between the rows' grid points."""
    step = vdd / TOP_STEPS
    voltage = numpy.clip(voltage, 0.0, vdd)
    index = numpy.clip(numpy.floor(voltage / step).astype(int), 0, TOP_STEPS - 1)
    part = voltage / step - index
    result = []
    for table in tables:
        choose = numpy.arange(len(index))
        low, high = table[choose, index], table[choose, index + 1]
        result.append(numpy.exp(low + (high - low) * part))
    return result
