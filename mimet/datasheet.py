"""Margins table of a sign-off run: nominal against doubled wires at tt, ss and ff."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
DOUBLED = "wire_scale=2"
CODE_TOP = 127
COLUMNS = ("row", "where", "value", "unit")

# table lines: label, figure of the sign-off rows, unit shown
FIGURES = [
    ("far-end eye height (lane)", "lane.eye_height_mv", "mV"),
    ("far-end eye width at the trained aggressor delay (lane)", "lane.eye_width_ui", "UI"),
    ("launched swing (drv)", "drv.swing_vppd", "Vppd"),
    ("return loss to 8 GHz (drv)", "drv.return_loss_db", "dB"),
    ("VDRV settling after idle exit (reg)", "reg.settle_ns", "ns"),
    ("energy per bit (lane)", "lane.energy_pj_per_bit", "pJ/bit"),
]
CODES = [("pull-up code pu", "pu_code"), ("pull-down code pd", "pd_code"),
         ("comparator trim cmp_trim", "cmp_trim")]

ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class DatasheetError(RuntimeError):
    pass


def row_figures(config):
    """Figure of every [[spec]] row in a signoff configuration and the files it includes."""
    figures, pending = {}, [Path(config)]
    while pending:
        path = pending.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {path}: {error}") from None
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            pending.append(ROOT / name)
        for row in data.get("spec", []):
            figures[row["name"]] = row["figure"]
    return figures


def read_values(path):
    """Rows of values.csv as (row, where, value text, unit)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise DatasheetError(f"{path} has no column {', '.join(missing)}")
        rows = []
        for line, record in enumerate(reader, start=2):
            text = (record["value"] or "").strip()
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{line}: value '{text}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line}: value '{text}' is not a number")
            rows.append((record["row"], record["where"].strip(), text, record["unit"]))
    return rows


def points():
    """Column heading, the values.csv 'where' and the run folder of each column."""
    nominal = [(corner, corner, corner) for corner in CORNERS]
    doubled = [(f"{corner}, wires doubled", f"{corner} {DOUBLED}", f"{corner}_{DOUBLED.replace('=', '_')}")
               for corner in CORNERS]
    return nominal + doubled


def figure_values(rows, figures):
    """figure -> where -> value text. Rows of one figure at one point must agree."""
    found = {}
    for row, where, text, _ in rows:
        if row not in figures:
            raise DatasheetError(f"row {row} is not in the configuration")
        held = found.setdefault(figures[row], {})
        if where in held and float(held[where]) != float(text):
            raise DatasheetError(f"{figures[row]} at {where} reads {held[where]} and {text}")
        held[where] = text
    return found


def printed(log):
    """Figures a bench printed as "name = value" in its run's log; empty where it did not run."""
    log = Path(log)
    if not log.is_file():
        return {}
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = ASSIGNMENT.match(line)
        if match:
            values[match.group(1)] = match.group(2)
    return values


def code_of(text, name):
    try:
        code = int(text)
    except ValueError:
        raise DatasheetError(f"{name} = {text} is not a code") from None
    if not 0 <= code <= CODE_TOP:
        raise DatasheetError(f"{name} = {code} lies outside 0 to {CODE_TOP}")
    return code


def headroom(code):
    """Codes left to the nearer end of the range, and that end."""
    if not 0 <= code <= CODE_TOP:
        raise DatasheetError(f"code {code} lies outside 0 to {CODE_TOP}")
    return (code, 0) if code <= CODE_TOP - code else (CODE_TOP - code, CODE_TOP)


def headroom_text(code):
    left, end = headroom(code)
    return f"{left} {'above' if end == 0 else 'below'} {end}"


def table(values_csv, config):
    """A figure that no row judges at a point is taken from what its bench printed there."""
    figures = row_figures(config)
    found = figure_values(read_values(values_csv), figures)
    spec = Path(values_csv).parent
    columns = points()

    def value(figure, where, folder):
        if where in found.get(figure, {}):
            return found[figure][where]
        bench, name = figure.split(".", 1)
        text = printed(spec / bench / folder / "command.log").get(name)
        if text is None:
            return None
        try:
            float(text)
        except ValueError:
            raise DatasheetError(f"{bench} at {where} printed {name} = {text}") from None
        return text

    lines = ["| Figure | " + " | ".join(heading for heading, _, _ in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    for label, figure, unit in FIGURES:
        cells = [value(figure, where, folder) for _, where, folder in columns]
        cells = ["not run" if text is None else f"{text} {unit}" for text in cells]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    for label, name in CODES:
        codes = [value(f"lane.{name}", where, folder) for _, where, folder in columns]
        codes = [None if text is None else code_of(text, name) for text in codes]
        shown = ["not run" if code is None else str(code) for code in codes]
        lines.append(f"| {label} | " + " | ".join(shown) + " |")
        shown = ["not run" if code is None else headroom_text(code) for code in codes]
        lines.append(f"| headroom of {name} | " + " | ".join(shown) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mimet.datasheet")
    parser.add_argument("values", type=Path, nargs="?",
                        default=ROOT / "build/signoff/mimet/spec/values.csv",
                        help="spec/values.csv of a signoff run or sim")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/mimet.toml")
    args = parser.parse_args(argv)
    try:
        print(table(args.values, args.config), end="")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
