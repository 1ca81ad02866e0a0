# ----------------------------------------------------------------------------
# cpl.py: shared placement of the CPL exclusive-or cells
# ----------------------------------------------------------------------------

import dataclasses

from etchmargin import pcells, template
from etchmargin.errors import BuildError
from etchmargin.pcells import rule, snap

# ---- rule values -----------------------------------------------------------

CUT         = rule("licon.1")
CUT_SPACE   = rule("licon.2")
CUT_TO_GATE = rule("licon.11")
CUT_IN_DIFF = rule("licon.5")
STRAP       = rule("li.5")
LI_WIDTH    = rule("li.1")
LI_SPACE    = rule("li.3")
POLY_WIDTH  = rule("poly.1a")
POLY_SPACE  = rule("poly.2")
FIELD_POLY  = rule("poly.4")
ENDCAP      = rule("poly.8")
DIFF_SPACE  = rule("difftap.3")
PAD_SIDE    = rule("licon.8")
PAD_END     = rule("licon.8a")
MCON        = rule("ct.1")
M1_SIDE     = rule("m1.4")
M1_END      = rule("m1.5")
M1_SPACE    = rule("m1.2")

# ---- heights ---------------------------------------------------------------

NMOS_TOP    = template.NMOS_BAND[1]
PMOS_BOTTOM = template.PMOS_BAND[0]
PMOS_TOP    = template.PMOS_BAND[1]
LICON_Y     = template.GATE_LICON_Y
PAD_Y       = (snap(LICON_Y[0] - PAD_END), snap(LICON_Y[1] + PAD_END))
TIP         = snap(NMOS_TOP + ENDCAP)

# The b_t bridge runs above the tips of the b_n pass gates.
BRIDGE_Y    = (snap(TIP + POLY_SPACE), snap(TIP + POLY_SPACE + POLY_WIDTH))

# The a_t return runs on li1 under the NMOS straps, clear of the VGND rail.
UNDER_Y     = (snap(template.RAIL_LI1_HALF + LI_SPACE), snap(template.RAIL_LI1_HALF + LI_SPACE + LI_WIDTH))


