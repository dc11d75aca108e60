"""furlong command line"""

import argparse
import sys
from pathlib import Path

from . import emit, sizing


def _emit(arguments):
    design = sizing.read(arguments.sizing)
    for path in emit.write(design, arguments.root):
        print(f"furlong emit: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="furlong", description="Sizing tool for nanowatt current-starved ring VCOs on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)
    emitting = commands.add_parser("emit", help="write the xschem schematics and symbols and the layout parameters")
    emitting.add_argument("--sizing", default="design/vco/sizing.toml", type=Path)
    emitting.add_argument("--root", default=".", type=Path, help="repository root to write into")
    emitting.set_defaults(run=_emit)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except sizing.SizingError as error:
        print(f"furlong {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
