# ----------------------------------------------------------------------------
# lef.py: LEF abstracts read from the cell GDS
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

from etchmargin import ROOT, antenna, pins, tech
from etchmargin.errors import BuildError
from etchmargin.output import write_text
from etchmargin.spec import shown
from etchmargin.template import ROW_HEIGHT, SITE_NAME, SITE_WIDTH

# ---- layers ----------------------------------------------------------------

# LEF layer, label layer, layer that carries the pin's geometry
PIN_LAYERS = (
    ("li1",   "li1.label",   "li1.drawing"),
    ("met1",  "met1.label",  "met1.drawing"),
    ("nwell", "nwell.label", "nwell.drawing"),
    ("pwell", "pwell.label", "pwell.pin"),
)
OBS_LAYERS = (("li1", "li1.drawing"), ("met1", "met1.drawing"))
BOUNDARY   = "areaid.standardc"
SITE_FILE  = "etm_site.lef"

HEADER = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]


def number(value):
    """um with three decimals, or four where three would round."""
    three = f"{value:.3f}"
    return three if abs(float(three) - value) < 1e-9 else f"{value:.4f}"


def rect_line(box, dbu, indent):
    values = (box.left, box.bottom, box.right, box.top)
    return f"{' ' * indent}RECT " + " ".join(number(value * dbu) for value in values) + " ;"


# ---- reading the GDS -------------------------------------------------------


class Geometry:
    """The flattened shapes and top-cell labels of one cell."""

    def __init__(self, spec, gds_path):
        self.where = shown(gds_path)
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(gds_path))
        except RuntimeError as error:
            raise BuildError(f"cannot read GDS: {error}", self.where) from None
        self.cell = self.layout.cell(spec.name)
        if self.cell is None:
            raise BuildError(f"no cell '{spec.name}' in the GDS", self.where)
        self.dbu = self.layout.dbu
        self.kit = tech.load()

    def index(self, name):
        layer, datatype = self.kit.layer(name)
        return self.layout.find_layer(kdb.LayerInfo(layer, datatype))

    def region(self, name):
        index = self.index(name)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.cell.begin_shapes_rec(index)).merged()

    def labels(self, name):
        """(text, point) of every label in the top cell."""
        index = self.index(name)
        if index is None:
            return []
        found = []
        for shape in self.cell.shapes(index).each(kdb.Shapes.STexts):
            text = shape.text
            found.append((text.string, text.trans.disp))
        return found

    def units(self, value):
        return int(round(value / self.dbu))


def boundary(geometry, spec):
    region = geometry.region(BOUNDARY)
    boxes = [polygon for polygon in region.each()]
    if len(boxes) != 1 or not boxes[0].is_box():
        raise BuildError(f"needs exactly one {BOUNDARY} rectangle, found {len(boxes)} shapes", geometry.where)
    box = boxes[0].bbox()
    width = geometry.units(spec.sites * SITE_WIDTH)
    height = geometry.units(ROW_HEIGHT)
    if (box.left, box.bottom, box.right, box.top) != (0, 0, width, height):
        expected = f"0 0 {number(spec.sites * SITE_WIDTH)} {number(ROW_HEIGHT)}"
        found = " ".join(number(value * geometry.dbu) for value in (box.left, box.bottom, box.right, box.top))
        raise BuildError(f"{BOUNDARY} box is {found}, expected {expected}", geometry.where)
    return box


