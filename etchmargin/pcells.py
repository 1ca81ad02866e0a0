# ----------------------------------------------------------------------------
# pcells.py: mos, tap, via stack and row PCells
# ----------------------------------------------------------------------------

import dataclasses
import math

from etchmargin import pdk, spec as cellspec, tech, template
from etchmargin.errors import BuildError

NM = 1000


def snap(value):
    """Round a length in um to the manufacturing grid."""
    grid = round(template.GRID * NM)
    return round(round(value * NM / grid) * grid) / NM


def rule(name):
    return tech.load().rule(name).relaxed


# ---- drawing surface --------------------------------------------------------

class Sketch:
    """A gdsfactory component drawn in um with the kit's layer names."""

    def __init__(self, name):
        import gdsfactory

        pdk.activate()
        self.kit = tech.load()
        self.component = gdsfactory.Component(name)
        self.name = name

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 <= x0 or y1 <= y0:
            raise BuildError(f"{self.name}: empty {layer} shape at ({x0}, {y0})")
        self.component.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=self.kit.layer(layer))

    def label(self, layer, text, x, y):
        self.component.add_label(text, position=(snap(x), snap(y)), layer=self.kit.layer(layer))

    def place(self, child, x=0.0, y=0.0, mirror_y=False):
        reference = self.component.add_ref(child)
        if mirror_y:
            reference.dmirror_y(0)
        reference.dmove((snap(x), snap(y)))
        return reference

    def pin(self, name, x0, y0, x1, y1):
        """A signal pin on li1: the shape, its pin box and its label."""
        self.rect("li1.drawing", x0, y0, x1, y1)
        self.rect("li1.pin", x0, y0, x1, y1)
        self.label("li1.label", name, (x0 + x1) / 2, (y0 + y1) / 2)


def cut_count(length, cut, space, enclosure):
    """Cuts of one size that fit in a length with an enclosure at each end."""
    room = length - 2 * enclosure
    if room < cut - 1e-9:
        return 0
    return int(math.floor((room + space) / (cut + space) + 1e-9))


def cut_positions(start, length, count, cut, space):
    """Lower edges of count cuts centred in the span start..start+length."""
    used = count * cut + (count - 1) * space
    first = start + (length - used) / 2
    return [snap(first + index * (cut + space)) for index in range(count)]


# ---- mos --------------------------------------------------------------------

@dataclasses.dataclass
class Terminal:
    x0: float
    x1: float
    cuts: list
    y0: float
    y1: float


@dataclasses.dataclass
class MosGeometry:
    kind: str
    w: float
    l: float
    fingers: int
    width: float
    terminals: list
    gates: list
    endcap: float


def mos_geometry(kind, w, l, fingers=1, cuts="max"):
    """Place terminals and gates of a fingered device, diffusion from x = 0, y = 0."""
    if kind not in ("nfet_01v8", "pfet_01v8"):
        raise BuildError(f"unknown device {kind}")
    if fingers < 1:
        raise BuildError(f"{kind}: fingers must be at least 1")
    cut = rule("licon.1")
    to_gate = rule("licon.11")
    enclosure = rule("licon.5")
    space = rule("licon.2")
    end = snap(max(rule("poly.7"), to_gate + cut + enclosure))
    inner = snap(max(2 * to_gate + cut, rule("poly.2")))
    if w < rule("difftap.1") - 1e-9:
        raise BuildError(f"{kind}: w = {w} is below difftap.1")
    if l < rule("poly.1a") - 1e-9:
        raise BuildError(f"{kind}: l = {l} is below poly.1a")

    fit = cut_count(w, cut, space, enclosure)
    if fit < 1:
        raise BuildError(f"{kind}: w = {w} holds no contact")
    count = fit if cuts == "max" else int(cuts)
    if count > fit or count < 1:
        raise BuildError(f"{kind}: {count} cuts asked for, {fit} fit in w = {w}")
    rows = cut_positions(0.0, w, count, cut, space)
    strap = rule("li.5")

    terminals, gates = [], []
    x = 0.0
    for index in range(fingers + 1):
        if index == 0:
            cut_x = snap(end - to_gate - cut)
        else:
            cut_x = snap(x + to_gate)
        terminals.append(Terminal(cut_x, snap(cut_x + cut), rows, snap(rows[0] - strap), snap(rows[-1] + cut + strap)))
        if index < fingers:
            gate_x = end if index == 0 else snap(x + inner)
            gates.append((gate_x, snap(gate_x + l)))
            x = snap(gate_x + l)
    width = snap(x + end)
    return MosGeometry(kind, w, l, fingers, width, terminals, gates, rule("poly.8"))


