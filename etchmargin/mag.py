# ----------------------------------------------------------------------------
# mag.py: Magic views read from the cell GDS
# ----------------------------------------------------------------------------

import os
import subprocess
import tempfile
from pathlib import Path

from etchmargin import ROOT
from etchmargin.errors import BuildError
from etchmargin.output import replace_from
from etchmargin.spec import shown

TIMEOUT_S = 300

# The cell is flattened under its own name so that the .mag holds every
# shape and needs no .mag of a PCell beside it.
SCRIPT = """\
gds read {{{gds}}}
if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{
    puts stderr "etchmargin: no cell {cell} in the GDS"
    exit 3
}}
load {cell}
cellname rename {cell} {cell}_hierarchy
flatten {cell}
load {cell}
save {{{mag}}}
quit -noprompt
"""


def magicrc():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def write(name, gds_path=None, mag_path=None):
    gds_path = Path(gds_path or ROOT / "build" / "gds" / f"{name}.gds").resolve()
    mag_path = Path(mag_path or ROOT / "build" / "mag" / f"{name}.mag")
    if not gds_path.is_file():
        raise BuildError(f"{name}: GDS not found; run python -m etchmargin layout first", shown(gds_path))
    rcfile = magicrc()
    if not rcfile.is_file():
        raise BuildError(f"{name}: Magic setup not found", str(rcfile))

    # Run Magic in a hidden folder beside the target, so that the finished
    # file moves into place on one file system.
    mag_path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f".{name}.", dir=mag_path.parent) as folder:
        folder = Path(folder)
        made = folder / f"{name}.mag"
        script = folder / "read.tcl"
        script.write_text(SCRIPT.format(gds=gds_path, cell=name, mag=folder / name))
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]
        try:
            result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                                    text=True, timeout=TIMEOUT_S)
        except FileNotFoundError:
            raise BuildError(f"{name}: magic is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise BuildError(f"{name}: Magic did not finish within {TIMEOUT_S} s") from None

        if result.returncode != 0 or not made.is_file():
            lines = result.stderr.strip().splitlines() or result.stdout.strip().splitlines()
            detail = lines[-1] if lines else "no output"
            raise BuildError(f"{name}: Magic failed (exit {result.returncode}): {detail}", shown(gds_path))
        replace_from(made, mag_path)
    return mag_path