class Layout:
    """A row cell drawn in um with the shapes the CPL cells repeat."""

    def __init__(self, spec):
        self.spec = spec
        self.width = snap(spec.sites * template.SITE_WIDTH)
        self.row = pcells.row(spec.name, spec.sites, "logic")
        self.tracks = template.li1_tracks(self.width)
        self.nmos = self.band("nfet_01v8")
        self.pmos = self.band("pfet_01v8")

        # met1 levels by the bottom edge of their mcon: N on the NMOS straps,
        # G on the gate contacts, P1 and P2 over the PMOS band
        p1 = self.pmos.rows[0]
        self.levels = {"N": self.nmos.rows[0], "G": LICON_Y[0], "P1": p1,
                       "P2": snap(p1 + MCON + 2 * M1_SIDE + M1_SPACE)}

        # b_n runs on a poly channel under the NMOS endcaps, because the
        # output column blocks li1 and met1. Its lower edge keeps half of
        # poly.2 from the row edge for the mirrored row below.
        top = snap(self.nmos.y0 - ENDCAP - POLY_SPACE)
        self.channel = (snap(top - POLY_WIDTH), top)
        if self.channel[0] < POLY_SPACE / 2 - 1e-9:
            raise BuildError(f"{spec.name}: no room for the poly channel under the NMOS band", spec.path)

    def device(self, name):
        for device in self.spec.devices:
            if device.name == name:
                return device
        raise BuildError(f"{self.spec.name}: no device {name}", self.spec.path)

    def band(self, kind, w=None, top=False):
        """Diffusion rows of a device kind, NMOS against the gate band."""
        widths = {device.w for device in self.spec.devices if device.type == kind}
        w = w if w is not None else max(widths)
        count = pcells.cut_count(w, CUT, CUT_SPACE, CUT_IN_DIFF)
        if kind == "nfet_01v8":
            y0 = snap(NMOS_TOP - w)
        else:
            y0 = snap(PMOS_TOP - w) if top else PMOS_BOTTOM
        return Band(y0, snap(y0 + w), pcells.cut_positions(y0, w, count, CUT, CUT_SPACE))

    # ---- shapes -------------------------------------------------------------

    def rect(self, layer, x0, y0, x1, y1):
        self.row.rect(layer, x0, y0, x1, y1)

    def poly(self, x0, y0, x1, y1):
        self.rect("poly.drawing", x0, y0, x1, y1)

    def li(self, x0, y0, x1, y1):
        self.rect("li1.drawing", x0, y0, x1, y1)

    def diffusion(self, band, x0, x1):
        self.rect("diff.drawing", x0, band.y0, x1, band.y1)

    def gate(self, x, y0, y1, length):
        self.poly(x, y0, x + length, y1)

    def terminal(self, band, x):
        """Cuts of one terminal and the li1 strap over them."""
        for row in band.rows:
            self.rect("licon1.drawing", x, row, x + CUT, row + CUT)
        y0, y1 = band.strap()
        self.li(x, y0, x + CUT, y1)

    def pad(self, x, reach=None):
        """Gate contact with its licon at x; the poly reaches out to x = reach."""
        self.rect("licon1.drawing", x, LICON_Y[0], x + CUT, LICON_Y[1])
        x0, x1 = snap(x - PAD_SIDE), snap(x + CUT + PAD_SIDE)
        if reach is not None:
            x0, x1 = min(x0, reach), max(x1, reach)
        self.poly(x0, PAD_Y[0], x1, PAD_Y[1])
        self.li(x, PAD_Y[0], x + CUT, PAD_Y[1])
        return x0, x1

    def via(self, x, level):
        y = self.levels[level]
        self.rect("mcon.drawing", x, y, x + MCON, y + MCON)

    def wire(self, level, *xs):
        """met1 along a level through mcon at each x."""
        for x in xs:
            self.via(x, level)
        y = self.levels[level]
        self.rect("met1.drawing", min(xs) - M1_END, y - M1_SIDE, max(xs) + MCON + M1_END, y + MCON + M1_SIDE)

    def to_ground(self, x, y0):
        self.li(x, 0, x + CUT, y0)

    def to_power(self, x, y1):
        self.li(x, y1, x + CUT, template.ROW_HEIGHT)

    def on_track(self, x0, x1):
        """The track whose landing needs the least li1 added to x0..x1."""
        half = MCON / 2
        return min(self.tracks, key=lambda track: max(0.0, x0 - (track - half)) + max(0.0, track + half - x1))

    def over_track(self, x):
        """A contact column at x widened over the landing of its track: (track, x0, x1)."""
        track = self.on_track(x, x + CUT)
        return track, min(x, snap(track - MCON / 2)), max(snap(x + CUT), snap(track + MCON / 2))


def between_tracks(y):
    """y span of an li1 bar centred between the landings of the two met1 tracks around y."""
    half = MCON / 2
    below = max(track for track in template.met1_tracks() if track + half <= y + 1e-9)
    y0 = snap(below + half + (template.MET1_TRACK_PITCH - MCON - LI_WIDTH) / 2)
    return y0, snap(y0 + LI_WIDTH)


@dataclasses.dataclass
class Band:
    y0:   float
    y1:   float
    rows: list

    def strap(self):
        """y span of the li1 strap over a terminal's cuts."""
        return snap(self.rows[0] - STRAP), snap(self.rows[-1] + CUT + STRAP)


# ---- input pin on the left edge --------------------------------------------

def left_input(layout, name):
    """Pin on the first track with its gate licon under it; the licon's x."""
    track = layout.tracks[0]
    licon_x0 = max(snap(track - CUT / 2), snap(POLY_SPACE / 2 + PAD_SIDE))
    pin_x0 = min(licon_x0, snap(track - MCON / 2))
    pin_x1 = max(snap(licon_x0 + CUT), snap(track + MCON / 2))
    met1 = template.met1_tracks()
    half = template.MET1_TRACK_PITCH / 2
    layout.row.pin(name, pin_x0, met1[2] - half, pin_x1, met1[5] + half)
    return licon_x0, pin_x1


def right_input(layout, name):
    """Mirror of left_input on the last track; the licon's x and the pin's left edge."""
    track = layout.tracks[-1]
    licon_x1 = min(snap(track + CUT / 2), snap(layout.width - POLY_SPACE / 2 - PAD_SIDE))
    pin_x0 = min(snap(licon_x1 - CUT), snap(track - MCON / 2))
    pin_x1 = max(licon_x1, snap(track + MCON / 2))
    met1 = template.met1_tracks()
    half = template.MET1_TRACK_PITCH / 2
    layout.row.pin(name, pin_x0, met1[2] - half, pin_x1, met1[5] + half)
    return snap(licon_x1 - CUT), pin_x0


