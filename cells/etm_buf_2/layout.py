# ----------------------------------------------------------------------------
# layout.py: etm_buf_2 placement and routes
# ----------------------------------------------------------------------------

from etchmargin import pcells, template
from etchmargin.errors import BuildError
from etchmargin.pcells import rule, snap

# ---- column order ----------------------------------------------------------

# The two stages share one strip of each type, the input stage's source
# being the output stage's first source:
#
#   a_n | A | rail | a_n | X | a_n | rail
STAGES = {"nfet_01v8": ("MN0", "MN1"), "pfet_01v8": ("MP0", "MP1")}


def strip(spec, kind):
    """The three-finger strip that holds both stages of a kind."""
    first, second = (spec.device(name) for name in STAGES[kind])
    if first.w != second.w or first.l != second.l or (first.fingers, second.fingers) != (1, 2):
        raise BuildError(f"{first.name} and {second.name} share a strip: one w and l, "
                         f"and one and two fingers", spec.path)
    return pcells.mos(kind, first.w, first.l, 3, spec.contacts["diffusion"])


def draw(spec):
    row = pcells.row(spec.name, spec.sites, "logic")
    width = spec.sites * template.SITE_WIDTH
    tracks = template.li1_tracks(width)
    met1 = template.met1_tracks()
    nmos, nmos_shape = strip(spec, "nfet_01v8")
    pmos, pmos_shape = strip(spec, "pfet_01v8")
    cut = rule("licon.1")
    mcon = rule("ct.1")
    landing = mcon / 2

    # input pin column
    licon_x0 = max(tracks[0] - cut / 2, rule("poly.2") / 2 + rule("licon.8"))
    pin_x0 = min(licon_x0, tracks[0] - landing)
    pin_x1 = max(licon_x0 + cut, tracks[0] + landing)
    half_pitch = template.MET1_TRACK_PITCH / 2
    row.pin("A", pin_x0, met1[2] - half_pitch, pin_x1, met1[5] + half_pitch)

    # devices
    # The strips are moved right as far as the edge allows, which brings the
    # X drain closest to a track.
    first = snap(pin_x1 + rule("li.3") - nmos_shape.terminals[0].x0)
    last = snap(width - rule("difftap.3") / 2 - max(nmos_shape.width, pmos_shape.width))
    if last < first:
        raise BuildError(f"{spec.name}: the strips do not fit in {spec.sites} sites", spec.path)
    offset = last
    nmos_y = snap(template.NMOS_BAND[1] - nmos_shape.w)
    pmos_y = template.PMOS_BAND[0]
    row.place(nmos, offset, nmos_y)
    row.place(pmos, offset, pmos_y)
    terminals_n = [(offset + item.x0, offset + item.x1, nmos_y + item.y0, nmos_y + item.y1)
                   for item in nmos_shape.terminals]
    terminals_p = [(offset + item.x0, offset + item.x1, pmos_y + item.y0, pmos_y + item.y1)
                   for item in pmos_shape.terminals]
    gates = [(offset + x0, offset + x1) for x0, x1 in nmos_shape.gates]

    # gate columns
    licon_y0, licon_y1 = template.GATE_LICON_Y
    poly_y0, poly_y1 = licon_y0 - rule("licon.8a"), licon_y1 + rule("licon.8a")
    for gate_x0, gate_x1 in gates:
        row.rect("poly.drawing", gate_x0, template.NMOS_BAND[1], gate_x1, template.PMOS_BAND[0])

    # input gate contact
    row.rect("licon1.drawing", licon_x0, licon_y0, licon_x0 + cut, licon_y1)
    row.rect("poly.drawing", licon_x0 - rule("licon.8"), poly_y0, gates[0][1], poly_y1)

    # sources to the rails
    for x0, x1, y0, y1 in terminals_n[1::2]:
        row.rect("li1.drawing", x0, 0, x1, y1)
    for x0, x1, y0, y1 in terminals_p[1::2]:
        row.rect("li1.drawing", x0, y0, x1, template.ROW_HEIGHT)

    # output column
    # The column is widened onto its track over its whole height, because a
    # cut on that track must lie wholly on the pin or clear of it. The two
    # landings under the met1 jumper are not reachable.
    drain_x0, drain_x1 = terminals_n[2][:2]
    track = min(tracks, key=lambda value: abs(value - (drain_x0 + drain_x1) / 2))
    pin_x0, pin_x1 = min(drain_x0, track - landing), max(drain_x1, track + landing)
    row.pin("X", pin_x0, terminals_n[2][2], pin_x1, terminals_p[2][3])

    # a_n gate contact past the output column
    inner_x0 = snap(pin_x1 + rule("li.3"))
    row.rect("licon1.drawing", inner_x0, licon_y0, inner_x0 + cut, licon_y1)
    row.rect("poly.drawing", gates[1][0], poly_y0, inner_x0 + cut + rule("licon.8"), poly_y1)
    row.rect("li1.drawing", inner_x0, licon_y0 - rule("li.5"), inner_x0 + cut, licon_y1 + rule("li.5"))
    if inner_x0 + cut + rule("licon.8") > width - rule("poly.2") / 2 + 1e-9:
        raise BuildError(f"{spec.name}: the a_n gate contact is too close to the right edge", spec.path)

    # a_n drain column and the met1 jumper to its gate contact
    # The jumper crosses X in the gate contact band, because li1 cannot pass
    # the output column there.
    x0, x1 = terminals_n[0][:2]
    row.rect("li1.drawing", x0, terminals_n[0][2], x1, terminals_p[0][3])
    for x in (x0, inner_x0):
        row.rect("mcon.drawing", x, licon_y0, x + mcon, licon_y0 + mcon)
    row.rect("met1.drawing", x0 - rule("m1.5"), licon_y0 - rule("m1.4"),
             inner_x0 + mcon + rule("m1.5"), licon_y0 + mcon + rule("m1.4"))
    return row.component
