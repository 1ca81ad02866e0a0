# ----------------------------------------------------------------------------
# gds.py: a built GDS and its top cells
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

from etchmargin.errors import BuildError
from etchmargin.spec import shown


def read(path):
    """(layout, top cells, shown path) of a GDS; a missing or unreadable file fails."""
    path = Path(path)
    where = shown(path)
    if not path.is_file():
        raise BuildError("GDS not found", where)
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BuildError(f"cannot read GDS: {error}", where) from None
    return layout, list(layout.top_cells()), where


def single_top(path):
    """(layout, the one top cell, shown path); no cell or several fail."""
    layout, tops, where = read(path)
    if not tops:
        raise BuildError("no cell in the GDS", where)
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise BuildError(f"{len(tops)} top cells ({names}), expected one", where)
    return layout, tops[0], where