# ---- latch ------------------------------------------------------------------

def latch(layout, drain_q, device="MPL0"):
    """Cross-coupled PMOS pair q |p| VPWR |q| p against the top of the PMOS band.

    The left drain is at drain_q. Its riser drops to the gate-contact level,
    the contact of the first gate drops to the NMOS level and the right drain
    runs from the NMOS level up. Returns the two contacts, the right drain
    and the diffusion's end.
    """
    band = layout.band("pfet_01v8", layout.device(device).w, top=True)
    length = layout.device(device).l
    pitch = snap(CUT_TO_GATE + CUT + CUT_TO_GATE)
    strap_n = layout.nmos.strap()

    gate_1 = snap(drain_q + CUT + CUT_TO_GATE)
    licon_1 = snap(drain_q + CUT + LI_SPACE)
    pad_1 = layout.pad(licon_1)
    gate_2 = snap(max(gate_1 + length + pitch, pad_1[1] + POLY_SPACE))
    licon_2 = snap(max(gate_2, pad_1[1] + POLY_SPACE) + PAD_SIDE)
    layout.pad(licon_2)
    drain_p = snap(max(gate_2 + length + CUT_TO_GATE, licon_2 + CUT + LI_SPACE))
    source = snap(gate_1 + length + CUT_TO_GATE)
    end = snap(drain_p + CUT + CUT_IN_DIFF)
    layout.diffusion(band, snap(drain_q - CUT_IN_DIFF), end)
    strap = band.strap()
    for x in (drain_q, source, drain_p):
        layout.terminal(band, x)
    layout.to_power(source, strap[1])
    for x in (gate_1, gate_2):
        layout.gate(x, PAD_Y[0], snap(band.y1 + ENDCAP), length)

    layout.li(drain_q, PAD_Y[0], drain_q + CUT, strap[1])
    layout.li(licon_1, strap_n[0], licon_1 + CUT, PAD_Y[1])
    layout.li(drain_p, strap_n[0], drain_p + CUT, strap[1])
    return dict(licon_1=licon_1, licon_2=licon_2, drain_p=drain_p, end=end)


# ---- exclusive-or core ------------------------------------------------------

