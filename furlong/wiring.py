"""Wiring capacitance from an extracted netlist"""

import hashlib
import json
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

from .sizing import ring_stages, write_whole

SUBCIRCUIT = "vco"
BIAS_NETS = ("vbp", "vbn")
# vbr of the replica bias lies inside the bias cell, so the flat netlist of signoff extract names it xbias_vbr
REPLICA_NET = "xbias_vbr"
FLAT_NAMES = {"vbr": REPLICA_NET}
# The device that only the other bias branch has, with its gate and the ends of its channel. With the replica, M13
# takes its gate from vbr, not vbp. Without it, no replica M15 drives vbp from vbn.
OTHER_BRANCH = {True: ("M13 on vbp", "vbp", {"vdd", "vbn"}), False: ("the replica M15", "vbn", {"vss", "vbp"})}
OUTPUT_NET = "out"
INNER_NETS = ("sp", "sn")
RING_COUPLINGS = ("held", "input", "output", "ring", "pull_up", "pull_down")
INNER_COUPLINGS = ("held", "input", "output")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"(?P<number>[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<scale>meg|mil|[tgkmunpfa])?(?P<unit>f?)",
                   re.IGNORECASE)


class WiringError(Exception):
    pass


def nets_of(stages, replica=False):
    """The nets that the wiring file carries, ring nodes first, and vbr before vbp where the block has the replica."""
    ring_stages(stages, "wiring", WiringError)
    bias = ("vbr",) + BIAS_NETS if replica else BIAS_NETS
    return tuple(f"n{index}" for index in range(1, stages + 1)) + bias + (OUTPUT_NET,)


def flat_net(net):
    """The name of a listed net in the flat netlist."""
    return FLAT_NAMES.get(net, net)


def has_replica(path, nets, devices):
    """True where the block has the replica bias, which the net xbias_vbr marks.

    A device that only the other bias branch has makes the netlist a mix of the two, which is refused."""
    replica = REPLICA_NET in nets
    name, gate, ends = OTHER_BRANCH[replica]
    for device, device_gate, device_ends in devices:
        if device_gate == gate and device_ends == ends:
            held = "holds" if replica else "lacks"
            raise WiringError(f"{path}: {device} is {name}, but the netlist {held} {REPLICA_NET}, so it mixes the two "
                              "bias branches")
    return replica


def inner_net(stage, net):
    """The flat name of a stage's inner node, as signoff extract writes x1/n."""
    return f"xstage{stage}_{net}"


def classify(pairs, stages):
    """The wiring of each ring node and stage inner node, split by the kind of net at the capacitor's other end.

    A ring node's input is the ring node before it, its output the one after it, and pull_up and pull_down its own
    stage's inner nodes. An inner node's input and output are its stage's. Every other net counts as held."""
    ring = [f"n{index}" for index in range(1, stages + 1)]
    coupling = {}
    for index, node in enumerate(ring, 1):
        kinds = {ring[index - 2]: "input", ring[index % stages]: "output", inner_net(index, "sp"): "pull_up",
                 inner_net(index, "sn"): "pull_down"}
        kinds.update({other: "ring" for other in ring if other not in kinds and other != node})
        coupling[node] = _split(pairs, node, kinds, RING_COUPLINGS)
    for index in range(1, stages + 1):
        kinds = {ring[index - 2]: "input", ring[index - 1]: "output"}
        for net in INNER_NETS:
            coupling[inner_net(index, net)] = _split(pairs, inner_net(index, net), kinds, INNER_COUPLINGS)
    return coupling


def _split(pairs, net, kinds, names):
    sums = dict.fromkeys(names, 0.0)
    for (first, second), value in pairs.items():
        if net in (first, second):
            other = second if first == net else first
            sums[kinds.get(other, "held")] += value
    return {name: float(f"{value:.4g}") for name, value in sums.items()}


def farads(text):
    """A SPICE capacitance such as 4.412e-16, 0.44f or 0.44fF in F, or None if it cannot be read."""
    match = VALUE.fullmatch(text)
    if not match or (match["unit"] and not match["scale"]):
        return None
    value = float(match["number"]) * SCALES.get((match["scale"] or "").lower(), 1.0)
    if not math.isfinite(value) or value < 0:
        return None
    return value


