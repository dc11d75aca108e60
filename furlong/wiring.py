"""Wiring capacitance from an extracted netlist"""

import hashlib
import json
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

from .sizing import write_whole

SUBCIRCUIT = "vco"
BIAS_NETS = ("vbp", "vbn")
OUTPUT_NET = "out"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"(?P<number>[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<scale>meg|mil|[tgkmunpfa])?(?P<unit>f?)",
                   re.IGNORECASE)


class WiringError(Exception):
    pass


def nets_of(stages):
    """The nets that the wiring file carries, ring nodes first."""
    if stages < 3 or stages % 2 == 0:
        raise WiringError(f"a ring needs an odd count of at least 3 stages, not {stages}")
    return tuple(f"n{index}" for index in range(1, stages + 1)) + BIAS_NETS + (OUTPUT_NET,)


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
    """Wiring of each listed net in fF, the count of capacitors, and the SHA-256 of the netlist."""
    path = Path(path)
    nets = nets_of(stages)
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
    connected = set()
    capacitors = 0
    for number, line in body_of(logical_lines(text, path), path):
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c":
            value = farads(words[3]) if len(words) == 4 else None
            if value is None:
                raise WiringError(f"{path} line {number}: cannot read the capacitor '{line[:80]}'")
            for net in {words[1].lower(), words[2].lower()}:
                sums[net] += value * 1e15
            capacitors += 1
        elif kind == "r" and len(words) >= 4:
            connected.update(word.lower() for word in words[1:3])
        elif kind in ("x", "m") and len(words) >= 3:
            terminals = [word for word in words[1:] if "=" not in word][:-1]
            connected.update(word.lower() for word in terminals)
        else:
            raise WiringError(f"{path} line {number}: cannot read '{line[:80]}', "
                              "which is no device, capacitor or resistor")

    # Find nets absent from the block
    absent = [net for net in nets if net not in sums and net not in connected]
    if absent:
        named = f"net {absent[0]} has" if len(absent) == 1 else f"nets {', '.join(absent)} have"
        raise WiringError(f"{path}: {named} no capacitor and no device terminal in .subckt {SUBCIRCUIT}, "
                          "so the netlist is incomplete")
    wiring = {net: float(f"{sums[net]:.4g}") for net in nets}
    return wiring, capacitors, hashlib.sha256(content).hexdigest()


def document(netlist, wiring, digest, stages, run=None):
    """The wiring file as JSON text, with its generator and netlist named first."""
    source = Path(netlist).as_posix()
    table = {
        "generated": f"Generated by furlong wiring from {source}{f' ({run})' if run else ''}. Do not edit.",
        "netlist": source, "netlist_sha256": digest, "run": run or None,
        "stages": stages,
        "wiring_ff": wiring,
    }
    return json.dumps(table, indent=1) + "\n"


def run(netlist, output, stages=5, run_text=None, report=None):
    report = report or (lambda line: print(line, file=sys.stderr, flush=True))
    wiring, capacitors, digest = read(netlist, stages)
    text = document(netlist, wiring, digest, stages, run_text)

    write_whole(output, text)
    report(f"furlong wiring: {capacitors} capacitors of {netlist}, "
           + ", ".join(f"{net} {value:g} fF" for net, value in wiring.items()))
    report(f"furlong wiring: wrote {output}")
    return json.loads(text)
