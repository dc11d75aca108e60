"""Supply branches of the extracted ring"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import measure, spice
from .merge import DEVICE

SUPPLIES = {"vdd": "VDD", "vss": "0", "vctrl": "VCTRL"}
TERMINALS = ("drain", "gate", "source", "body")
CONTROL_POINTS = (0.0, 0.6)
LOAD = 10e-15
BALANCE_TOLERANCE = 1e-3
# vbr of the replica bias lies inside the bias cell, so the flat netlist of signoff extract names it xbias_vbr
REPLICA_NET = "xbias_vbr"
# The net of the diode M12, the gate of M13 and the tops of the legs, without and with the replica
REFERENCE_NETS = {False: "vbp", True: REPLICA_NET}
BIAS_BRANCHES = {False: "with M12 the diode of vbp", True: "with the replica M15 into the diode M16 of vbp"}
LEGS = {"M10": "vdd", "M11": "vctrl"}
STAGE_NET = re.compile(r"^(?:xstage(?P<inner>\d+)_(?P<side>sp|sn)|n(?P<ring>\d+))$")
SUBCIRCUIT = "vco"
PORTS = ["vdd", "vss", "vctrl", "out"]
POINT = Path(__file__).resolve().parent.parent / "benches" / "point.sp"
# The probe and run counts of the predict bench, for decks that run one control point with benches/point.sp
COUNTS = """let probe_first = 10e-6
let probe_growth = 4
let probe_rounds = 9
let probe_edges = 6
let probe_samples = 400
let run_cycles = 20
let cycle_samples = 200
let half = bench_vdd / 2"""


class BranchError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    rest: str


def _net(name):
    return name.lower()


def _stage(nets, side):
    """The stage number of the one inner net of a side among the nets, or None."""
    found = [STAGE_NET.match(net) for net in nets]
    stages = {int(match["inner"]) for match in found if match and match["inner"] and match["side"] == side}
    return stages.pop() if len(stages) == 1 else None


def role(device, replica=False):
    """The schematic role of an extracted device from the nets on its terminals, and its stage where it has one.

    Without the replica, M12 is the diode of vbp, and M13 and the reference legs hang from vbp. With it, they hang
    from vbr, and the replica M15 drives the diode M16 on vbp."""
    gate, ends = device.gate, {device.drain, device.source}
    reference = REFERENCE_NETS[replica]
    if device.kind == "p":
        other = (ends - {"vdd"}).pop() if len(ends) == 2 and "vdd" in ends else None
        if gate == reference and other == reference:
            return "M12", None
        if gate == reference and other == "vbn":
            return "M13", None
        if replica and gate == "vbp" and other == "vbp":
            return "M16", None
        if gate == "vbp" and other is not None:
            stage = _stage(ends, "sp")
            if stage is not None:
                return "M4", stage
        stage = _stage(ends, "sp")
        if stage is not None and any(STAGE_NET.match(net) and STAGE_NET.match(net)["ring"] for net in ends):
            return "M3", stage
        if ends == {"vdd", "xbuffer_mid"}:
            return "MP1", None
        if ends == {"vdd", "out"}:
            return "MP2", None
    else:
        if gate == "vbn" and ends == {"vss", "vbn"}:
            return "M14", None
        if replica and gate == "vbn" and ends == {"vss", "vbp"}:
            return "M15", None
        if gate == "vbn":
            stage = _stage(ends, "sn")
            if stage is not None and "vss" in ends:
                return "M1", stage
        stage = _stage(ends, "sn")
        if stage is not None and any(STAGE_NET.match(net) and STAGE_NET.match(net)["ring"] for net in ends):
            return "M2", stage
        for name, leg_gate in LEGS.items():
            inner = {net for net in ends if net.startswith(f"xbias_{name.lower()}_")}
            if gate == leg_gate and ends <= {reference, "vss"} | inner:
                return name, None
        if ends == {"vss", "xbuffer_mid"}:
            return "MN1", None
        if ends == {"vss", "out"}:
            return "MN2", None
        if ends == {"vss"} and device.body == "vss":
            return "MC", None
    raise BranchError(f"{device.name} ({device.kind}fet, drain {device.drain}, gate {device.gate}, source "
                      f"{device.source}, body {device.body}) has no role in the ring")


def roles(devices):
    """Whether the block has the replica bias, which the net xbias_vbr marks, and the role of each device in it.

    A device that has a role only in the other bias branch makes the netlist a mix of the two, which is refused."""
    replica = any(REPLICA_NET in (device.drain, device.gate, device.source, device.body) for device in devices)
    found = []
    for device in devices:
        try:
            found.append(role(device, replica))
        except BranchError as error:
            try:
                name = role(device, not replica)[0]
            except BranchError:
                raise error from None
            held = "holds" if replica else "lacks"
            raise BranchError(f"{device.name} is {name} of the bias {BIAS_BRANCHES[not replica]}, but the netlist "
                              f"{held} {REPLICA_NET}, so it mixes the two bias branches") from None
    return replica, found


def read_netlist(text):
    """The body lines of the block's subcircuit: its devices and the lines kept as they are."""
    lines = text.replace("\n+", " ").splitlines()
    heads = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", SUBCIRCUIT]]
    if len(heads) != 1:
        raise BranchError(f"the netlist holds {len(heads)} subcircuits named {SUBCIRCUIT}, not one")
    head = heads[0]
    ports = [_net(word) for word in lines[head].split()[2:]]
    if ports != PORTS:
        raise BranchError(f"{SUBCIRCUIT} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    ends = [index for index in range(head + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise BranchError(f"{SUBCIRCUIT} has no .ends")
    devices, others = [], []
    for line in lines[head + 1:ends[0]]:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped[0] in "xX":
            match = DEVICE.match(stripped)
            if not match:
                raise BranchError(f"cannot read the device '{stripped[:80]}'")
            kind = "p" if "pfet" in match["model"] else "n"
            devices.append(Device(match["name"], kind, *(_net(match[terminal]) for terminal in TERMINALS),
                                  f"{match['model']} {match['values']}"))
        elif stripped[0] in "cC":
            words = stripped.split()
            if len(words) != 4:
                raise BranchError(f"cannot read the capacitor '{stripped[:80]}'")
            others.append(words)
        else:
            raise BranchError(f"'{stripped[:80]}' is neither a device nor a capacitor")
    if not devices:
        raise BranchError(f"{SUBCIRCUIT} holds no device")
    return devices, others


def split(text):
    """A flat netlist of the block with a zero-volt source in every terminal on a supply, and the branch names.

    Each reference leg also gets a source between vbp, or vbr with the replica, and the drain of its top element, so
    that its top and bottom currents are both seen. The capacitors on the supplies share one branch, so that the branches add up to the
    supply's current."""
    devices, capacitors = read_netlist(text)
    replica, found = roles(devices)
    reference = REFERENCE_NETS[replica]
    lines, sources = [], {}

    def branch(name, net):
        node = f"branch_{name}"
        sources.setdefault(name, (net, node))
        return node

    for device, (name, stage) in zip(devices, found):
        label = name if stage is None else f"{name}_{stage}"
        nets = []
        for terminal in TERMINALS:
            net = getattr(device, terminal)
            if net in SUPPLIES:
                end = "channel" if terminal in ("drain", "source") else terminal
                nets.append(branch(f"{label}_{end}", net))
            elif net == reference and terminal == "drain" and name in LEGS:
                nets.append(branch(f"{label}_top", net))
            else:
                nets.append(net)
        lines.append(f"{device.name} {' '.join(nets)} {device.rest}")
    for name, first, second, value in capacitors:
        ends = [branch(f"wiring_{_net(net)}", _net(net)) if _net(net) in SUPPLIES else _net(net)
                for net in (first, second)]
        lines.append(f"{name} {ends[0]} {ends[1]} {value}")
    for name, (net, node) in sources.items():
        top = SUPPLIES.get(net, net)
        lines.append(f"vbranch_{name} {top} {node} 0" if net != "vss" else f"vbranch_{name} {node} 0 0")
    return "\n".join(lines), {name: net for name, (net, node) in sources.items()}


def deck(header, netlist, names, vctrl, load=LOAD):
    """A deck that runs one control point of the split block and writes OUT, both sources and every branch."""
    saves = " ".join(f"vbranch_{name}#branch" for name in names)
    columns = " ".join(f"i(vbranch_{name})" for name in names)
    return f"""Branch bench of the ring VCO
.include {header}
.param vctrl={vctrl:g}
.csparam bench_vdd = {{vdd}}
.csparam bench_vctrl = {{vctrl}}

Vsupply VDD 0 pwl(0 0 100n {{vdd}})
Vcontrol VCTRL 0 {{vctrl}}
Cload OUT 0 {load:g}
{netlist}

.control
set wr_singlescale
set wr_vecnames
option noinit
save out vdd vctrl vsupply#branch vcontrol#branch {saves}

* Set the counts of the predict bench
{COUNTS}

* Run the point and write the branches from its run
set points = "branch_points.txt"
set wave = "branch_wave.txt"
.include {POINT}
wrdata branches.txt v(out) v(vdd) i(vsupply) v(vctrl) i(vcontrol) {columns}
.endc
.end
"""


def read_branches(path, names):
    """The waveform of the sources and the time average of each branch over the measured cycles."""
    path = Path(path)
    if not path.is_file():
        raise BranchError(f"{path} is missing, so OUT did not oscillate or the run failed")
    lines = path.read_text().splitlines()
    expected = ["time", "v(out)", "v(vdd)", "i(vsupply)", "v(vctrl)", "i(vcontrol)"] + [f"i(vbranch_{name})" for name in names]
    if not lines or lines[0].split() != expected:
        raise BranchError(f"{path} does not have the columns {' '.join(expected[:6])} and one for each branch")
    try:
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BranchError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != len(expected) or not numpy.all(numpy.isfinite(data)):
        raise BranchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, or a value that is not a number")
    steps = numpy.diff(data[:, 0])
    if data[0, 0] != 0 or numpy.any(steps < 0):
        raise BranchError(f"{path} does not start at t = 0 with time rising")
    data = data[numpy.concatenate((steps > 0, [True]))]
    wave = measure.Waveform(path, data[:, 0], data[:, 1], [(data[:, 2], data[:, 3]), (data[:, 4], data[:, 5])],
                            float(data[-1, 2]), float(data[0, 4]))
    try:
        point = measure.measure_point(wave)
    except measure.BenchError as error:
        raise BranchError(str(error)) from None
    means = {name: measure.mean_over(wave.time, data[:, 6 + index], point.start, point.end)
             for index, name in enumerate(names)}
    supplies = {"vdd": -measure.mean_over(wave.time, data[:, 3], point.start, point.end),
                "vctrl": -measure.mean_over(wave.time, data[:, 5], point.start, point.end)}
    return point, means, supplies


def balance(nets, means, supplies):
    """Refuse branches that do not add up to the current of the supply and of the control source."""
    scale = abs(supplies["vdd"])
    for supply, drawn in supplies.items():
        total = sum(value for name, value in means.items() if nets[name] == supply)
        if abs(total - drawn) > BALANCE_TOLERANCE * scale:
            raise BranchError(f"the branches on {supply} add up to {total * 1e9:.6g} nA, but the source gives "
                              f"{drawn * 1e9:.6g} nA")


def run(header, netlist_path, folder, points=CONTROL_POINTS, load=LOAD):
    """The printed lines of each control point, one ngspice run a point in a folder of its own."""
    netlist, nets = split(Path(netlist_path).read_text())
    names = list(nets)
    lines = []
    for vctrl in points:
        where = Path(folder) / f"vctrl_{vctrl:g}"
        print(f"branches: running VCTRL = {vctrl:g} V in {where}", file=sys.stderr)
        spice.run_deck(where, "branches", deck(header, netlist, names, vctrl, load), BranchError)
        point, means, supplies = read_branches(where / "branches.txt", names)
        balance(nets, means, supplies)
        tag = f"vctrl_{vctrl:g}".replace(".", "p")
        lines.append(f"VCTRL {vctrl:g} V gives {point.frequency * 1e-3:.5g} kHz over {point.cycles} cycles from "
                     f"{point.start:.4g} s")
        lines.append(f"{tag}_frequency_khz = {point.frequency * 1e-3:.6g}")
        lines.append(f"{tag}_supply_na = {supplies['vdd'] * 1e9:.6g}")
        lines += [f"{tag}_{name}_na = {value * 1e9:.6g}" for name, value in means.items()]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m furlong.branches",
                                     description="Split the supply current of the extracted block by branch.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="by default $SIGNOFF_HEADER")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="by default $SIGNOFF_NETLIST")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="by default $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    missing = [name for name in ("header", "netlist", "folder") if not getattr(arguments, name)]
    if missing:
        print(f"branches: give --{missing[0]}, or run under signoff", file=sys.stderr)
        return 2
    try:
        load = measure.environment_number(os.environ, "SIGNOFF_CLOAD")
        lines = run(Path(arguments.header).resolve(), arguments.netlist, arguments.folder,
                    load=LOAD if load is None else load)
    except (BranchError, measure.BenchError, OSError) as error:
        print(f"branches: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
