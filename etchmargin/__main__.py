# ----------------------------------------------------------------------------
# __main__.py: command line of the cell build stages
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from etchmargin import ROOT, mag, netlist, spec, verilog
from etchmargin.errors import BuildError
from etchmargin.output import write_text

USAGE = ("usage: python -m etchmargin {netlist|verilog|abstract|mag|layout|views} [CELL ...]\n"
         "       python -m etchmargin abstract --site   (the site LEF alone; no cells writes it too)")

# released folder and file of one cell, each copied from build/
VIEWS = (
    ("cdl",     "{cell}.cdl"),
    ("lef",     "{cell}.lef"),
    ("verilog", "{cell}.v"),
)


def load(name):
    path = spec.spec_path(name)
    if not path.is_file():
        raise BuildError(f"no cell '{name}' (no {spec.shown(path)})")
    return spec.load(path)


# ---- stages ----------------------------------------------------------------


def build_netlist(cells):
    return [netlist.write(load(cell)) for cell in cells]


def build_verilog(cells):
    return [verilog.write(load(cell)) for cell in cells]


def build_abstract(cells):
    from etchmargin import lef

    if cells == ["--site"]:
        return [lef.site_lef()]
    return [lef.write(load(cell)) for cell in cells]


def build_mag(cells):
    for cell in cells:
        load(cell)
    return [mag.write(cell) for cell in cells]


def build_layout(cells):
    from etchmargin import layout

    return [layout.build(cell) for cell in cells]


def copy_views(cells):
    from etchmargin import lef

    sources = [ROOT / "build" / folder / pattern.format(cell=cell) for cell in cells
               for folder, pattern in VIEWS]
    sources.append(ROOT / "build" / "lef" / lef.SITE_FILE)
    sources += sorted((ROOT / "build" / "lib").glob("*.lib"))

    missing = [source for source in sources if not source.is_file()]
    if missing:
        raise BuildError(f"not built yet: {', '.join(str(path.relative_to(ROOT)) for path in missing)}")

    written = []
    for source in sources:
        target = ROOT / source.parent.relative_to(ROOT / "build") / source.name
        write_text(target, source.read_text())
        written.append(target)
    return written


STAGES = {
    "netlist":  build_netlist,
    "verilog":  build_verilog,
    "abstract": build_abstract,
    "mag":      build_mag,
    "layout":   build_layout,
    "views":    copy_views,
}


def main(arguments):
    if not arguments or arguments[0] not in STAGES:
        print(USAGE, file=sys.stderr)
        return 2
    stage, cells = arguments[0], arguments[1:]

    try:
        written = STAGES[stage](cells or spec.all_cells())
        if stage == "abstract" and not cells:
            written += build_abstract(["--site"])
    except BuildError as error:
        print(error, file=sys.stderr)
        return 1

    for path in written:
        path = Path(path)
        print(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
