# ----------------------------------------------------------------------------
# layout.py: etm_inv_4 placement and routes
# ----------------------------------------------------------------------------

from etchmargin import pcells, template
from etchmargin.errors import BuildError
from etchmargin.pcells import rule, snap


def draw(spec):
    row = pcells.row(spec.name, spec.sites, "logic")
    width = spec.sites * template.SITE_WIDTH
    tracks = template.li1_tracks(width)
    met1 = template.met1_tracks()
    nmos, nmos_shape = pcells.mos_for(spec, "MN0")
    pmos, pmos_shape = pcells.mos_for(spec, "MP0")
    cut = rule("licon.1")
    landing = rule("ct.1") / 2

    # input pin column
    # As in etm_inv_1, the gate licon keeps half of poly.2 from the edge and
    # the li1 reaches back over the first track for a whole landing.
    licon_x0 = max(tracks[0] - cut / 2, rule("poly.2") / 2 + rule("licon.8"))
    pin_x0 = min(licon_x0, tracks[0] - landing)
    pin_x1 = max(licon_x0 + cut, tracks[0] + landing)
    half_pitch = template.MET1_TRACK_PITCH / 2
    row.pin("A", pin_x0, met1[2] - half_pitch, pin_x1, met1[5] + half_pitch)

    # devices
    # The strips start as close to pin A as li.3 allows and move right until
    # every drain column can reach over the track it covers, with li.3 to
    # the sources beside it. A cut on a track must lie wholly on Y or clear
    # of it, and the drain pitch is shorter than the track pitch.
    offset = snap(pin_x1 + rule("li.3") - nmos_shape.terminals[0].x0)
    highest = snap(width - rule("difftap.3") / 2 - max(nmos_shape.width, pmos_shape.width))
    while not drains_fit(pmos_shape, offset, tracks):
        offset = snap(offset + template.GRID)
        if offset > highest + 1e-9:
            raise BuildError(f"{spec.name}: no place of the strips lets each drain reach over its track", spec.path)
    nmos_y = snap(template.NMOS_BAND[1] - nmos_shape.w)
    pmos_y = template.PMOS_BAND[0]
    row.place(nmos, offset, nmos_y)
    row.place(pmos, offset, pmos_y)

    # gates and the poly bar
    # The two PMOS gates past the end of the NMOS strip reach the bar from
    # above only.
    licon_y0, licon_y1 = template.GATE_LICON_Y
    poly_y0, poly_y1 = licon_y0 - rule("licon.8a"), licon_y1 + rule("licon.8a")
    for index, gate in enumerate(pmos_shape.gates):
        gate_x0, gate_x1 = (offset + x for x in gate)
        bottom = template.NMOS_BAND[1] if index < len(nmos_shape.gates) else poly_y0
        row.rect("poly.drawing", gate_x0, bottom, gate_x1, template.PMOS_BAND[0])
    row.rect("poly.drawing", licon_x0 - rule("licon.8"), poly_y0, offset + pmos_shape.gates[-1][1], poly_y1)
    row.rect("licon1.drawing", licon_x0, licon_y0, licon_x0 + cut, licon_y1)

    # sources to the rails
    for terminal in nmos_shape.terminals[0::2]:
        row.rect("li1.drawing", offset + terminal.x0, 0, offset + terminal.x1, nmos_y + terminal.y1)
    for terminal in pmos_shape.terminals[0::2]:
        row.rect("li1.drawing", offset + terminal.x0, pmos_y + terminal.y0,
                 offset + terminal.x1, template.ROW_HEIGHT)

    # drains
    # Drain columns cross the gate contact band, where no source strap
    # reaches, and a bar between the two met1 tracks of the band joins them.
    # The bar covers neither track, so every landing of Y stays on its column.
    drains_n = nmos_shape.terminals[1::2]
    drains_p = pmos_shape.terminals[1::2]
    gap = template.MET1_TRACK_PITCH - 2 * landing
    bar_y0 = snap(met1[3] + landing + (gap - rule("li.1")) / 2)
    bar_y1 = snap(bar_y0 + rule("li.1"))
    for index, terminal in enumerate(drains_p):
        bottom = nmos_y + drains_n[index].y0 if index < len(drains_n) else bar_y0
        x0, x1 = reach(offset + terminal.x0, offset + terminal.x1, tracks)
        row.rect("li1.drawing", x0, bottom, x1, pmos_y + terminal.y1)
    row.rect("li1.drawing", offset + drains_p[0].x0, bar_y0, offset + drains_p[-1].x1, bar_y1)

    # output column on the last track
    # The NMOS strip ends short of it, so the column runs down through the
    # NMOS band to the second met1 track.
    last = drains_p[-1]
    x0, x1 = reach(offset + last.x0, tracks[-1] + landing, tracks)
    row.pin("Y", x0, met1[1] - landing, x1, pmos_y + last.y1)
    return row.component


def reach(x0, x1, tracks):
    """x span of a column widened over every track landing that it touches."""
    landing = rule("ct.1") / 2
    for track in tracks:
        if x0 <= track + landing + 1e-9 and track - landing <= x1 + 1e-9:
            x0, x1 = min(x0, snap(track - landing)), max(x1, snap(track + landing))
    return x0, x1


def drains_fit(shape, offset, tracks):
    """Whether each drain column, widened by reach, keeps li.3 from the sources beside it."""
    space = rule("li.3")
    terminals = [(offset + item.x0, offset + item.x1) for item in shape.terminals]
    for index in range(1, len(terminals), 2):
        x0, x1 = reach(*terminals[index], tracks)
        if index == len(terminals) - 1:
            x0, x1 = reach(x0, max(x1, tracks[-1] + rule("ct.1") / 2), tracks)
        if terminals[index - 1][1] + space > x0 + 1e-9:
            return False
        if index + 1 < len(terminals) and x1 + space > terminals[index + 1][0] + 1e-9:
            return False
    return True
