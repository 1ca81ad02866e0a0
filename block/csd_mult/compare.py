# ----------------------------------------------------------------------------
# compare.py: table of the block measured on two platforms
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

# ---- fields ------------------------------------------------------------------

# measure.tcl name, table label, kind, format
FIELDS = (
    ("logic_cells",    "logic cells",                int,   "{}"),
    ("logic_area_um2", "logic cell area (µm²)",      float, "{:.2f}"),
    ("spare_cells",    "spare cells with their tie", int,   "{}"),
    ("other_cells",    "taps and fill",              int,   "{}"),
    ("arrival_ns",     "critical path arrival (ns)", float, "{:.3f}"),
    ("slack_ns",       "slack at 5 ns (ns)",         float, "{:.3f}"),
    ("endpoint",       "critical endpoint",          str,   "{}"),
)
LINE = re.compile(r"^MEASURE (\S+) (.+)$")


class MeasureError(Exception):
    pass


def read_measure(path):
    """The MEASURE lines of one OpenROAD log, every field once."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: measurement log not found") from None
    kinds = {name: kind for name, _, kind, _ in FIELDS}
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("MEASURE"):
            continue
        found = LINE.match(line)
        if not found or found.group(1) not in kinds:
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}")
        name, value = found.groups()
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = kinds[name](value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a {kinds[name].__name__}: {value!r}") from None
    missing = [name for name in kinds if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return values


def table(columns):
    """An RST table with one column per (platform, values) pair."""
    rows = [["figure"] + [platform for platform, _ in columns]]
    for name, label, _, shape in FIELDS:
        rows.append([label] + [shape.format(values[name]) for _, values in columns])
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule, ""])


def main(arguments):
    if len(arguments) < 2 or len(arguments) % 2:
        raise MeasureError("usage: compare.py PLATFORM LOG [PLATFORM LOG ...]")
    pairs = list(zip(arguments[0::2], arguments[1::2]))
    sys.stdout.write(table([(platform, read_measure(path)) for platform, path in pairs]))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"compare: {error}")
