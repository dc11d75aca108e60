"""Sizing file reader"""

import json
import math
import os
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

MODELS = {"nfet_01v8": "n", "pfet_01v8": "p"}
BODIES = ("conventional", "dtmos")
ROLES = {
    "stage": ("M1", "M2", "M3", "M4"),
    "bias": ("M10", "M11", "M12", "M13", "M14", "M15", "M16"),
    "buffer": ("MP1", "MN1", "MP2", "MN2", "MC"),
}
MINIMUM_WIDTH = {"n": 0.42, "p": 0.42}
MINIMUM_LENGTH = 0.15
MAXIMUM_LENGTH = 20.0
RATED_SUPPLY = 1.8

# The replica M15 and the pfet diode M16 of vbp come together or not at all. Without them M12 is the diode of vbp.
REPLICA_ROLES = ("M15", "M16")

# Bodies of the variants that furlong emit and furlong predict take from one sizing. The plan's design has DTMOS
# nfets on vbn, the starving M1, the diode M14 and, where the sizing has it, the replica M15.
VARIANT_BODIES = {
    "conventional": {},
    "dtmos": {"M1": "dtmos", "M14": "dtmos", "M15": "dtmos"},
}


ROLE_OF = {name: role for role, names in ROLES.items() for name in names}


class SizingError(Exception):
    pass


def diffusions(fingers):
    """Drain and source diffusions of a row of fingers that share them, the sources on both ends."""
    return (fingers + 1) // 2, (fingers + 2) // 2


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    nf: int
    body: str
    stack: int
    role: str

    @property
    def kind(self):
        return MODELS[self.model]

    @property
    def finger(self):
        return self.w / self.nf

    @property
    def drains(self):
        return diffusions(self.nf)[0]

    @property
    def sources(self):
        return diffusions(self.nf)[1]

    def area(self):
        """Gate area in um2, every device of a stack counted."""
        return self.w * self.l * self.stack

    def junctions(self):
        """Drain and source areas and perimeters as the kit's xschem symbols give them."""
        return {
            "ad": self.drains * self.finger * 0.29,
            "as": self.sources * self.finger * 0.29,
            "pd": 2 * self.drains * (self.finger + 0.29),
            "ps": 2 * self.sources * (self.finger + 0.29),
        }


@dataclass(frozen=True)
class Sizing:
    name: str
    stages: int
    vdd: float
    devices: dict
    source: Path
    body: str = "sized"

    def device(self, name):
        return self.devices[name]

    @property
    def replica(self):
        """True where vbp comes from the replica M15 into the diode M16."""
        return all(name in self.devices for name in REPLICA_ROLES)


def finite_number(value):
    """True for an int or float read from JSON or TOML that is finite, and False for a bool."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def ring_stages(value, where, error=SizingError):
    """A stage count that can oscillate, an odd whole number of at least 3."""
    if not finite_number(value) or value != int(value) or value < 3 or value % 2 == 0:
        raise error(f"{where}: 'stages' = {value!r} must be an odd whole number of at least 3")
    return int(value)


def _number(table, key, where, kind=float):
    if key not in table:
        raise SizingError(f"{where}: '{key}' is missing")
    value = table[key]
    if not finite_number(value):
        raise SizingError(f"{where}: '{key}' must be a number, not {value!r}")
    if kind is int and value != int(value):
        raise SizingError(f"{where}: '{key}' must be a whole number, not {value!r}")
    return kind(value)


def _device(name, table, role):
    where = f"device {name}"
    model = table.get("model")
    if model not in MODELS:
        raise SizingError(f"{where}: unknown device '{model}' (known: {', '.join(MODELS)})")
    body = table.get("body", "conventional")
    if body not in BODIES:
        raise SizingError(f"{where}: body must be one of {', '.join(BODIES)}, not {body!r}")
    stack = _number(table, "stack", where, int) if "stack" in table else 1
    device = Device(name, model, _number(table, "w", where), _number(table, "l", where),
                    _number(table, "nf", where, int), body, stack, role)
    if device.nf < 1 or device.stack < 1:
        raise SizingError(f"{where}: nf and stack must be at least 1")
    if device.w / device.nf < MINIMUM_WIDTH[device.kind] - 1e-9:
        raise SizingError(f"{where}: a finger of {device.w / device.nf:g} um is under the kit's {MINIMUM_WIDTH[device.kind]} um")
    if not MINIMUM_LENGTH - 1e-9 <= device.l <= MAXIMUM_LENGTH + 1e-9:
        raise SizingError(f"{where}: L = {device.l:g} um is outside {MINIMUM_LENGTH} to {MAXIMUM_LENGTH} um")
    return device


def write_whole(path, text):
    """Write a file whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    try:
        partial.write_text(text)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def points_text(head, points):
    """JSON text of a table of points, its head on the first line and one point a line."""
    lines = [json.dumps(head)[:-1] + ', "points": [']
    lines += [json.dumps(point) + ("," if index < len(points) - 1 else "") for index, point in enumerate(points)]
    return "\n".join(lines + ["]}"]) + "\n"