def mos(kind, w, l, fingers=1, cuts="max"):
    """Diffusion, gates with endcaps, cuts and li1 straps of one device."""
    shape = mos_geometry(kind, w, l, fingers, cuts)
    sketch = Sketch(f"etm_mos_{kind}_w{round(w * NM)}_l{round(l * NM)}_f{fingers}_c{cuts}")
    sketch.rect("diff.drawing", 0, 0, shape.width, w)
    for gate_x0, gate_x1 in shape.gates:
        sketch.rect("poly.drawing", gate_x0, -shape.endcap, gate_x1, w + shape.endcap)
    cut = rule("licon.1")
    for terminal in shape.terminals:
        for row in terminal.cuts:
            sketch.rect("licon1.drawing", terminal.x0, row, terminal.x1, row + cut)
        sketch.rect("li1.drawing", terminal.x0, terminal.y0, terminal.x1, terminal.y1)
    return sketch.component, shape


def mos_for(spec, name):
    """The device of a cell spec, with any fault reported at its spec line."""
    index = next((number for number, item in enumerate(spec.devices) if item.name == name), None)
    if index is None:
        raise BuildError(f"no device {name}", spec.path)
    device = spec.devices[index]
    band = template.NMOS_BAND if device.type.startswith("nfet") else template.PMOS_BAND
    try:
        if device.w > band[1] - band[0] + 1e-9:
            raise BuildError(f"w = {device.w} does not fit its {band[1] - band[0]:.2f} um band")
        return mos(device.type, device.w, device.l, device.fingers, spec.contacts["diffusion"])
    except BuildError as error:
        line = cellspec.Lines(spec.path.read_text()).table("device", index)
        raise BuildError(f"device {name}: {error}", spec.path, line) from None


# ---- tap --------------------------------------------------------------------

def tap_geometry(length, cuts="max"):
    cut = rule("licon.1")
    count = cut_count(length, cut, rule("licon.2"), rule("licon.7"))
    if count < 1:
        raise BuildError(f"tap of length {length} holds no contact")
    if cuts != "max":
        if int(cuts) > count:
            raise BuildError(f"tap: {cuts} cuts asked for, {count} fit in {length}")
        count = int(cuts)
    return cut_positions(0.0, length, count, cut, rule("licon.2"))


def tap(kind, length, cuts="max"):
    """A substrate (P+) or well (N+) tap one cut wide, from x = 0, y = 0."""
    if kind not in ("substrate", "well"):
        raise BuildError(f"unknown tap {kind}")
    cut = rule("licon.1")
    rows = tap_geometry(length, cuts)
    sketch = Sketch(f"etm_tap_{kind}_{round(length * NM)}_c{cuts}")
    sketch.rect("tap.drawing", 0, 0, cut, length)
    for row in rows:
        sketch.rect("licon1.drawing", 0, row, cut, row + cut)
    sketch.rect("li1.drawing", 0, rows[0] - rule("li.5"), cut, rows[-1] + cut + rule("li.5"))
    return sketch.component, rows


# ---- via stack --------------------------------------------------------------

def cut_array(sketch, layer, size, space, rows, columns):
    """A rows by columns array of square cuts centred on the origin; its half spans."""
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    for row in range(rows):
        for column in range(columns):
            x = -span_x / 2 + column * (size + space)
            y = -span_y / 2 + row * (size + space)
            sketch.rect(layer, x, y, x + size, y + size)
    return span_x / 2, span_y / 2


