import argparse
import csv
import json
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONVEYORS = ("ccii_pos", "ccii_neg")
LAYOUT_QUANTITIES = ("area_um2", "width_um", "height_um")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# figures without a row, each read from the run logs of the bench behind the row item given first.
# the bench is found through that row's figure, so a renamed bench needs no change here.
RECORDED = (
    ("overshoot", "cx_pf", "X capacitance", "pF"),
    ("z_noise", "z_noise_1k", "Z noise current density at 1 kHz", "pA/rtHz"),
    ("z_noise", "z_noise_10k", "Z noise current density at 10 kHz", "pA/rtHz"),
    ("z_noise", "z_noise_100k", "Z noise current density at 100 kHz", "pA/rtHz"),
    ("z_noise", "z_noise_1meg", "Z noise current density at 1 MHz", "pA/rtHz"),
)


class SheetError(Exception):
    def __init__(self, path, text):
        super().__init__(f"{path}: {text}")


@dataclass
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    corners: tuple
    bench: str | None
    stretch: bool

    def margin(self, value):
        bars = [value - self.minimum] if self.minimum is not None else []
        bars += [self.maximum - value] if self.maximum is not None else []
        return min(bars, default=0.0)

    def worst(self, values):
        return min(values, key=self.margin)

    def limit_text(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:.4g} to {self.maximum:.4g}"
        if self.minimum is not None:
            return f"at least {self.minimum:.4g}"
        if self.maximum is not None:
            return f"at most {self.maximum:.4g}"
        return "none"


def number_text(value, digits=4):
    text = f"{value:#.{digits}g}"
    mantissa, _, exponent = text.partition("e")
    return mantissa.rstrip(".") + ("e" + exponent if exponent else "")


def row_value_text(value, row):
    """Enough digits to show the distance to the nearest limit, so a value just past it never reads as the limit."""
    limits = [limit for limit in (row.minimum, row.maximum) if limit is not None]
    distance = min((abs(value - limit) for limit in limits), default=0.0)
    digits = 4
    if value and distance:
        digits = max(digits, 2 + math.ceil(math.log10(abs(value) / distance)))
    elif value and limits:
        digits = 8
    return number_text(value, min(digits, 8))


# configuration

def read_toml(path):
    if not path.is_file():
        raise SheetError(path, "not found")
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SheetError(path, f"not readable as TOML ({error})")


