# ----------------------------------------------------------------------------
# __main__.py: command line of the cell build stages
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from etchmargin import ROOT, mag, netlist, spec, verilog
from etchmargin.errors import BuildError
from etchmargin.output import write_text
from etchmargin.spec import shown as spec_shown

USAGE = ("usage: python -m etchmargin {netlist|verilog|abstract|mag|layout|views} [CELL ...]\n"
         "       python -m etchmargin abstract --site   (the site LEF alone; no cells writes it too)\n"
         "       python -m etchmargin characterise [--jobs N] [CELL ...]")

# released folder and file of one cell, each copied from build/
VIEWS = (
    ("cdl",     "{cell}.cdl"),
    ("lef",     "{cell}.lef"),
    ("verilog", "{cell}.v"),
)

# corner whose Liberty gives the Verilog path delays
SPECIFY_CORNER = "tt"


def load(name):
    path = spec.spec_path(name)
    if not path.is_file():
        raise BuildError(f"no cell '{name}' (no {spec.shown(path)})")
    return spec.load(path)


# ---- stages ----------------------------------------------------------------


def build_netlist(cells):
    return [netlist.write(load(cell)) for cell in cells]


def build_verilog(cells):
    from etchmargin import specify, timing

    path = ROOT / "build" / "lib" / f"{timing.corner(SPECIFY_CORNER).library}.lib"
    library = specify.read(path)
    written = []
    for cell in cells:
        spec = load(cell)
        logic = any(pin.function for pin in spec.pins)
        lines = specify.lines(library, cell, path) if logic else None
        written.append(verilog.write(spec, specify_lines=lines, delays_from=spec_shown(path)))
    return written


def build_characterise(arguments):
    from etchmargin import characterise

    workers = 1
    if arguments[:1] == ["--jobs"]:
        if len(arguments) < 2 or not arguments[1].isdigit() or int(arguments[1]) < 1:
            raise BuildError("--jobs takes a positive count")
        workers, arguments = int(arguments[1]), arguments[2:]
    cells = arguments or spec.all_cells()
    for cell in cells:
        load(cell)
    return characterise.libraries(cells, workers)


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

# stages that read their own options
OPTIONED = {"characterise": build_characterise}


def main(arguments):
    if not arguments or arguments[0] not in (*STAGES, *OPTIONED):
        print(USAGE, file=sys.stderr)
        return 2
    stage, cells = arguments[0], arguments[1:]

    try:
        if stage in OPTIONED:
            written = OPTIONED[stage](cells)
        else:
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