def read_toml(path, kind, error):
    """The table of a TOML file, or error with a message that names the file as a kind of file."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such {kind} file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path}: not a TOML file ({problem})") from None


def read_json(path, kind, error):
    """The table of a JSON file, or error with a message that names the file as a kind of file."""
    try:
        table = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such {kind} file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path}: not a JSON file ({problem})") from None
    if not isinstance(table, dict):
        raise error(f"{path}: not a {kind} file")
    return table


def read(path):
    """A sizing, hand-written in TOML or written by furlong size in JSON."""
    path = Path(path)
    if path.suffix == ".json":
        table = read_json(path, "sizing", SizingError)
    else:
        table = read_toml(path, "sizing", SizingError)
    block = table.get("block", {})
    entries = table.get("devices" if path.suffix == ".json" else "device", {})
    if not isinstance(entries, dict) or not isinstance(block, dict):
        raise SizingError(f"{path}: the block and device tables are garbled")
    devices = {}
    for role, names in ROLES.items():
        for name in names:
            entry = entries.get(name)
            if entry is None and name not in REPLICA_ROLES:
                raise SizingError(f"{path}: device {name} ({role}) is missing")
            if entry is not None:
                devices[name] = _device(name, entry, role)
    present = [name for name in REPLICA_ROLES if name in devices]
    if present and len(present) < len(REPLICA_ROLES):
        raise SizingError(f"{path}: device {present[0]} needs {' and '.join(set(REPLICA_ROLES) - set(present))}, "
                          f"since the replica and the diode of vbp come together")
    unknown = set(entries) - set(devices)
    if unknown:
        raise SizingError(f"{path}: unknown devices {', '.join(sorted(unknown))}")

    # Check the ring and its supply
    stages = ring_stages(block.get("stages"), f"{path} [block]")
    vdd = _number(block, "vdd", f"{path} [block]")
    if not 0 < vdd <= RATED_SUPPLY:
        raise SizingError(f"{path} [block]: 'vdd' = {vdd:g} V must lie above 0 V and at most {RATED_SUPPLY:g} V, the rating of the kit's 01v8 devices")
    return Sizing(block.get("name", "vco"), stages, vdd, devices, path)


def variant(design, body):
    """The same sizing with the bodies of a variant, named after it, or the sizing itself for body 'sized'."""
    if body == "sized":
        return design
    if body not in VARIANT_BODIES:
        raise SizingError(f"unknown body variant {body!r} (known: sized, {', '.join(VARIANT_BODIES)})")
    bodies = VARIANT_BODIES[body]
    devices = {name: replace(device, body=bodies.get(name, "conventional")) for name, device in design.devices.items()}
    return replace(design, name=f"{design.name}_{body}", devices=devices, body=body)