def read_config(path, seen=()):
    # include paths are relative to the project's root, which is the working directory as for signoff
    config = read_toml(path)
    includes = config.pop("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = Path(name)
        if included.resolve() in seen:
            raise SheetError(path, f"includes {included} twice")
        for key, value in read_config(included, (*seen, path.resolve())).items():
            if isinstance(value, list):
                config[key] = config.get(key, []) + value
            elif key not in config:
                config[key] = value
    return config


def rows_of(config, path, cells):
    corners = [entry.get("name") for entry in config.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise SheetError(path, "names no corners")
    benches = {entry.get("name") for entry in config.get("bench", [])}
    rows = []
    for entry in config.get("spec", []):
        if entry.get("cell") not in cells:
            continue
        name, figure = entry.get("name"), entry.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
            raise SheetError(path, f"row {name} needs a name and a figure written as BENCH.NAME")
        source, quantity = figure.split(".", 1)
        if source in benches:
            bench = source
        elif quantity in LAYOUT_QUANTITIES:
            bench = None
        else:
            raise SheetError(path, f"row {name} takes {figure}, but {source} is no bench of the configuration")
        held = entry.get("corners", corners)
        if unknown := [corner for corner in held if corner not in corners]:
            raise SheetError(path, f"row {name} holds at {', '.join(map(str, unknown))}, which is no corner")
        bars = [entry.get(key) for key in ("min", "max")]
        if any(bar is not None and (not isinstance(bar, (int, float)) or not math.isfinite(bar)) for bar in bars):
            raise SheetError(path, f"row {name} has a limit that is not a number")
        rows.append((entry.get("cell"), Row(name, figure, *bars, entry.get("unit", ""), entry.get("about", ""),
                                            tuple(held), bench, bool(entry.get("stretch")))))
    for cell in cells:
        if not any(owner == cell for owner, _ in rows):
            raise SheetError(path, f"has no row for cell {cell}")
    return corners, rows


# sign-off output

def read_values(path):
    if not path.is_file():
        raise SheetError(path, "not found")
    values = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise SheetError(path, f"line 1 is not the header {','.join(VALUES_HEADER)}")
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise SheetError(path, f"line {number} has {len(line)} columns, not {len(VALUES_HEADER)}")
        row, where, text, _, netlist = line
        if not NUMBER.fullmatch(text.strip()) or not math.isfinite(float(text)):
            raise SheetError(path, f"line {number} gives {row} the value '{text}', which is not a number")
        values.setdefault(row, []).append((where, float(text), netlist))
    return values


def read_report(path):
    if not path.is_file():
        raise SheetError(path, "not found")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SheetError(path, f"not readable as JSON ({error})")
    if not isinstance(report, dict):
        raise SheetError(path, "holds no report")
    for key in ("version", "name", "verdict"):
        if not isinstance(report.get(key), str) or not report[key]:
            raise SheetError(path, f"gives no {key}")
    return report


def printed(path, name):
    if not path.is_file():
        raise SheetError(path, "not found")
    pattern = re.compile(rf"\s*{re.escape(name)}\s*=\s*(\S+)", re.I)
    found = set()
    for line in path.read_text(errors="replace").splitlines():
        if match := pattern.match(line):
            if not NUMBER.fullmatch(match[1]):
                raise SheetError(path, f"prints {name} as '{match[1]}', which is not a number")
            found.add(float(match[1]))
    if not found:
        raise SheetError(path, f"does not print {name}")
    if len(found) > 1:
        raise SheetError(path, f"prints {name} more than once with different values")
    return found.pop()


# values of each row by corner

def corner_values(row, found, corners, path):
    if row.bench is None:
        if len(found) != 1:
            raise SheetError(path, f"gives {row.name} {len(found)} values, not one")
        return {corner: [found[0][1]] for corner in row.corners}
    by_corner = {}
    for where, value, _ in found:
        corner = where.replace(",", " ").split(" ", 1)[0]
        if corner not in corners:
            raise SheetError(path, f"gives {row.name} a value at '{where}', which is no corner")
        if corner not in row.corners:
            raise SheetError(path, f"gives {row.name} a value at {corner}, where the row does not hold")
        by_corner.setdefault(corner, []).append(value)
    if missing := [corner for corner in row.corners if corner not in by_corner]:
        raise SheetError(path, f"gives {row.name} no value at {', '.join(missing)}")
    return by_corner


def row_line(row, by_corner, corners, on_schematic):
    worst = {corner: row.worst(values) for corner, values in by_corner.items()}
    if row.minimum is None and row.maximum is None:
        status = "measured"
    else:
        every = [value for values in by_corner.values() for value in values]
        status = "met" if row.margin(row.worst(every)) >= 0 else "missed"
    status += " on the schematic" * on_schematic + " (stretch)" * row.stretch
    cells = [row_value_text(worst[corner], row) if corner in worst else "" for corner in corners]
    about = (row.about or row.name).replace("|", r"\|")
    return "| " + " | ".join([about, row.limit_text(), *cells, row.unit, status]) + " |"


def cell_section(cell, rows, values, corners, folder, config_path):
    values_path = folder / "spec" / "values.csv"
    header = "|---" * (len(corners) + 4) + "|"
    lines = [f"## {cell}", "", "| Row | Limit | " + " | ".join(corners) + " | Unit | Status |", header]
    for row in rows:
        found = values.get(row.name)
        if not found:
            raise SheetError(values_path, f"gives no value of {row.name}")
        by_corner = corner_values(row, found, corners, values_path)
        on_schematic = any(netlist == "schematic" for _, _, netlist in found)
        lines.append(row_line(row, by_corner, corners, on_schematic))

    lines += ["", "| Recorded figure | " + " | ".join(corners) + " | Unit |", "|---" * (len(corners) + 2) + "|"]
    items = {row.name.removeprefix(f"{cell}_"): row for row in rows}
    # a figure that has become a row is listed once, among the rows
    ruled = {row.figure.rsplit(".", 1)[-1] for row in rows}
    for item, name, about, unit in RECORDED:
        if name in ruled:
            continue
        row = items.get(item)
        if row is None or row.bench is None:
            raise SheetError(config_path, f"has no {cell}_{item} row, whose bench prints {name}")
        found = {corner: printed(folder / "spec" / row.bench / corner / "run.log", name) for corner in row.corners}
        cells = [number_text(found[corner]) if corner in found else "" for corner in corners]
        lines.append("| " + " | ".join([about, *cells, unit]) + " |")
    return lines


def conveyors(config_path, folder, commit, command, cells=CONVEYORS):
    config = read_config(config_path)
    corners, rows = rows_of(config, config_path, cells)
    if not folder.is_dir():
        raise SheetError(folder, "no such sign-off folder")
    report = read_report(folder / "report.json")
    expected = config.get("name", config_path.stem)
    if "$" not in expected and report["name"] != expected:
        raise SheetError(folder / "report.json", f"is the report of {report['name']}, not of {expected}")
    values = read_values(folder / "spec" / "values.csv")

    lines = [
        "<!-- generated by samplechain.datasheet from the sign-off output; do not edit -->",
        "# Current conveyors",
        "",
        f"The values below come from the run of signoff {report['version']} on `{config_path}` at commit {commit},"
        f" whose verdict was {report['verdict']}, and `{command}` regenerates this file.",
        "",
    ]
    for cell in cells:
        own = [row for owner, row in rows if owner == cell]
        lines += cell_section(cell, own, values, corners, folder, config_path) + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m samplechain.datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    sheet = commands.add_parser("conveyors", help="write the datasheet of the conveyors")
    sheet.add_argument("config", type=Path)
    sheet.add_argument("folder", type=Path, metavar="signoff_dir")
    sheet.add_argument("out", type=Path)
    sheet.add_argument("--commit", required=True)
    sheet.add_argument("--cell", action="append", help="a conveyor to include, repeatable (default: ccii_pos and ccii_neg)")
    args = parser.parse_args(argv)

    words = ["python3", "-m", "samplechain.datasheet", "conveyors", str(args.config), str(args.folder), str(args.out),
             "--commit", args.commit]
    for cell in args.cell or []:
        words += ["--cell", cell]
    try:
        if not re.fullmatch(r"[0-9a-f]{4,40}", args.commit):
            raise SheetError("--commit", f"'{args.commit}' is not a commit hash")
        text = conveyors(args.config, args.folder, args.commit, shlex.join(words), tuple(args.cell or CONVEYORS))
        args.out.parent.mkdir(parents=True, exist_ok=True)
        partial = args.out.with_name(args.out.name + ".partial")
        partial.write_text(text)
        partial.replace(args.out)
    except (SheetError, OSError) as error:
        print(f"samplechain datasheet: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