def via_stack(top="met1", rows=1, columns=2):
    """li1 up to met1 or met2 through a redundant array, centred on the origin."""
    if top not in ("met1", "met2"):
        raise BuildError(f"via_stack: no stack to {top}")
    sketch = Sketch(f"etm_via_{top}_{rows}x{columns}")
    half_x, half_y = cut_array(sketch, "mcon.drawing", rule("ct.1"), rule("ct.2"), rows, columns)
    sketch.rect("li1.drawing", -half_x, -half_y - rule("li.5"), half_x, half_y + rule("li.5"))
    metal_x, metal_y = half_x + rule("m1.5"), half_y + rule("m1.5")
    if top == "met2":
        via_x, via_y = cut_array(sketch, "via.drawing", rule("via.1a"), rule("via.2"), rows, columns)
        metal_x = max(metal_x, via_x + rule("via.5a"))
        metal_y = max(metal_y, via_y + rule("via.5a"))
        sketch.rect("met2.drawing", -via_x - rule("m2.5"), -via_y - rule("m2.5"),
                    via_x + rule("m2.5"), via_y + rule("m2.5"))
    sketch.rect("met1.drawing", -metal_x, -metal_y, metal_x, metal_y)
    return sketch.component


# ---- row --------------------------------------------------------------------

def row(name, sites, kind="logic"):
    """Rails, wells, implants, areaid and supply labels of a cell of the row."""
    if kind not in ("logic", "welltap", "spacer"):
        raise BuildError(f"{name}: unknown row kind {kind}")
    width = snap(sites * template.SITE_WIDTH)
    height = template.ROW_HEIGHT
    if width > template.TAPLESS_WIDTH_MAX and kind != "welltap":
        raise BuildError(f"{name}: {width} um is wider than a tapless cell may be")
    sketch = Sketch(name)

    # rails
    rail = template.RAIL_MET1_HALF
    strip = template.RAIL_LI1_HALF
    mcon = rule("ct.1")
    for y in (0.0, height):
        sketch.rect("met1.drawing", 0, y - rail, width, y + rail)
        sketch.rect("li1.drawing", 0, y - strip, width, y + strip)
        for x in template.li1_tracks(width):
            sketch.rect("mcon.drawing", x - mcon / 2, y - mcon / 2, x + mcon / 2, y + mcon / 2)
    sketch.rect("met1.pin", 0, -rail, width, rail)
    sketch.rect("met1.pin", 0, height - rail, width, height + rail)
    sketch.label("met1.label", "VGND", width / 2, 0)
    sketch.label("met1.label", "VPWR", width / 2, height)

    # well
    bottom, top = template.NWELL_Y
    sketch.rect("nwell.drawing", -template.NWELL_SIDE, bottom, width + template.NWELL_SIDE, top)

    # implants
    low, high = template.IMPLANT_Y
    split = template.IMPLANT_SPLIT
    if kind == "welltap":
        edge = template.WELLTAP_EDGE_STRIP
        sketch.rect("nsdm.drawing", 0, low, width, edge)
        sketch.rect("psdm.drawing", 0, edge, width, template.WELLTAP_PSDM_TOP)
        sketch.rect("nsdm.drawing", 0, template.WELLTAP_NSDM_BASE, width, height - edge)
        sketch.rect("psdm.drawing", 0, height - edge, width, high)
    else:
        sketch.rect("nsdm.drawing", 0, low, width, split)
        sketch.rect("psdm.drawing", 0, split, width, high)

    # well and substrate labels
    if kind != "welltap":
        sketch.rect("nwell.pin", 0, height - rail, width, height)
        sketch.label("nwell.label", "VPB", width / 2, height - rail / 2)
        sketch.rect("pwell.pin", 0, 0, width, rail)
        sketch.label("pwell.label", "VNB", width / 2, rail / 2)

    # gate contact band
    if kind == "logic":
        sketch.rect("npc.drawing", 0, template.NPC_Y[0], width, template.NPC_Y[1])

    sketch.rect("areaid.standardc", 0, 0, width, height)
    return sketch
