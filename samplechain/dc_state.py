import math
import os
import sys
from pathlib import Path

FILE = "dc_state.dat"
OUTPUTS = ("lp", "bp", "hp")
REFERENCE = "vcm"
COLUMNS = ("analysis", *OUTPUTS, REFERENCE)
# greatest departure of an output from vcm at the operating point that an analysis starts from
LIMIT = 0.1


class DcStateError(ValueError):
    pass


def read_rows(path, columns, error, what):
    """{first field: [numbers]} from a file whose first line names `columns` and whose further lines each hold a
    name and the numbers of the other columns, refused as `error` where a line is missing, repeated or not finite.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise error(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    if tuple(header) != tuple(columns):
        raise error(f"{path}:1: columns {' '.join(header)}, where {' '.join(columns)} are expected")

    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise error(f"{path}:{number}: {len(fields)} fields where {' '.join(columns)} take {len(columns)}")
        name = fields[0]
        if name in rows:
            raise error(f"{path}:{number}: a second line for {name}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise error(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: {what} not finite in {' '.join(fields)!r}")
        rows[name] = values
    return rows


def read_levels(path):
    """{analysis: {node: level}} from the file that a biquad bench writes beside its results.

    The first line names the columns, and each further line holds an analysis and the levels of
    LP, BP, HP and VCM at the operating point that it started from.
    """
    rows = read_rows(path, COLUMNS, DcStateError, "level")
    if not rows:
        raise DcStateError(f"{path}: no levels, only the column names")
    return {analysis: dict(zip(COLUMNS[1:], values)) for analysis, values in rows.items()}


def worst(levels):
    """The output furthest from vcm, as (node, level, departure)."""
    reference = levels[REFERENCE]
    node = max(OUTPUTS, key=lambda name: abs(levels[name] - reference))
    return node, levels[node], levels[node] - reference


def check(path, analyses, limit=LIMIT):
    """Refuses a file whose analyses are not exactly `analyses`, in order, or in which an output lies more than
    limit from vcm."""
    levels = read_levels(path)
    if list(levels) != list(analyses):
        raise DcStateError(f"{Path(path).name}: levels for {', '.join(levels)}, where {', '.join(analyses)} are expected")
    for analysis in analyses:
        node, level, departure = worst(levels[analysis])
        if abs(departure) > limit:
            raise DcStateError(f"{analysis} started from {node.upper()} at {level:.4f} V, {departure * 1e3:+.1f} mV from "
                               f"VCM ({levels[analysis][REFERENCE]:.4f} V), more than {limit * 1e3:g} mV")
    return levels


def run(script, analyses):
    """0 when every analysis of the bench in SIGNOFF_DIR started from the normal state, else 1 with the reason."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{script}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        check(Path(folder) / FILE, analyses)
    except DcStateError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print("usage: python3 -m samplechain.dc_state ANALYSIS ...", file=sys.stderr)
        sys.exit(2)
    sys.exit(run("dc_state", sys.argv[1:]))
