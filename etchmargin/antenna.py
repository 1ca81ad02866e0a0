# ----------------------------------------------------------------------------
# antenna.py: gate and diffusion areas behind each signal pin
# ----------------------------------------------------------------------------

import klayout.db as kdb

from etchmargin.errors import BuildError

# ---- connectivity ----------------------------------------------------------

# kit layer name, connectivity layer name
LAYERS = (
    ("diff.drawing",   "diff"),
    ("tap.drawing",    "tap"),
    ("poly.drawing",   "poly"),
    ("licon1.drawing", "licon"),
    ("li1.drawing",    "li1"),
    ("mcon.drawing",   "mcon"),
    ("met1.drawing",   "met1"),
    ("via.drawing",    "via"),
    ("met2.drawing",   "met2"),
)
STACK = (("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"))


class Nets:
    """Connectivity of one flat cell from diffusion and poly up to met2."""

    def __init__(self, geometry):
        self.geometry = geometry
        layout, cell = geometry.layout, geometry.cell
        self.extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        layers = {}
        for kit_name, name in LAYERS:
            index = geometry.index(kit_name)
            if index is None:
                index = layout.layer()
            layers[name] = self.extractor.make_layer(index, name)

        # Split diffusion at the gate into source and drain, so that a cut
        # on one side never joins the other.
        self.gate = layers["diff"] & layers["poly"]
        self.source_drain = layers["diff"] - layers["poly"]
        self.extractor.register(self.gate, "gate")
        self.extractor.register(self.source_drain, "source_drain")
        self.layers = layers

        self.extractor.connect(self.source_drain)
        for name in layers:
            if name != "diff":
                self.extractor.connect(layers[name])
        for lower in (self.source_drain, layers["tap"], layers["poly"]):
            self.extractor.connect(lower, layers["licon"])
        for lower, upper in STACK:
            self.extractor.connect(layers[lower], layers[upper])
        self.extractor.extract_netlist()

    def net_at(self, layer, point):
        return self.extractor.probe_net(self.layers[layer], point)

    def area(self, net, region):
        shapes = self.extractor.shapes_of_net(net, region, True)
        return shapes.merged().area() * self.geometry.dbu ** 2


def pin_areas(spec, geometry, ports):
    """{pin: (gate area, diffusion area)} in um2 for every signal pin."""
    nets = Nets(geometry)
    areas = {}
    for pin in spec.pins:
        if pin.use != "signal":
            continue
        net = None
        for layer, boxes in ports[pin.name]:
            if layer in nets.layers and boxes:
                net = nets.net_at(layer, boxes[0].center())
                break
        if net is None:
            raise BuildError(f"pin '{pin.name}' is on no net of the cell", geometry.where)

        gate_shapes = nets.extractor.shapes_of_net(net, nets.layers["poly"], True) & nets.gate
        gate = gate_shapes.merged().area() * geometry.dbu ** 2
        diffusion = nets.area(net, nets.source_drain)
        if pin.direction == "input" and gate <= 0:
            raise BuildError(f"input pin '{pin.name}' reaches no gate", geometry.where)
        if pin.direction == "output" and diffusion <= 0:
            raise BuildError(f"output pin '{pin.name}' reaches no diffusion", geometry.where)
        if gate <= 0 and diffusion <= 0:
            raise BuildError(f"pin '{pin.name}' reaches neither gate nor diffusion", geometry.where)
        areas[pin.name] = (gate, diffusion)
    return areas
