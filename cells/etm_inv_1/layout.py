# ----------------------------------------------------------------------------
# layout.py: etm_inv_1 placement and routes
# ----------------------------------------------------------------------------

from etchmargin import pcells, template
from etchmargin.pcells import rule


def draw(spec):
    row = pcells.row(spec.name, spec.sites, "logic")
    width = spec.sites * template.SITE_WIDTH
    tracks = template.li1_tracks(width)
    nmos, nmos_shape = pcells.mos_for(spec, "MN0")
    pmos, pmos_shape = pcells.mos_for(spec, "MP0")
    cut = rule("licon.1")

    # input pin column
    # Hold the gate licon in from the left edge so that its poly pad keeps
    # half of poly.2 to the edge. The li1 pin reaches back over the first
    # track, so the router's mcon lands whole on the track.
    landing = rule("ct.1")
    licon_x0 = max(tracks[0] - cut / 2, rule("poly.2") / 2 + rule("licon.8"))
    pin_x0 = min(licon_x0, tracks[0] - landing / 2)
    pin_x1 = max(licon_x0 + cut, tracks[0] + landing / 2)

    # devices
    offset = pcells.snap(pin_x1 + rule("li.3") - nmos_shape.terminals[0].x0)
    nmos_y = template.NMOS_BAND[1] - nmos_shape.w
    pmos_y = template.PMOS_BAND[0]
    row.place(nmos, offset, nmos_y)
    row.place(pmos, offset, pmos_y)
    source_n, drain_n = nmos_shape.terminals
    source_p, drain_p = pmos_shape.terminals

    # gate and its contact
    gate_x0, gate_x1 = (offset + x for x in nmos_shape.gates[0])
    licon_y0, licon_y1 = template.GATE_LICON_Y
    row.rect("poly.drawing", gate_x0, template.NMOS_BAND[1], gate_x1, template.PMOS_BAND[0])
    row.rect("poly.drawing", licon_x0 - rule("licon.8"), licon_y0 - rule("licon.8a"),
             gate_x1, licon_y1 + rule("licon.8a"))
    row.rect("licon1.drawing", licon_x0, licon_y0, licon_x0 + cut, licon_y1)
    tracks_y = template.met1_tracks()
    half_pitch = template.MET1_TRACK_PITCH / 2
    row.pin("A", pin_x0, tracks_y[2] - half_pitch, pin_x1, tracks_y[5] + half_pitch)

    # sources to the rails
    row.rect("li1.drawing", offset + source_n.x0, 0, offset + source_n.x1, nmos_y + source_n.y1)
    row.rect("li1.drawing", offset + source_p.x0, pmos_y + source_p.y0,
             offset + source_p.x1, template.ROW_HEIGHT)

    # output column
    output_x1 = tracks[-1] + template.RAIL_LI1_HALF
    row.pin("Y", offset + drain_n.x0, nmos_y + drain_n.y0, output_x1, pmos_y + drain_p.y1)
    return row.component
