"""Comparison of bodies from a sign-off run"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 85)
BENCHES = ("conventional", "dtmos")
FOLDER = re.compile(r"^(?P<corner>\w+?)_cload_[^_]+_temp_(?P<temperature>-?\d+(?:\.\d+)?)$")
POINT = re.compile(r"^VCTRL (\S+) V gives (\S+) kHz and (\S+) nW over")
VALUE = re.compile(r"^(\w+) = (\S+)$")
TUNING_NAMES = ("ratio", "power_fmax_nw", "fmax_khz", "fmin_khz")
BODY_NAMES = ("body_na", "mirror_na", "body_pct")


class ComparisonError(Exception):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ComparisonError(f"{where}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ComparisonError(f"{where}: {text!r} is not a finite number")
    return value


def read_log(path, names):
    """The named figures of a post or command log, with every duty cycle that it printed."""
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"{path} is missing")
    figures = {"duty_pct": []}
    for line in path.read_text().splitlines():
        match = VALUE.match(line.strip())
        if match is None:
            continue
        name, value = match[1], _number(match[2], path)
        if name == "duty_pct":
            figures["duty_pct"].append(value)
        elif name in names:
            if name in figures:
                raise ComparisonError(f"{path} prints {name} twice")
            figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise ComparisonError(f"{path} lacks {', '.join(missing)}")
    return figures


def runs(folder):
    """The run folders of one bench of a sign-off run, by corner and temperature."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ComparisonError(f"{folder} is missing, so the sign-off run did not run that bench")
    found = {}
    for run in sorted(folder.iterdir()):
        match = FOLDER.match(run.name)
        if match:
            found[(match["corner"], float(match["temperature"]))] = run
    return found


def tuning_row(figures):
    """The compared figures of one tuning run, with the energy of a cycle at fmax and the duty cycle's spread."""
    if not figures["duty_pct"]:
        raise ComparisonError("a tuning run printed no duty cycle")
    if figures["fmax_khz"] <= 0:
        raise ComparisonError(f"fmax of {figures['fmax_khz']:g} kHz is not positive")
    return {"fmax_khz": figures["fmax_khz"], "fmin_khz": figures["fmin_khz"], "ratio": figures["ratio"],
            "power_nw": figures["power_fmax_nw"], "energy_fj": figures["power_fmax_nw"] / figures["fmax_khz"] * 1e3,
            "duty_low": min(figures["duty_pct"]), "duty_high": max(figures["duty_pct"])}


def collect(spec):
    """Every compared figure of both variants and the DTMOS body current, at each corner and temperature."""
    spec = Path(spec)
    benches = {name: runs(spec / name) for name in BENCHES}
    bodies = runs(spec / "dtmos_body")
    table = []
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            key = (corner, float(temperature))
            entry = {"corner": corner, "temperature": temperature}
            for name, found in list(benches.items()) + [("body", bodies)]:
                if key not in found:
                    raise ComparisonError(f"the {name} bench has no run at {corner} and {temperature} C")
            for name, found in benches.items():
                entry[name] = tuning_row(read_log(found[key] / "post.log", TUNING_NAMES))
            entry["body"] = read_log(bodies[key] / "command.log", BODY_NAMES)
            table.append(entry)
    return table


def _row(cells, widths):
    return "  ".join(cell.rjust(width) if index else cell.ljust(width) for index, (cell, width) in enumerate(zip(cells, widths)))


def _table(head, rows):
    widths = [max(len(cell) for cell in column) for column in zip(head, *rows)]
    rule = "  ".join("=" * width for width in widths)
    return "\n".join([rule, _row(head, widths), rule, *(_row(row, widths) for row in rows), rule])


def text(table, run):
    """The two tables of the comparison as reStructuredText."""
    def where(entry):
        return [entry["corner"], f"{entry['temperature']:g}"]

    def both(entry, key, form):
        return [form.format(entry["conventional"][key]), form.format(entry["dtmos"][key])]

    frequency = [where(entry) + both(entry, "fmax_khz", "{:#.3g}") + both(entry, "fmin_khz", "{:#.3g}")
                 + both(entry, "ratio", "{:.2f}") for entry in table]
    power = [where(entry) + both(entry, "power_nw", "{:#.3g}") + both(entry, "energy_fj", "{:,.0f}")
             + [f"{entry['conventional']['duty_low']:.1f} to {entry['conventional']['duty_high']:.1f}",
                f"{entry['dtmos']['duty_low']:.1f} to {entry['dtmos']['duty_high']:.1f}",
                f"{entry['body']['body_na']:#.3g}", f"{entry['body']['body_pct']:#.3g}"] for entry in table]
    lines = [f".. Generated by python3 -m furlong.comparison from {run}. Do not edit.", "",
             _table(["Corner", "Temp. (C)", "fmax conv. (kHz)", "fmax DTMOS (kHz)", "fmin conv. (kHz)",
                     "fmin DTMOS (kHz)", "Ratio conv.", "Ratio DTMOS"], frequency), "",
             _table(["Corner", "Temp. (C)", "Power conv. (nW)", "Power DTMOS (nW)", "Energy conv. (fJ)",
                     "Energy DTMOS (fJ)", "Duty conv. (%)", "Duty DTMOS (%)", "Body (nA)", "Body share (%)"], power), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m furlong.comparison",
                                     description="tables of the conventional and DTMOS variants from a sign-off run")
    parser.add_argument("--spec", default="build/signoff/vco/spec", type=Path, help="the spec folder of the sign-off run")
    parser.add_argument("--run", required=True, help="words that name the sign-off run, for the first line")
    parser.add_argument("--output", default="doc/body_comparison.rst", type=Path)
    arguments = parser.parse_args(argv)
    try:
        table = collect(arguments.spec)
    except ComparisonError as error:
        print(f"furlong.comparison: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text(table, arguments.run))
    print(f"furlong.comparison: wrote {arguments.output} from {len(table)} corners and temperatures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
