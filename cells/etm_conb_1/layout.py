# ----------------------------------------------------------------------------
# layout.py: etm_conb_1 placement and routes
# ----------------------------------------------------------------------------

from etchmargin import pcells, template
from etchmargin.errors import BuildError
from etchmargin.pcells import rule, snap

# ---- column order ----------------------------------------------------------

# Both strips have the rail in the middle. The left gate column carries
# hold_l and the right one hold_h, each the gate of one device in either
# band:
#
#   PMOS   HI     | hold_l |  VPWR  | hold_h | hold_h
#   NMOS   hold_l | hold_l |  VGND  | hold_h | LO
STRIPS = {"nfet_01v8": ("MND", "MNL"), "pfet_01v8": ("MPH", "MPD")}


def strip(spec, kind):
    """One diffusion strip of two fingers for the device pair of a kind."""
    left, right = (spec.device(name) for name in STRIPS[kind])
    if (left.w, left.l) != (right.w, right.l):
        raise BuildError(f"{left.name} and {right.name} share a strip and must have one w and l", spec.path)
    return pcells.mos(kind, left.w, left.l, 2, spec.contacts["diffusion"])


def draw(spec):
    row = pcells.row(spec.name, spec.sites, "logic")
    width = spec.sites * template.SITE_WIDTH
    tracks = template.li1_tracks(width)
    met1 = template.met1_tracks()
    cut = rule("licon.1")
    landing = rule("ct.1") / 2

    # strips
    nmos, nmos_shape = strip(spec, "nfet_01v8")
    pmos, pmos_shape = strip(spec, "pfet_01v8")
    offset = snap(rule("difftap.3") / 2)
    nmos_y = snap(template.NMOS_BAND[1] - nmos_shape.w)
    pmos_y = template.PMOS_BAND[0]
    row.place(nmos, offset, nmos_y)
    row.place(pmos, offset, pmos_y)
    if offset + max(nmos_shape.width, pmos_shape.width) + rule("difftap.3") / 2 > width + 1e-9:
        raise BuildError(f"{spec.name}: the strips do not fit in {spec.sites} sites", spec.path)

    def span(shape, index, y):
        terminal = shape.terminals[index]
        return offset + terminal.x0, offset + terminal.x1, y + terminal.y0, y + terminal.y1

    # gate columns and their contacts
    # Each contact sits over the outer terminal of its column, where only the
    # diode's own drain crosses the band, and its pad reaches the gate.
    licon_y0, licon_y1 = template.GATE_LICON_Y
    pad_y0, pad_y1 = licon_y0 - rule("licon.8a"), licon_y1 + rule("licon.8a")
    strap_y0, strap_y1 = licon_y0 - rule("li.5"), licon_y1 + rule("li.5")
    contacts = []
    for index, gate in enumerate(nmos_shape.gates):
        gate_x0, gate_x1 = (offset + x for x in gate)
        row.rect("poly.drawing", gate_x0, template.NMOS_BAND[1], gate_x1, template.PMOS_BAND[0])
        outer = 0 if index == 0 else 2
        licon_x0 = offset + nmos_shape.terminals[outer].x0
        row.rect("licon1.drawing", licon_x0, licon_y0, licon_x0 + cut, licon_y1)
        row.rect("poly.drawing", min(licon_x0 - rule("licon.8"), gate_x0), pad_y0,
                 max(licon_x0 + cut + rule("licon.8"), gate_x1), pad_y1)
        contacts.append(licon_x0)

    # sources to the rails
    x0, x1, y0, y1 = span(nmos_shape, 1, nmos_y)
    row.rect("li1.drawing", x0, 0, x1, y1)
    x0, x1, y0, y1 = span(pmos_shape, 1, pmos_y)
    row.rect("li1.drawing", x0, y0, x1, template.ROW_HEIGHT)

    # diode drains to their gate contacts
    x0, x1, y0, y1 = span(nmos_shape, 0, nmos_y)
    row.rect("li1.drawing", x0, y0, x1, strap_y1)
    x0, x1, y0, y1 = span(pmos_shape, 2, pmos_y)
    row.rect("li1.drawing", x0, strap_y0, x1, y1)

    # HI up to the top met1 track of the PMOS band
    x0, x1, y0, y1 = span(pmos_shape, 0, pmos_y)
    track = min(tracks, key=lambda value: abs(value - (x0 + x1) / 2))
    row.pin("HI", min(x0, track - landing), y0, max(x1, track + landing), max(y1, met1[7] + landing))

    # LO down to the lowest met1 track of the NMOS band
    x0, x1, y0, y1 = span(nmos_shape, 2, nmos_y)
    track = min(tracks, key=lambda value: abs(value - (x0 + x1) / 2))
    row.pin("LO", min(x0, track - landing), min(y0, met1[1] - landing), max(x1, track + landing), y1)
    return row.component
