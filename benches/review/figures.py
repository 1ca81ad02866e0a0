# ----------------------------------------------------------------------------
# figures.py: measured figures of one review bench run
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

MEAS_LINE = re.compile(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)", re.IGNORECASE)


class FigureError(Exception):
    pass


def measure_names(deck_text):
    names = [match.group(1).lower() for line in deck_text.splitlines() if (match := MEAS_LINE.match(line))]
    if not names:
        raise FigureError("the deck has no .meas line")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise FigureError(f"the deck measures {', '.join(repeated)} more than once")
    return names


def read_figures(deck_text, output_text, required=()):
    """Every .meas result of the deck, by name, from ngspice's batch output."""
    names = measure_names(deck_text)
    for name in required:
        if name not in names:
            raise FigureError(f"the deck has no .meas line for {name}")

    # ngspice prints "name = value" at the start of a line and drops the line
    # of a measure that fails, or writes "failed" as its value.
    figures = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output_text, re.MULTILINE | re.IGNORECASE)
        if not values:
            raise FigureError(f"{name}: no result in the ngspice output")
        if len(values) > 1:
            raise FigureError(f"{name}: {len(values)} results in the ngspice output")
        try:
            value = float(values[0])
        except ValueError:
            raise FigureError(f"{name}: result '{values[0]}' is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"{name}: result '{values[0]}' is not finite")
        figures[name] = value
    return figures


def main(argv):
    if len(argv) != 3:
        print("usage: figures.py DECK OUTPUT", file=sys.stderr)
        return 2
    deck, output = Path(argv[1]), Path(argv[2])
    try:
        figures = read_figures(deck.read_text(), output.read_text())
    except (OSError, FigureError) as error:
        print(f"{deck.name}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{deck.stem:<24} {name:<16} {value:11.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
