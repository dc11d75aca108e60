"""furlong command line"""

import argparse
import json
import os
import sys
from pathlib import Path

from . import emit, fit, model, npn, size, sizing, wiring
from .spice import FitError

BODY_CHOICES = ("sized", *sizing.VARIANT_BODIES)

COLUMNS = (("vctrl", "VCTRL (V)", 1), ("frequency_khz", "frequency (kHz)", 1), ("power_nw", "power (nW)", 1),
           ("pull_up_na", "pull-up (nA)", 1), ("pull_down_na", "pull-down (nA)", 1), ("vbp_v", "vbp (V)", 1),
           ("vbn_v", "vbn (V)", 1))


def _emit(arguments):
    design = sizing.variant(sizing.read(arguments.sizing), arguments.body)
    for path in emit.write(design, arguments.root):
        print(f"furlong emit: wrote {path}")


def _fit(arguments):
    output = arguments.output
    if output is None:
        output = Path("build/fit", f"{arguments.slice}.json") if arguments.slice else Path("design/fit/sky130.json")
    fit.run(arguments.grid, output, arguments.work, arguments.jobs, arguments.slice)


def _npn(arguments):
    npn.run(arguments.grid, arguments.output, arguments.work, arguments.jobs)


def _size(arguments):
    if arguments.jobs < 1:
        raise sizing.SizingError(f"--jobs {arguments.jobs} is not a count of processes")
    size.run(arguments.target, arguments.output, jobs=arguments.jobs)


def _predict(arguments):
    design = sizing.variant(sizing.read(arguments.sizing), arguments.body)
    recorded = {}
    if arguments.sizing.suffix == ".json":
        recorded = sizing.read_json(arguments.sizing, "sizing", sizing.SizingError)
    fit_path = arguments.fit or Path(recorded.get("fit") or "design/fit/sky130.json")
    wiring_path = arguments.wiring or (Path(recorded["wiring"]) if recorded.get("wiring") else None)
    npn_path = arguments.npn or Path(recorded.get("npn") or "design/fit/npn.json")
    library = model.Library(fit_path)
    collectors = npn.read_table(npn_path)
    points = size.predict(library, model.parts_of(design), design.stages, design.vdd, arguments.load_ff * 1e-15,
                          size.read_wiring(wiring_path, design.stages), arguments.corner, arguments.temperature, arguments.vctrl,
                          collectors)
    if arguments.json:
        print(json.dumps({"sizing": arguments.sizing.as_posix(), "body": arguments.body, "fit": fit_path.as_posix(),
                          "wiring": wiring_path.as_posix() if wiring_path else None,
                          "npn": npn_path.as_posix(), "corner": arguments.corner,
                          "temperature": arguments.temperature, "load_ff": arguments.load_ff, "points": points},
                         indent=1))
        return
    variant = "" if arguments.body == "sized" else f" with body {arguments.body}"
    print(f"{arguments.sizing}{variant} at {arguments.corner}, {arguments.temperature:g} C into {arguments.load_ff:g} fF, "
          f"fit {fit_path}, wiring {wiring_path or 'none'}")
    print("  ".join(f"{title:>15}" for _, title, _ in COLUMNS))
    for point in points:
        print("  ".join(f"{point[key]:>15.5g}" for key, _, _ in COLUMNS))


def _wiring(arguments):
    wiring.run(arguments.netlist, arguments.output, arguments.stages, arguments.run_name, report=print)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="furlong", description="Sizing tool for nanowatt current-starved ring VCOs on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)
    emitting = commands.add_parser("emit", help="write the xschem schematics and symbols and the layout parameters")
    emitting.add_argument("--sizing", default="design/vco/sizing.json", type=Path)
    emitting.add_argument("--root", default=".", type=Path, help="repository root to write into")
    emitting.add_argument("--body", default="sized", choices=BODY_CHOICES,
                          help="the bodies of the sizing, or its variant with every body on its rail")
    emitting.set_defaults(run=_emit)
    fitting = commands.add_parser("fit", help="sweep the kit's devices in ngspice and fit the subthreshold model")
    fitting.add_argument("--grid", default="design/fit.toml", type=Path)
    fitting.add_argument("--jobs", default=os.cpu_count() or 1, type=int, help="ngspice runs at once")
    fitting.add_argument("--slice", help="sweep only this slice of the grid")
    fitting.add_argument("--output", type=Path, help="default design/fit/sky130.json, or build/fit/SLICE.json")
    fitting.add_argument("--work", default="build/fit/runs", type=Path, help="folder for the ngspice runs")
    fitting.set_defaults(run=_fit)
    bipolar = commands.add_parser("npn", help="sweep the kit's vertical NPN in ngspice and fit its collector current")
    bipolar.add_argument("--grid", default="design/fit.toml", type=Path,
                         help="the grid whose corners and temperatures are swept")
    bipolar.add_argument("--output", default="design/fit/npn.json", type=Path)
    bipolar.add_argument("--work", default="build/npn/runs", type=Path, help="folder for the ngspice runs")
    bipolar.add_argument("--jobs", default=os.cpu_count() or 1, type=int, help="ngspice runs at once")
    bipolar.set_defaults(run=_npn)
    sizer = commands.add_parser("size", help="size the block for a target")
    sizer.add_argument("target", nargs="?", default="design/vco/target.toml", type=Path)
    sizer.add_argument("--output", default="design/vco/sizing.json", type=Path)
    sizer.add_argument("--jobs", default=os.cpu_count() or 1, type=int,
                       help="processes that judge the batches of designs, every core by default")
    sizer.set_defaults(run=_size)
    predictor = commands.add_parser("predict", help="frequency and power of a sizing at a corner")
    predictor.add_argument("--sizing", default="design/vco/sizing.json", type=Path)
    predictor.add_argument("--body", default="sized", choices=BODY_CHOICES,
                           help="the bodies of the sizing, or those of a variant")
    predictor.add_argument("--fit", type=Path, help="the fit the sizing names, or design/fit/sky130.json")
    predictor.add_argument("--wiring", type=Path, help="the wiring the sizing names, or none")
    predictor.add_argument("--npn", type=Path, help="the NPN fit the sizing names, or design/fit/npn.json")
    predictor.add_argument("--corner", default="tt", choices=("tt", "ss", "ff", "sf", "fs"))
    predictor.add_argument("--temperature", default=27.0, type=float)
    predictor.add_argument("--vctrl", default=[0.0, 0.15, 0.3, 0.45, 0.6], type=float, nargs="+")
    predictor.add_argument("--load-ff", default=10.0, type=float)
    predictor.add_argument("--json", action="store_true", help="print every model term as JSON")
    predictor.set_defaults(run=_predict)
    wirer = commands.add_parser("wiring", help="sum the wiring capacitance of each net of Magic's extracted netlist")
    wirer.add_argument("netlist", nargs="?", default="build/extracted/vco.spice", type=Path)
    wirer.add_argument("--output", default="design/vco/wiring.json", type=Path)
    wirer.add_argument("--stages", default=5, type=int)
    wirer.add_argument("--run", dest="run_name", help="the run the netlist came from, such as the wiring round")
    wirer.set_defaults(run=_wiring)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (sizing.SizingError, FitError, model.ModelError, wiring.WiringError) as error:
        print(f"furlong {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