def core(layout, output, wide=False):
    """Pin A, A buffers, pass pairs, latch and output stage; the places the rest joins to.

    With wide set, the output terminal also holds an a_n gate contact whose
    poly can run on right under the output column.
    """
    nmos, pmos = layout.nmos, layout.pmos
    length = layout.device("MNA0").l
    pitch = snap(CUT_TO_GATE + CUT + CUT_TO_GATE)

    # input pin and first column
    licon_a, pin_x1 = left_input(layout, "A")
    drain_an = snap(pin_x1 + LI_SPACE)
    start = snap(drain_an - CUT_IN_DIFF)
    gate_a = snap(drain_an + CUT + CUT_TO_GATE)

    # A gate whose contact sits on its left, clear of the li1 rising from
    # the terminal on its right, is set this far from the gate before it.
    beside = max(pitch, snap(POLY_SPACE + PAD_SIDE + CUT + LI_SPACE - CUT_TO_GATE - length))
    gate_an = snap(gate_a + length + beside)
    source_a = snap(gate_a + length + CUT_TO_GATE)
    drain_at = snap(gate_an + length + CUT_TO_GATE)

    # pass pairs: a_t |b_n| x_p |b_t| a_n |b_n| x_q |b_t| a_t
    gates = [snap(drain_at + CUT + CUT_TO_GATE)]
    gates.append(snap(gates[0] + length + beside))
    gates.append(snap(gates[1] + length + pitch))
    gates.append(snap(gates[2] + length + pitch))
    passes = [snap(x + length + CUT_TO_GATE) for x in gates]
    pass_xp, pass_an, pass_xq, pass_at = passes
    end_pass = snap(pass_at + CUT + CUT_IN_DIFF)

    # NMOS and PMOS of the A buffers and pass pairs
    layout.diffusion(nmos, start, end_pass)
    layout.diffusion(pmos, start, snap(drain_at + CUT + CUT_IN_DIFF))
    for x in (drain_an, source_a, drain_at, *passes):
        layout.terminal(nmos, x)
    for x in (drain_an, source_a, drain_at):
        layout.terminal(pmos, x)
    strap_n, strap_p = nmos.strap(), pmos.strap()
    layout.to_ground(source_a, strap_n[0])
    layout.to_power(source_a, strap_p[1])

    # gate columns
    low, high = snap(nmos.y0 - ENDCAP), snap(pmos.y1 + ENDCAP)
    layout.gate(gate_a, low, high, length)
    layout.gate(gate_an, low, high, length)
    layout.pad(licon_a, reach=snap(gate_a + length))
    licon_an = snap(drain_at - LI_SPACE - CUT)
    layout.pad(licon_an)

    # a_n drain to its gate contact, a_t drain to the far a_t terminal
    layout.li(drain_an, strap_n[0], drain_an + CUT, strap_p[1])
    layout.li(drain_an, PAD_Y[0], licon_an + CUT, PAD_Y[1])
    layout.li(drain_at, UNDER_Y[0], drain_at + CUT, strap_p[1])
    layout.li(pass_at, UNDER_Y[0], pass_at + CUT, strap_n[1])
    layout.li(drain_at, UNDER_Y[0], pass_at + CUT, UNDER_Y[1])

    # b_n gates hang from the channel; b_t gates share a bridge and one contact
    gate_bn1, gate_bt1, gate_bn2, gate_bt2 = gates
    layout.gate(gate_bn1, layout.channel[0], TIP, length)
    layout.gate(gate_bn2, layout.channel[0], TIP, length)
    layout.gate(gate_bt1, low, BRIDGE_Y[1], length)
    layout.gate(gate_bt2, low, BRIDGE_Y[1], length)
    layout.poly(gate_bt1, BRIDGE_Y[0], gate_bt2 + length, BRIDGE_Y[1])
    licon_bt = snap(pass_an - LI_SPACE - CUT)
    layout.pad(licon_bt)
    layout.li(licon_bt, PAD_Y[0], licon_bt + CUT, snap(layout.levels["P1"] + MCON))

    # a_n and x_q rise from the pass terminals to the gate-contact level
    for x in (pass_an, pass_xq):
        layout.li(x, strap_n[0], x + CUT, PAD_Y[1])
    layout.wire("G", drain_an, licon_an, pass_an)

    # latch: x_q |x_p| VPWR |x_q| x_p, with the x_p drop of its first gate
    # clear of the last pass terminal
    drain_q = snap(max(pass_xq + CUT + LI_SPACE, pass_at,
                       gate_bt2 + length + POLY_SPACE - CUT - CUT_TO_GATE))
    pair = latch(layout, drain_q)
    licon_l2, drain_p, end_latch = pair["licon_2"], pair["drain_p"], pair["end"]
    layout.wire("N", pass_xp, pair["licon_1"], drain_p)

    # output stage: b_t |b_n| src |x_q| X
    first = snap(max(end_latch + DIFF_SPACE, drain_p + CUT + LI_SPACE - CUT_IN_DIFF))
    drain_bt = snap(first + CUT_IN_DIFF)
    gate_bn = snap(drain_bt + CUT + CUT_TO_GATE)
    source_o = snap(gate_bn + length + CUT_TO_GATE)
    gate_xq = snap(gate_bn + length + beside)
    licon_xq = snap(gate_xq + length + CUT_TO_GATE - LI_SPACE - CUT)
    if wide:
        # The a_n wire ends on the contact's riser. The output column is set
        # far enough right that the router's via on the output track still
        # keeps met1 spacing from that wire end.
        licon_arm = snap(gate_xq + length + POLY_SPACE + PAD_SIDE)
        landing = MCON / 2 + M1_END
        drain_x = snap(max(licon_arm + CUT + LI_SPACE,
                           licon_arm + MCON + M1_END + M1_SPACE + landing - CUT / 2))
    else:
        drain_x = snap(gate_xq + length + CUT_TO_GATE)
    end_out = snap(drain_x + CUT + CUT_IN_DIFF)
    layout.diffusion(nmos, first, end_out)
    layout.diffusion(pmos, first, end_out)
    for x in (drain_bt, source_o, drain_x):
        layout.terminal(nmos, x)
        layout.terminal(pmos, x)
    layout.to_ground(source_o, strap_n[0])
    layout.to_power(source_o, strap_p[1])
    layout.gate(gate_bn, layout.channel[0], high, length)
    layout.gate(gate_xq, low, high, length)
    layout.pad(licon_xq)
    layout.li(drain_bt, strap_n[0], drain_bt + CUT, strap_p[1])
    layout.wire("G", pass_xq, drain_q, licon_l2, licon_xq)
    layout.wire("P1", licon_bt, drain_bt)

    # output column, with a second NMOS cut where the terminal is wide
    # Each contact reaches over the track it covers and the bar to the
    # second cut runs between two met1 tracks, because every track crossing
    # of the pin must hold a whole landing or stay clear of it.
    if wide:
        near = snap(gate_xq + length + CUT_TO_GATE)
        layout.terminal(nmos, near)
        _, column_x0, column_x1 = layout.over_track(near)
        layout.li(column_x0, strap_n[0], column_x1, strap_n[1])
        bar = between_tracks(strap_n[0])
        layout.li(near, bar[0], drain_x + CUT, bar[1])
    track, pin_x0, pin_x1 = layout.over_track(drain_x)
    contact = licon_arm if wide else licon_xq
    if pin_x0 < contact + CUT + LI_SPACE - 1e-9:
        # The contact on the left leaves no room for the column on the track
        # in the gate contact band, so the column steps right of it there.
        step = snap(track + MCON / 2 + template.GRID)
        pin_x1 = max(pin_x1, snap(step + LI_WIDTH))
        layout.li(pin_x0, strap_n[0], pin_x1, strap_n[1])
        layout.li(step, strap_n[1], pin_x1, strap_p[0])
        layout.row.pin(output, pin_x0, strap_p[0], pin_x1, strap_p[1])
    else:
        layout.row.pin(output, pin_x0, strap_n[0], pin_x1, strap_p[1])

    places = dict(channel_x0=gate_bn1, end=end_out, poly_x1=snap(gate_xq + length),
                  li_x1=max(pin_x1, snap(drain_x + CUT)), drain_an=drain_an)
    if wide:
        places.update(arm=layout.pad(licon_arm), licon_arm=licon_arm)
    return places