def rectangles(polygons, geometry, layer):
    """Manhattan polygons cut into rectangles, bottom up."""
    boxes = []
    for polygon in polygons:
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise BuildError(f"{layer} shape at {piece.bbox()} is not Manhattan", geometry.where)
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def pin_shapes(spec, geometry, box):
    """{pin: [(LEF layer, [rectangles])]} and the polygons used, per LEF layer."""
    ports = {}
    used = {}
    for lef_layer, label_layer, shape_layer in PIN_LAYERS:
        polygons = list(geometry.region(shape_layer).each())

        # a VNB label off every pwell.pin box takes the cell below the nwell
        if lef_layer == "pwell":
            polygons += list((kdb.Region(box) - geometry.region("nwell.drawing")).merged().each())

        owners = {}
        for name, point in geometry.labels(label_layer):
            if spec.pin(name) is None:
                raise BuildError(f"label '{name}' on {label_layer} names no pin of {spec.name}", geometry.where)
            hits = [index for index, polygon in enumerate(polygons) if polygon.inside(point)]
            if not hits:
                raise BuildError(f"label '{name}' on {label_layer} is on no {shape_layer} shape", geometry.where)
            hit = hits[0]
            if owners.setdefault(hit, name) != name:
                raise BuildError(f"labels '{owners[hit]}' and '{name}' are on one {shape_layer} shape", geometry.where)

        by_pin = {}
        for hit, name in owners.items():
            by_pin.setdefault(name, []).append(polygons[hit])
        for name, pieces in by_pin.items():
            ports.setdefault(name, []).append((lef_layer, rectangles(pieces, geometry, lef_layer)))
        used[lef_layer] = [polygons[hit] for hit in owners]

    for pin in spec.pins:
        if pin.name not in ports:
            raise BuildError(f"pin '{pin.name}' has no label", geometry.where)
    return ports, used


# ---- writing ---------------------------------------------------------------


def text(spec, gds_path):
    geometry = Geometry(spec, gds_path)
    box = boundary(geometry, spec)
    ports, used = pin_shapes(spec, geometry, box)
    dbu = geometry.dbu
    pins.check(spec, ports, dbu, geometry.where)
    areas = antenna.pin_areas(spec, geometry, ports)

    lines = [
        f"# {spec.name}: generated by python -m etchmargin abstract",
        f"# from {shown(gds_path)}",
        "",
        *HEADER,
        f"MACRO {spec.name}",
        f"  CLASS {spec.lef_class} ;",
        f"  FOREIGN {spec.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {number(box.width() * dbu)} BY {number(box.height() * dbu)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE_NAME} ;",
    ]

    # pins
    for pin in spec.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction.upper()} ;", f"    USE {pin.use.upper()} ;"]
        gate, diffusion = areas.get(pin.name, (0.0, 0.0))
        if gate > 0:
            lines.append(f"    ANTENNAGATEAREA {gate:.6f} ;")
        if diffusion > 0:
            lines.append(f"    ANTENNADIFFAREA {diffusion:.6f} ;")
        if pin.use != "signal" and any(layer == "met1" for layer, _ in ports[pin.name]):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer, boxes in ports[pin.name]:
            lines.append(f"      LAYER {layer} ;")
            lines += [rect_line(rect, dbu, 8) for rect in boxes]
        lines += ["    END", f"  END {pin.name}"]

    # obstructions
    obstructions = []
    for lef_layer, shape_layer in OBS_LAYERS:
        taken = used.get(lef_layer, [])
        rest = [polygon for polygon in geometry.region(shape_layer).each() if polygon not in taken]
        if rest:
            obstructions.append(f"      LAYER {lef_layer} ;")
            obstructions += [rect_line(rect, dbu, 8) for rect in rectangles(rest, geometry, lef_layer)]
    if obstructions:
        lines += ["  OBS", *obstructions, "  END"]

    lines += [f"END {spec.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(spec, gds_path=None, lef_path=None):
    gds_path = Path(gds_path or ROOT / "build" / "gds" / f"{spec.name}.gds")
    lef_path = lef_path or ROOT / "build" / "lef" / f"{spec.name}.lef"
    if not gds_path.is_file():
        raise BuildError("GDS not found; run python -m etchmargin layout first", shown(gds_path))
    write_text(lef_path, text(spec, gds_path))
    return lef_path


def site_lef(path=None):
    path = path or ROOT / "build" / "lef" / SITE_FILE
    lines = [
        f"# {SITE_NAME}: generated by python -m etchmargin abstract",
        "",
        *HEADER,
        f"SITE {SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {number(SITE_WIDTH)} BY {number(ROW_HEIGHT)} ;",
        f"END {SITE_NAME}",
        "",
        "END LIBRARY",
        "",
    ]
    write_text(path, "\n".join(lines))
    return path