def logical_lines(text, path):
    """Numbered lines with their continuations joined and comments and blank lines left out."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WiringError(f"{path} line {number}: a continuation with no line before it")
            lines[-1][1] += " " + line[1:].strip()
            continue
        lines.append([number, line])
    return lines


def body_of(lines, path):
    """The lines between the .subckt and .ends of the block."""
    start = end = None
    for index, (number, line) in enumerate(lines):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == SUBCIRCUIT:
            if start is not None:
                raise WiringError(f"{path} line {number}: a second .subckt {SUBCIRCUIT}")
            start = index
        elif start is not None and end is None and words[0] == ".ends":
            end = index
    if start is None:
        raise WiringError(f"{path}: no .subckt {SUBCIRCUIT}, so not the block's netlist")
    if end is None:
        raise WiringError(f"{path}: .subckt {SUBCIRCUIT} on line {lines[start][0]} has no .ends, "
                          "so the netlist is cut short")
    return lines[start + 1:end]


def read(path, stages=5):
    """Wiring of each listed net in fF, its split by the other end, the count of capacitors, and the netlist's SHA-256."""
    path = Path(path)
    ring_stages(stages, "wiring", WiringError)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise WiringError(f"{path}: no such netlist file") from None
    except IsADirectoryError:
        raise WiringError(f"{path}: a folder, not a netlist file") from None
    try:
        text = content.decode()
    except UnicodeDecodeError as problem:
        raise WiringError(f"{path}: not a text netlist ({problem})") from None

    # Sum capacitors onto both nets
    sums = defaultdict(float)
    pairs = defaultdict(float)
    connected = set()
    devices = []
    capacitors = 0
    for number, line in body_of(logical_lines(text, path), path):
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c":
            value = farads(words[3]) if len(words) == 4 else None
            if value is None:
                raise WiringError(f"{path} line {number}: cannot read the capacitor '{line[:80]}'")
            ends = {words[1].lower(), words[2].lower()}
            for net in ends:
                sums[net] += value * 1e15
            if len(ends) == 2:
                pairs[tuple(sorted(ends))] += value * 1e15
            capacitors += 1
        elif kind == "r" and len(words) >= 4:
            connected.update(word.lower() for word in words[1:3])
        elif kind in ("x", "m") and len(words) >= 3:
            terminals = [word.lower() for word in words[1:] if "=" not in word][:-1]
            connected.update(terminals)
            if len(terminals) == 4:
                devices.append((words[0], terminals[1], {terminals[0], terminals[2]}))
        else:
            raise WiringError(f"{path} line {number}: cannot read '{line[:80]}', "
                              "which is no device, capacitor or resistor")

    # Find nets absent from the block
    nets = nets_of(stages, has_replica(path, set(sums) | connected, devices))
    inner = [inner_net(index, net) for index in range(1, stages + 1) for net in INNER_NETS]
    flat = tuple(flat_net(net) for net in nets) + tuple(inner)
    absent = [net for net in flat if net not in sums and net not in connected]
    if absent:
        named = f"net {absent[0]} has" if len(absent) == 1 else f"nets {', '.join(absent)} have"
        raise WiringError(f"{path}: {named} no capacitor and no device terminal in .subckt {SUBCIRCUIT}, "
                          "so the netlist is incomplete")
    wiring = {net: float(f"{sums[flat_net(net)]:.4g}") for net in nets}
    return wiring, classify(pairs, stages), capacitors, hashlib.sha256(content).hexdigest()


def document(netlist, wiring, coupling, digest, stages, run=None):
    """The wiring file as JSON text, with its generator and netlist named first."""
    source = Path(netlist).as_posix()
    table = {
        "generated": f"Generated by furlong wiring from {source}{f' ({run})' if run else ''}. Do not edit.",
        "netlist": source, "netlist_sha256": digest, "run": run or None,
        "stages": stages,
        "wiring_ff": wiring,
        "coupling_ff": coupling,
    }
    return json.dumps(table, indent=1) + "\n"


def run(netlist, output, stages=5, run_text=None, report=None):
    report = report or (lambda line: print(line, file=sys.stderr, flush=True))
    wiring, coupling, capacitors, digest = read(netlist, stages)
    text = document(netlist, wiring, coupling, digest, stages, run_text)

    write_whole(output, text)
    report(f"furlong wiring: {capacitors} capacitors of {netlist}, "
           + ", ".join(f"{net} {value:g} fF" for net, value in wiring.items()))
    report(f"furlong wiring: wrote {output}")
    return json.loads(text)
