"""Body current bench of the DTMOS variant"""

import os
import re
import sys
from pathlib import Path

import numpy

from . import measure, spice
from .branches import COUNTS, POINT

CELL = "vco_dtmos"
CONTROL = 0.6
BODY_NET = "vbn"
PROBES = {"bodies": "vbn_bodies", "mirror": "vbn_mirror"}
MOSFET = re.compile(r"(?i)^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_01v8(\s.*)?$")
COLUMNS = ["time", "v.xdut.vbodies#branch", "v.xdut.vmirror#branch"]
# vbr of the replica bias lies inside the bias cell, so the flat netlist names it xbias_vbr. The pfet M13 that feeds
# vbn takes its gate from vbp without the replica and from vbr with it.
REPLICA_NET = "xbias_vbr"
MIRROR_GATES = {False: "vbp", True: REPLICA_NET}


def instrument(text, cell):
    """The cell's netlist with a 0 V source between vbn and the DTMOS bodies on it, and one between vbn and the pfets
    that feed it, so that a run can read the body current and the mirror current that vbn carries.

    With the replica bias, which the net xbias_vbr marks, the bodies on vbn include that of the replica M15, whose
    drain is vbp. A cell that mixes the two bias branches is refused."""
    lines = text.splitlines()
    opening = [index for index, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}\s", line)]
    if len(opening) != 1:
        raise measure.BenchError(f"the netlist holds {len(opening)} subcircuits named {cell}, not one")
    closing = next((index for index in range(opening[0], len(lines)) if re.match(r"(?i)^\.ends\b", lines[index])), None)
    if closing is None:
        raise measure.BenchError(f"the subcircuit {cell} has no .ends")

    # Take the bias branch from the net xbias_vbr
    replica = any(REPLICA_NET in lines[index].lower().split() for index in range(opening[0] + 1, closing))
    held = "holds" if replica else "lacks"

    # Move the bodies and the mirror's drains onto their probe nets
    bodies = mirrors = 0
    for index in range(opening[0] + 1, closing):
        match = MOSFET.match(lines[index])
        if match is None:
            continue
        name, drain, gate, source, body, kind, rest = match.groups()
        if kind == "n" and gate == BODY_NET and "vbp" in (drain, source) and not replica:
            raise measure.BenchError(f"{name} is the replica M15, but {cell} lacks {REPLICA_NET}, so it mixes the two "
                                     "bias branches")
        if kind == "n" and body == BODY_NET:
            body = PROBES["bodies"]
            bodies += 1
        if kind == "p" and BODY_NET in (drain, source):
            if gate != MIRROR_GATES[replica]:
                raise measure.BenchError(f"{name} feeds {BODY_NET} from {gate}, not {MIRROR_GATES[replica]}, but "
                                         f"{cell} {held} {REPLICA_NET}, so it mixes the two bias branches")
            drain, source = (PROBES["mirror"] if node == BODY_NET else node for node in (drain, source))
            mirrors += 1
        lines[index] = f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}fet_01v8{rest or ''}"
    if bodies == 0:
        raise measure.BenchError(f"no nfet of {cell} has its body on {BODY_NET}, so the cell has no DTMOS device there")
    if mirrors == 0:
        raise measure.BenchError(f"no pfet of {cell} feeds {BODY_NET}")
    probes = [f"Vbodies {BODY_NET} {PROBES['bodies']} 0", f"Vmirror {PROBES['mirror']} {BODY_NET} 0"]
    return "\n".join(lines[:closing] + probes + lines[closing:]) + "\n", bodies, mirrors


