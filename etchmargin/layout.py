# ----------------------------------------------------------------------------
# layout.py: build a cell's GDS from its layout script
# ----------------------------------------------------------------------------

import importlib.util

from etchmargin import ROOT, output, spec as cellspec
from etchmargin.errors import BuildError


def load_script(name, cells=None):
    path = (cells or ROOT / "cells") / name / "layout.py"
    if not path.exists():
        raise BuildError("no layout script", path)
    module_spec = importlib.util.spec_from_file_location(f"etm_layout_{name}", path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    if not hasattr(module, "draw"):
        raise BuildError("layout script has no draw(spec)", path)
    return module


def build(name, target=None, cells=None):
    """Draw one cell and write build/gds/CELL.gds whole or not at all."""
    import gdsfactory

    cells = cells or ROOT / "cells"
    spec = cellspec.load(cells / name / "spec.toml")
    target = target or ROOT / "build" / "gds" / f"{name}.gds"

    # Drop every cell the drawing made once it is written, because the
    # shared layout refuses a second cell of one name in the same process.
    before = {cell.cell_index() for cell in gdsfactory.kcl.each_cell()}
    try:
        component = load_script(name, cells).draw(spec)
        component.flatten()
        temporary = output.temporary_beside(target, ".gds")
        try:
            component.write_gds(temporary)
            output.replace_from(temporary, target)
        finally:
            temporary.unlink(missing_ok=True)
    finally:
        made = [cell.cell_index() for cell in gdsfactory.kcl.each_cell() if cell.cell_index() not in before]
        for index in sorted(made, reverse=True):
            gdsfactory.kcl.delete_cell(index)
    return target
