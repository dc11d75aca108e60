"""furlong command line"""

import argparse
import os
import sys
from pathlib import Path

from . import emit, fit, sizing
from .sweep import FitError


def _emit(arguments):
    design = sizing.read(arguments.sizing)
    for path in emit.write(design, arguments.root):
        print(f"furlong emit: wrote {path}")


def _fit(arguments):
    output = arguments.output
    if output is None:
        output = Path("build/fit", f"{arguments.slice}.json") if arguments.slice else Path("design/fit/sky130.json")
    fit.run(arguments.grid, output, arguments.work, arguments.jobs, arguments.slice)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="furlong", description="Sizing tool for nanowatt current-starved ring VCOs on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)
    emitting = commands.add_parser("emit", help="write the xschem schematics and symbols and the layout parameters")
    emitting.add_argument("--sizing", default="design/vco/sizing.toml", type=Path)
    emitting.add_argument("--root", default=".", type=Path, help="repository root to write into")
    emitting.set_defaults(run=_emit)
    fitting = commands.add_parser("fit", help="sweep the kit's devices in ngspice and fit the subthreshold model")
    fitting.add_argument("--grid", default="design/fit.toml", type=Path)
    fitting.add_argument("--jobs", default=os.cpu_count() or 1, type=int, help="ngspice runs at once")
    fitting.add_argument("--slice", help="sweep only this slice of the grid")
    fitting.add_argument("--output", type=Path, help="default design/fit/sky130.json, or build/fit/SLICE.json")
    fitting.add_argument("--work", default="build/fit/runs", type=Path, help="folder for the ngspice runs")
    fitting.set_defaults(run=_fit)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (sizing.SizingError, FitError) as error:
        print(f"furlong {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