# ---- B input on the right edge ----------------------------------------------

def input_b(layout, places):
    """b_n contact and its drop to the channel, then the B inverter and pin B."""
    nmos, pmos = layout.nmos, layout.pmos
    length = layout.device("MNB0").l
    strap_n, strap_p = nmos.strap(), pmos.strap()

    # inverter against pin B: b_n |B| src
    licon_b, pin_x0 = right_input(layout, "B")
    source = snap(pin_x0 - LI_SPACE - CUT)
    gate_b = snap(source - CUT_TO_GATE - length)
    drain = snap(gate_b - CUT_TO_GATE - CUT)
    start = snap(drain - CUT_IN_DIFF)

    # b_n contact, with its poly dropping to the channel between the diffusions
    licon = snap(max(places["li_x1"] + LI_SPACE, places["poly_x1"] + POLY_SPACE + PAD_SIDE))
    drop = snap(max(licon - PAD_SIDE, places["end"] + FIELD_POLY))
    earliest = snap(max(drop + POLY_WIDTH + FIELD_POLY, places["end"] + DIFF_SPACE))
    if start < earliest - 1e-9:
        need = snap(layout.width + earliest - start)
        raise BuildError(f"{layout.spec.name}: B input does not fit, the cell needs {need:.3f} um", layout.spec.path)
    layout.pad(licon, reach=snap(drop + POLY_WIDTH))
    layout.poly(drop, layout.channel[0], drop + POLY_WIDTH, PAD_Y[1])
    layout.poly(places["channel_x0"], layout.channel[0], drop + POLY_WIDTH, layout.channel[1])

    # B inverter
    end = snap(source + CUT + CUT_IN_DIFF)
    layout.diffusion(nmos, start, end)
    layout.diffusion(pmos, start, end)
    for x in (drain, source):
        layout.terminal(nmos, x)
        layout.terminal(pmos, x)
    layout.to_ground(source, strap_n[0])
    layout.to_power(source, strap_p[1])
    layout.gate(gate_b, snap(nmos.y0 - ENDCAP), snap(pmos.y1 + ENDCAP), length)
    layout.pad(licon_b, reach=gate_b)
    layout.li(drain, strap_n[0], drain + CUT, strap_p[1])
    layout.li(licon, PAD_Y[0], drain + CUT, PAD_Y[1])
