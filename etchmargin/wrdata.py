# ----------------------------------------------------------------------------
# wrdata.py: ngspice wrdata files with a header line
# ----------------------------------------------------------------------------

import math
from pathlib import Path

from etchmargin.errors import BuildError
from etchmargin.spec import shown


def lines_of(path, what):
    """(shown path, [(line number, words)]) of the non-blank lines of a file, at least one."""
    where = shown(path)
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BuildError(f"{what} file not found", where) from None
    except OSError as error:
        raise BuildError(f"cannot read {what}: {error.strerror}", where) from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise BuildError(f"empty {what} file", where)
    return where, lines


def numbers(lines, width, where):
    """(line number, values) of each data line, every one holding width finite numbers."""
    rows = []
    for number, words in lines:
        if len(words) != width:
            raise BuildError(f"{len(words)} values where the header has {width}", where, number)
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BuildError(f"not a number in '{' '.join(words)}'", where, number) from None
        if not all(math.isfinite(value) for value in values):
            raise BuildError("value is not finite", where, number)
        rows.append((number, values))
    return rows
