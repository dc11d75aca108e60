"""Sizing file reader"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

MODELS = {"nfet_01v8": "n", "pfet_01v8": "p"}
BODIES = ("conventional", "dtmos")
ROLES = {
    "stage": ("M1", "M2", "M3", "M4"),
    "bias": ("M10", "M11", "M12", "M13", "M14"),
    "buffer": ("MP1", "MN1", "MP2", "MN2", "MC"),
}
MINIMUM_WIDTH = {"n": 0.42, "p": 0.42}
MINIMUM_LENGTH = 0.15
MAXIMUM_LENGTH = 20.0


class SizingError(Exception):
    pass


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

    def junctions(self):
        """Drain and source areas and perimeters as the kit's xschem symbols give them."""
        finger = self.w / self.nf
        drains = (self.nf + 1) // 2
        sources = (self.nf + 2) // 2
        return {
            "ad": drains * finger * 0.29,
            "as": sources * finger * 0.29,
            "pd": 2 * drains * (finger + 0.29),
            "ps": 2 * sources * (finger + 0.29),
        }


@dataclass(frozen=True)
class Sizing:
    name: str
    stages: int
    vdd: float
    devices: dict
    source: Path

    def device(self, name):
        return self.devices[name]


def _number(table, key, where, kind=float):
    if key not in table:
        raise SizingError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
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
    device = Device(name, model, _number(table, "w", where), _number(table, "l", where),
                    _number(table, "nf", where, int), body, int(table.get("stack", 1)), role)
    if device.nf < 1 or device.stack < 1:
        raise SizingError(f"{where}: nf and stack must be at least 1")
    if device.w / device.nf < MINIMUM_WIDTH[device.kind] - 1e-9:
        raise SizingError(f"{where}: a finger of {device.w / device.nf:g} um is under the kit's {MINIMUM_WIDTH[device.kind]} um")
    if not MINIMUM_LENGTH - 1e-9 <= device.l <= MAXIMUM_LENGTH + 1e-9:
        raise SizingError(f"{where}: L = {device.l:g} um is outside {MINIMUM_LENGTH} to {MAXIMUM_LENGTH} um")
    return device


def read_toml(path, kind, error):
    """The table of a TOML file, or error with a message that names the file as a kind of file."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such {kind} file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path}: not a TOML file ({problem})") from None


def read(path):
    path = Path(path)
    table = read_toml(path, "sizing", SizingError)
    block = table.get("block", {})
    devices = {}
    for role, names in ROLES.items():
        for name in names:
            entry = table.get("device", {}).get(name)
            if entry is None:
                raise SizingError(f"{path}: device {name} ({role}) is missing")
            devices[name] = _device(name, entry, role)
    unknown = set(table.get("device", {})) - set(devices)
    if unknown:
        raise SizingError(f"{path}: unknown devices {', '.join(sorted(unknown))}")
    return Sizing(block.get("name", "vco"), int(_number(block, "stages", "block")), _number(block, "vdd", "block"), devices, path)