def deck(header, netlist, cell, load):
    """One control point of the variant, run for a fixed count of cycles, with the two probe currents written."""
    return f"""Body current bench of the DTMOS variant
.include "{header}"
.include "{netlist}"
.param cload={load:.6g} vctrl={CONTROL:g}
.csparam bench_vdd = {{vdd}}
.csparam bench_vctrl = {{vctrl}}

Vsupply VDD 0 pwl(0 0 100n {{vdd}})
Vcontrol VCTRL 0 {{vctrl}}
Xdut VDD 0 VCTRL OUT {cell}
Cload OUT 0 {{cload}}

.control
set wr_singlescale
set wr_vecnames
option noinit
save out vdd vctrl vsupply#branch vcontrol#branch v.xdut.vbodies#branch v.xdut.vmirror#branch

* Set the counts
{COUNTS}

* Name the files
set points = "body_points.txt"
set wave = "body_wave.txt"
.include {POINT}
if seen >= probe_edges
  wrdata body_probes.txt v.xdut.vbodies#branch v.xdut.vmirror#branch
end
.endc
.end
"""


def read_probes(path):
    """Time and the two probe currents that the deck wrote."""
    path = Path(path)
    if not path.is_file():
        raise measure.BenchError(f"{path} is missing, so the deck did not finish")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise measure.BenchError(f"{path} has the columns {lines[0] if lines else 'none'}, not {' '.join(COLUMNS)}")
    try:
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise measure.BenchError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != len(COLUMNS) or not numpy.all(numpy.isfinite(data)):
        raise measure.BenchError(f"{path} holds no whole table of finite numbers")
    steps = numpy.diff(data[:, 0])
    if numpy.any(steps < 0):
        raise measure.BenchError(f"{path}: time runs backwards")
    data = data[numpy.concatenate((steps > 0, [True]))]
    return data[:, 0], data[:, 1], data[:, 2]


def figures(folder):
    """Body and mirror currents of vbn over the measured cycles, and the body's share of the mirror."""
    folder = Path(folder)
    waves = measure.read_runs(folder, "body_points.txt")
    if len(waves) != 1:
        raise measure.BenchError(f"{folder / 'body_points.txt'} lists {len(waves)} runs, not one")
    point = measure.measure_point(waves[0])
    time, bodies, mirror = read_probes(folder / "body_probes.txt")
    if time[0] > point.start or time[-1] < point.end:
        raise measure.BenchError(f"the probe currents span {time[0]:g} to {time[-1]:g} s, not the measured cycles")
    body = measure.mean_over(time, bodies, point.start, point.end)
    feed = measure.mean_over(time, mirror, point.start, point.end)
    if feed <= 0:
        raise measure.BenchError(f"the pfets feed {feed:g} A into vbn, so the mirror probe has the wrong sense")
    return {"frequency_khz": point.frequency * 1e-3, "body_na": body * 1e9, "mirror_na": feed * 1e9,
            "body_pct": 100 * body / feed}


def run(environment=os.environ):
    """Instrument the cell, run the deck in the run folder and print the figures."""
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        header = Path(environment["SIGNOFF_HEADER"])
        netlist = Path(environment["SIGNOFF_NETLIST"])
        load = float(environment.get("SIGNOFF_CLOAD", "10e-15"))
    except (KeyError, ValueError) as error:
        raise measure.BenchError(f"the run lacks or garbles {error}, which signoff sets") from None
    if not netlist.is_file() or not header.is_file():
        raise measure.BenchError(f"{netlist} or {header} is missing")

    # Instrument the netlist
    text, bodies, mirrors = instrument(netlist.read_text(), CELL)
    (folder / "body_cells.spice").write_text(text)
    print(f"{CELL}: {bodies} DTMOS devices on {BODY_NET} and {mirrors} pfets feeding it")

    # Run the control point
    spice.run_deck(folder, "body", deck(header.resolve(), (folder / "body_cells.spice").resolve(), CELL, load),
                   measure.BenchError)

    # Print the figures
    values = figures(folder)
    print(f"VCTRL {CONTROL:g} V gives {values['frequency_khz']:.5g} kHz")
    for name in ("body_na", "mirror_na", "body_pct"):
        print(f"{name} = {values[name]:.6g}")
    return values


def main():
    try:
        run()
    except measure.BenchError as error:
        print(f"furlong.body: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
