# ----------------------------------------------------------------------------
# timing.py: corners, grids and characterised tables
# ----------------------------------------------------------------------------

import bisect
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from etchmargin import ROOT
from etchmargin.errors import BuildError

LIMITS = ROOT / "signoff" / "etchmargin.limits.toml"

# ---- units -----------------------------------------------------------------

# Liberty units of the library: time in ns, capacitance in pF, so energy is
# in pJ; leakage power in nW.
TIME_UNIT    = 1e-9
CAP_UNIT     = 1e-12
ENERGY_UNIT  = 1e-12
LEAKAGE_UNIT = 1e-9

# ---- thresholds ------------------------------------------------------------

DELAY_THRESHOLD = 0.5
SLEW_LOW        = 0.2
SLEW_HIGH       = 0.8


# ---- corners ---------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float

    @property
    def library(self):
        """Library name, such as etm_tt_025C_1v80."""
        temp = f"n{abs(round(self.temp)):02d}" if self.temp < 0 else f"{round(self.temp):03d}"
        return f"etm_{self.process}_{temp}C_{self.vdd:.2f}".replace(".", "v")


def corners(path=None):
    """The corners of the locked limits file, in their order there."""
    path = Path(path or LIMITS)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BuildError("limits file not found", path) from None
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"cannot read limits: {error}", path) from None

    found = []
    for index, entry in enumerate(data.get("corner", [])):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise BuildError(f"corner {index + 1} is incomplete ({error})", path) from None
        found.append(corner)
    if not found:
        raise BuildError("no [[corner]] in the limits file", path)
    return found


def corner(name, path=None):
    for item in corners(path):
        if item.name == name:
            return item
    raise BuildError(f"no corner '{name}' in the limits file", path or LIMITS)


# ---- tables ----------------------------------------------------------------

@dataclass(frozen=True)
class Grid:
    """Input slews (ns, 20% to 80%) and output loads (pF)."""
    slews: tuple
    loads: tuple

    def points(self):
        return [(slew, load) for slew in self.slews for load in self.loads]


@dataclass
class Table:
    """Values on a grid, indexed [slew][load]."""
    grid:   Grid
    values: list

    def at(self, slew_index, load_index):
        return self.values[slew_index][load_index]

    def lookup(self, slew, load):
        """Bilinear value inside the grid; a point past it fails."""
        row = _bracket(self.grid.slews, slew, "slew")
        column = _bracket(self.grid.loads, load, "load")
        (s0, s1), (l0, l1) = row, column
        x0, x1 = self.grid.slews[s0], self.grid.slews[s1]
        y0, y1 = self.grid.loads[l0], self.grid.loads[l1]
        u = 0.0 if x1 == x0 else (slew - x0) / (x1 - x0)
        v = 0.0 if y1 == y0 else (load - y0) / (y1 - y0)
        return ((1 - u) * (1 - v) * self.values[s0][l0] + u * (1 - v) * self.values[s1][l0]
                + (1 - u) * v * self.values[s0][l1] + u * v * self.values[s1][l1])


def _bracket(axis, value, name):
    tolerance = 1e-12
    if value < axis[0] - tolerance or value > axis[-1] + tolerance:
        raise BuildError(f"{name} {value:g} is outside the grid {axis[0]:g} to {axis[-1]:g}")
    upper = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
    return upper - 1, upper


def nearest(axis, value):
    """Index of the axis point nearest to value; the lower one on a tie."""
    return min(range(len(axis)), key=lambda index: (abs(axis[index] - value), index))


# ---- results ---------------------------------------------------------------

@dataclass
class ArcResult:
    """One timing arc: related input pin to output pin, every table at one corner."""
    related:         str
    pin:             str
    sense:           str
    cell_rise:       Table | None = None
    cell_fall:       Table | None = None
    rise_transition: Table | None = None
    fall_transition: Table | None = None
    rise_power:      Table | None = None
    fall_power:      Table | None = None


@dataclass
class CellResult:
    """A characterised cell at one corner."""
    name:        str
    area:        float
    arcs:        list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    leakage:     list = field(default_factory=list)
