# ----------------------------------------------------------------------------
# layout.py: etm_fa_1 placement and routes
# ----------------------------------------------------------------------------

from etchmargin import cpl, template
from etchmargin.cpl import (BRIDGE_Y, CUT, CUT_IN_DIFF, CUT_TO_GATE, DIFF_SPACE, ENDCAP, LI_SPACE, M1_END,
                            M1_SIDE, M1_SPACE, MCON, PAD_SIDE, PAD_Y, POLY_SPACE, TIP, UNDER_Y)
from etchmargin.errors import BuildError
from etchmargin.pcells import snap

# ---- met1 levels -----------------------------------------------------------

# Six levels by the lower edge of their mcon. Routes that cross a signal
# pin use L1 and L4 to L6 only, so that the pin's landings at y = 0.925 and
# 1.295 stay free for the router. L1 keeps exactly the kit's m1.2 from a
# via at 0.925.
LEVELS = {"L1": 0.44, "L2": 0.84, "L3": 1.38, "L4": 1.78, "L5": 2.18, "L6": 2.65}

PITCH = snap(CUT_TO_GATE + CUT + CUT_TO_GATE)


def top(level):
    return snap(LEVELS[level] + MCON)


class Adder(cpl.Layout):
    """The CPL row cell with six met1 levels and the adder's own shapes."""

    def __init__(self, spec):
        super().__init__(spec)
        self.levels = dict(LEVELS)
        self.length = self.device("MNA0").l
        self.strap_n, self.strap_p = self.nmos.strap(), self.pmos.strap()
        self.low = snap(self.nmos.y0 - ENDCAP)
        self.high = snap(self.pmos.y1 + ENDCAP)

        # gate spacing where a contact sits beside the second gate
        self.beside = snap(max(PITCH, POLY_SPACE + PAD_SIDE + CUT + LI_SPACE - CUT_TO_GATE - self.length))

    def track_from(self, x, name):
        """The first track whose landing starts at x or later."""
        tracks = [track for track in self.tracks if track - MCON / 2 >= x - 1e-9]
        if not tracks:
            raise BuildError(f"{self.spec.name}: no track right of {name} at x = {x}", self.spec.path)
        return tracks[0]

    def run(self, level, x0, x1):
        """met1 along a level between the mcon columns at x0 and x1, with no mcon."""
        y = LEVELS[level]
        self.rect("met1.drawing", min(x0, x1) - M1_END, y - M1_SIDE, max(x0, x1) + MCON + M1_END, y + MCON + M1_SIDE)

    def jog(self, x, lower, upper):
        """met1 from one level to another around the mcon column at x."""
        self.rect("met1.drawing", x - M1_END, LEVELS[lower] - M1_SIDE, x + MCON + M1_END, top(upper) + M1_SIDE)

    def pad_left(self, gate):
        """Contact beside a gate, over the terminal on its left; the licon's x."""
        licon = snap(gate + self.length + CUT_TO_GATE - LI_SPACE - CUT)
        self.pad(licon, reach=snap(gate + self.length))
        return licon

    def pad_right(self, gate):
        """Contact beside a gate, over the terminal on its right; the licon's x."""
        licon = snap(gate - CUT_TO_GATE + LI_SPACE)
        self.pad(licon, reach=gate)
        return licon

    def input_pin(self, name, licon, gate, track):
        """Pin from its gate contact at x = licon to a whole landing on the track."""
        pad = self.pad(licon, reach=gate)
        pin_x1 = max(snap(licon + CUT), snap(track + MCON / 2))
        met1 = template.met1_tracks()
        half = template.MET1_TRACK_PITCH / 2
        self.row.pin(name, licon, met1[2] - half, pin_x1, met1[5] + half)
        return pin_x1, pad[1]

    def inverter(self, name, end, li_x1):
        """VGND |in| out after a diffusion ending at end and li1 ending at li_x1.

        The gate contact sits over the source. The output column is widened
        rightward over a track for its whole height, so that the landings
        below the L4 to L6 routes stay reachable. Returns the contact's x,
        the diffusion's end and the pin's right edge.
        """
        gate = snap(max(end + DIFF_SPACE + CUT_IN_DIFF + CUT + CUT_TO_GATE, li_x1 + LI_SPACE + CUT + CUT_TO_GATE))

        # A landing that the output column would only partly cover moves the
        # inverter right of it, because the router's cut there would stick out
        # of the pin.
        drain = snap(gate + self.length + CUT_TO_GATE)
        for track in self.tracks:
            if track - MCON / 2 < drain - 1e-9 and drain < track + MCON / 2 + 1e-9:
                gate = snap(gate + track + MCON / 2 + template.GRID - drain)
        source = snap(gate - CUT_TO_GATE - CUT)
        drain = snap(gate + self.length + CUT_TO_GATE)
        end = snap(drain + CUT + CUT_IN_DIFF)
        self.diffusion(self.nmos, snap(source - CUT_IN_DIFF), end)
        self.diffusion(self.pmos, snap(source - CUT_IN_DIFF), end)
        for x in (source, drain):
            self.terminal(self.nmos, x)
            self.terminal(self.pmos, x)
        self.to_ground(source, self.strap_n[0])
        self.to_power(source, self.strap_p[1])
        self.gate(gate, self.low, self.high, self.length)
        licon = self.pad_left(gate)

        self.li(drain, self.strap_n[0], drain + CUT, self.strap_p[1])
        pin_x1 = max(snap(drain + CUT), snap(self.track_from(drain, name) + MCON / 2))
        self.row.pin(name, drain, self.strap_n[0], pin_x1, self.strap_p[1])
        return licon, end, pin_x1

    def buffers(self, end, li_x1, channel_x0):
        """t |n| VGND |in| n: both buffers of an input after a diffusion ending at end.

        The n column runs down to the channel from channel_x0 and carries its
        contact in line. The t riser is set left of its terminal, clear of
        that contact. Returns the places the routes join to.
        """
        length = self.length
        strap_n, strap_p = self.strap_n, self.strap_p
        offset = snap(CUT + CUT_TO_GATE + length / 2 - CUT / 2 - LI_SPACE - CUT)
        drain_t = snap(max(end + DIFF_SPACE + CUT_IN_DIFF, li_x1 + LI_SPACE - offset))
        gate_n = snap(drain_t + CUT + CUT_TO_GATE)
        licon_n = snap(gate_n + length / 2 - CUT / 2)
        riser_t = snap(licon_n - LI_SPACE - CUT)
        source = snap(gate_n + length + CUT_TO_GATE)
        gate_in = snap(max(source + CUT + CUT_TO_GATE, licon_n + CUT + PAD_SIDE + POLY_SPACE))
        drain_n = snap(gate_in + length + CUT_TO_GATE)
        start, end = snap(drain_t - CUT_IN_DIFF), snap(drain_n + CUT + CUT_IN_DIFF)

        self.diffusion(self.nmos, start, end)
        self.diffusion(self.pmos, start, end)
        for x in (drain_t, source, drain_n):
            self.terminal(self.nmos, x)
            self.terminal(self.pmos, x)
        self.to_ground(source, strap_n[0])
        self.to_power(source, strap_p[1])

        self.gate(gate_n, self.channel[0], self.high, length)
        self.poly(channel_x0, self.channel[0], gate_n + length, self.channel[1])
        self.pad(licon_n)
        self.li(licon_n, PAD_Y[0], drain_n + CUT, PAD_Y[1])
        self.li(drain_n, strap_n[0], drain_n + CUT, strap_p[1])
        self.li(riser_t, strap_n[0], drain_t + CUT, strap_n[1])
        self.li(riser_t, strap_n[0], riser_t + CUT, strap_p[1])
        self.li(riser_t, strap_p[0], drain_t + CUT, strap_p[1])
        self.gate(gate_in, self.low, self.high, length)
        return dict(riser_t=riser_t, drain_n=drain_n, gate_in=gate_in, licon_in=snap(drain_n + CUT + LI_SPACE))


# ---- A input and x pass pairs ----------------------------------------------

def first_level(adder):
    """Pin A, the A buffers and a_t |b_n| x_p |b_t| a_n |b_n| x_q |b_t| a_t."""
    length = adder.length
    strap_n, strap_p = adder.strap_n, adder.strap_p

    # columns
    licon_a, pin_x1 = cpl.left_input(adder, "A")
    drain_an = snap(pin_x1 + LI_SPACE)
    start = snap(drain_an - CUT_IN_DIFF)
    gate_a = snap(drain_an + CUT + CUT_TO_GATE)
    gate_an = snap(gate_a + length + adder.beside)
    source_a = snap(gate_a + length + CUT_TO_GATE)
    drain_at = snap(gate_an + length + CUT_TO_GATE)
    gates = [snap(drain_at + CUT + CUT_TO_GATE + index * (length + PITCH)) for index in range(4)]
    pass_xp, pass_an, pass_xq, pass_at = (snap(x + length + CUT_TO_GATE) for x in gates)
    gate_bn1, gate_bt1, gate_bn2, gate_bt2 = gates

    # devices
    adder.diffusion(adder.nmos, start, snap(pass_at + CUT + CUT_IN_DIFF))
    adder.diffusion(adder.pmos, start, snap(drain_at + CUT + CUT_IN_DIFF))
    for x in (drain_an, source_a, drain_at, pass_xp, pass_an, pass_xq, pass_at):
        adder.terminal(adder.nmos, x)
    for x in (drain_an, source_a, drain_at):
        adder.terminal(adder.pmos, x)
    adder.to_ground(source_a, strap_n[0])
    adder.to_power(source_a, strap_p[1])

    # A buffers
    adder.gate(gate_a, adder.low, adder.high, length)
    adder.gate(gate_an, adder.low, adder.high, length)
    adder.pad(licon_a, reach=snap(gate_a + length))
    licon_an = snap(drain_at - LI_SPACE - CUT)
    adder.pad(licon_an)
    adder.li(drain_an, strap_n[0], drain_an + CUT, strap_p[1])
    adder.li(drain_an, PAD_Y[0], licon_an + CUT, PAD_Y[1])
    adder.li(drain_at, UNDER_Y[0], drain_at + CUT, strap_p[1])
    adder.li(pass_at, UNDER_Y[0], pass_at + CUT, strap_n[1])
    adder.li(drain_at, UNDER_Y[0], pass_at + CUT, UNDER_Y[1])

    # b_n gates hang from the channel, b_t gates share a bridge whose
    # contact sits over the last a_t terminal
    adder.gate(gate_bn1, adder.channel[0], TIP, length)
    adder.gate(gate_bn2, adder.channel[0], TIP, length)
    adder.gate(gate_bt1, adder.low, BRIDGE_Y[1], length)
    adder.gate(gate_bt2, adder.low, BRIDGE_Y[1], length)
    adder.poly(gate_bt1, BRIDGE_Y[0], gate_bt2 + length, BRIDGE_Y[1])
    licon_bt = adder.pad_right(gate_bt2)
    adder.li(licon_bt, PAD_Y[0], licon_bt + CUT, top("L3"))
    adder.li(pass_xq, strap_n[0], pass_xq + CUT, top("L6"))
    adder.wire("L3", drain_an, licon_an, pass_an)

    # a_n rises to L4 and a_t drops to L1 for the carry multiplexer; x_p
    # rises to L5 for the latch and the second level
    adder.li(pass_an, strap_n[0], pass_an + CUT, top("L4"))
    adder.li(pass_xp, strap_n[0], pass_xp + CUT, top("L5"))
    adder.via(pass_at, "L1")
    return dict(licon_bt=licon_bt, channel_x0=gate_bn1, x_p=pass_xp, x_q=pass_xq, a_n=pass_an, a_t=pass_at,
                li_x1=snap(pass_at + CUT), end=snap(pass_at + CUT + CUT_IN_DIFF))


# ---- B input ---------------------------------------------------------------

def b_input(adder, places):
    """b_t |b_n| VGND |B| b_n and pin B on the next track; B drives pass gates only."""
    buffers = adder.buffers(places["end"], places["li_x1"], places["channel_x0"])
    track = adder.track_from(buffers["licon_in"], "B")
    pin_x1, pad_x1 = adder.input_pin("B", buffers["licon_in"], buffers["gate_in"], track)

    # b_t back to the bridge contact on L3
    adder.wire("L3", places["licon_bt"], buffers["riser_t"])
    return dict(pin_x1=pin_x1, pad_x1=pad_x1, track_b=track)


# ---- carry multiplexer -----------------------------------------------------

def carry(adder, places):
    """a_t |x_q| k_p |x_p| c_t under the x latch, a_n |x_q| k_q |x_p| c_n, the k latch and COUT."""
    length = adder.length
    strap_n = adder.strap_n
    band = adder.band("pfet_01v8", adder.device("MPX0").w, top=True)
    strap_l = band.strap()

    # columns; the a_n drop sits right of pin B, and the x_q contact left of
    # its gate, over the a_t terminal. The a_t climb keeps m1.2 from a
    # router's via on pin B's track.
    drop_an = snap(places["pin_x1"] + LI_SPACE)
    gate_q1 = snap(max(places["pad_x1"] + POLY_SPACE + PAD_SIDE + CUT + LI_SPACE - CUT_TO_GATE - length,
                       places["track_b"] + MCON / 2 + 2 * M1_END + M1_SPACE + CUT + CUT_TO_GATE,
                       drop_an + MCON + 2 * M1_END + M1_SPACE + LI_SPACE + CUT - CUT_TO_GATE - length))
    drain_bt = snap(gate_q1 - CUT_TO_GATE - CUT)
    drain_kp = snap(gate_q1 + length + CUT_TO_GATE)
    gate_p1 = snap(drain_kp + CUT + CUT_TO_GATE)
    drain_ct = snap(gate_p1 + length + CUT_TO_GATE)
    end_p = snap(drain_ct + CUT + CUT_IN_DIFF)
    drain_bn = snap(end_p + DIFF_SPACE + CUT_IN_DIFF)
    gate_q2 = snap(drain_bn + CUT + CUT_TO_GATE)
    drain_kq = snap(gate_q2 + length + CUT_TO_GATE)
    gate_p2 = snap(drain_kq + CUT + CUT_TO_GATE)
    drain_cn = snap(gate_p2 + length + CUT_TO_GATE)

    adder.diffusion(adder.nmos, snap(drain_bt - CUT_IN_DIFF), end_p)
    adder.diffusion(adder.nmos, snap(drain_bn - CUT_IN_DIFF), snap(drain_cn + CUT + CUT_IN_DIFF))
    for x in (drain_bt, drain_kp, drain_ct, drain_bn, drain_kq, drain_cn):
        adder.terminal(adder.nmos, x)

    # x latch over the first pair, on its gate columns: x_p |x_q| VPWR |x_p| x_q
    adder.diffusion(band, snap(drain_bt - CUT_IN_DIFF), end_p)
    for x in (drain_bt, drain_kp, drain_ct):
        adder.terminal(band, x)
    adder.to_power(drain_kp, strap_l[1])
    adder.li(drain_bt, LEVELS["L5"], drain_bt + CUT, strap_l[1])
    adder.li(drain_ct, LEVELS["L4"], drain_ct + CUT, strap_l[1])

    # x_q gates hang from the channel and x_p gates share a bridge; the
    # first of each runs on up as a latch gate
    latch_top = snap(band.y1 + ENDCAP)
    adder.gate(gate_q1, adder.channel[0], latch_top, length)
    adder.gate(gate_q2, adder.channel[0], TIP, length)
    adder.poly(gate_q1, adder.channel[0], gate_q2 + length, adder.channel[1])
    adder.gate(gate_p1, adder.low, latch_top, length)
    adder.gate(gate_p2, adder.low, BRIDGE_Y[1], length)
    adder.poly(gate_p1, BRIDGE_Y[0], gate_p2 + length, BRIDGE_Y[1])
    licon_xq = adder.pad_left(gate_q1)
    licon_xp = adder.pad_right(gate_p2)
    adder.li(licon_xq, PAD_Y[0], licon_xq + CUT, top("L4"))
    adder.li(licon_xp, PAD_Y[0], licon_xp + CUT, top("L5"))
    adder.wire("L4", licon_xq, drain_ct)

    # a_t arrives on L1 and climbs to L2 over its terminal
    adder.run("L1", places["a_t"], drain_bt)
    adder.jog(drain_bt, "L1", "L2")
    adder.via(drain_bt, "L2")

    # a_n crosses pin B on L4, drops right of it and runs under the row
    adder.li(drop_an, UNDER_Y[0], drop_an + CUT, top("L4"))
    adder.wire("L4", places["a_n"], drop_an)
    adder.li(drop_an, UNDER_Y[0], drain_bn + CUT, UNDER_Y[1])
    adder.li(drain_bn, UNDER_Y[0], drain_bn + CUT, strap_n[1])

    # c_t rises to L3 under the x_q drop and steps up to L4 beside it
    adder.li(drain_ct, strap_n[0], drain_ct + CUT, top("L3"))
    step = snap(drain_ct + CUT + 2 * M1_END + M1_SPACE)
    adder.via(drain_ct, "L3")
    adder.run("L3", drain_ct, step)
    adder.jog(step, "L3", "L4")

    # k_q rises, c_n drops to L1
    adder.li(drain_kq, strap_n[0], drain_kq + CUT, PAD_Y[1])
    adder.li(drain_cn, LEVELS["L1"], drain_cn + CUT, strap_n[1])

    # k latch, with its left drain clear of the x_p riser, and COUT
    drain_q = snap(licon_xp + CUT + LI_SPACE)
    latch = cpl.latch(adder, drain_q, "MPK0")
    adder.wire("L2", drain_kp, latch["licon_1"], latch["drain_p"])
    licon_k, end, pin_x1 = adder.inverter("COUT", latch["end"], snap(latch["drain_p"] + CUT))
    adder.wire("L3", drain_kq, drain_q, latch["licon_2"], licon_k)
    return dict(x_q=drain_ct, x_p=licon_xp, x_p_latch=drain_bt, c_t=step, c_n=drain_cn, end=end, li_x1=pin_x1)


# ---- s pass pairs, SUM and CIN ---------------------------------------------

def second_level(adder, places):
    """x_p |c_n| s_p |c_t| x_q |c_n| s_q |c_t| x_p, the s latch, SUM, the C buffers and pin CIN."""
    length = adder.length
    strap_n = adder.strap_n

    # columns
    drain_xp = snap(max(places["li_x1"] + LI_SPACE, places["end"] + DIFF_SPACE + CUT_IN_DIFF))
    gates = [snap(drain_xp + CUT + CUT_TO_GATE)]
    gates.append(snap(gates[0] + length + adder.beside))
    gates.append(snap(gates[1] + length + PITCH))
    gates.append(snap(gates[2] + length + PITCH))
    pass_sp, pass_xq, pass_sq, pass_xp = (snap(x + length + CUT_TO_GATE) for x in gates)
    gate_cn1, gate_ct1, gate_cn2, gate_ct2 = gates
    adder.diffusion(adder.nmos, snap(drain_xp - CUT_IN_DIFF), snap(pass_xp + CUT + CUT_IN_DIFF))
    for x in (drain_xp, pass_sp, pass_xq, pass_sq, pass_xp):
        adder.terminal(adder.nmos, x)

    # x_p at both ends joined under the row, x_q in the middle
    adder.li(drain_xp, UNDER_Y[0], drain_xp + CUT, top("L5"))
    adder.li(pass_xp, UNDER_Y[0], pass_xp + CUT, strap_n[1])
    adder.li(drain_xp, UNDER_Y[0], pass_xp + CUT, UNDER_Y[1])
    adder.li(pass_xq, strap_n[0], pass_xq + CUT, top("L6"))
    adder.wire("L5", places["x_p_from"], places["x_p_latch"], places["x_p"], drain_xp)
    adder.wire("L6", places["x_q_from"], places["x_q"], pass_xq)

    # c_n gates hang from the channel, c_t gates share a bridge
    adder.gate(gate_cn1, adder.channel[0], TIP, length)
    adder.gate(gate_cn2, adder.channel[0], TIP, length)
    adder.gate(gate_ct1, adder.low, BRIDGE_Y[1], length)
    adder.gate(gate_ct2, adder.low, BRIDGE_Y[1], length)
    adder.poly(gate_ct1, BRIDGE_Y[0], gate_ct2 + length, BRIDGE_Y[1])
    licon_ct = snap(pass_xq - LI_SPACE - CUT)
    adder.pad(licon_ct)
    adder.li(licon_ct, PAD_Y[0], licon_ct + CUT, top("L4"))
    adder.li(pass_sq, strap_n[0], pass_sq + CUT, PAD_Y[1])

    # s latch: s_p on L2, s_q on L3 to the SUM contact
    drain_q = snap(max(pass_sq + CUT + LI_SPACE, pass_xp, gate_ct2 + length + POLY_SPACE - CUT - CUT_TO_GATE))
    latch = cpl.latch(adder, drain_q, "MPS0")
    adder.wire("L2", pass_sp, latch["licon_1"], latch["drain_p"])
    licon_s, end, pin_x1 = adder.inverter("SUM", latch["end"], snap(latch["drain_p"] + CUT))
    adder.wire("L3", pass_sq, drain_q, latch["licon_2"], licon_s)

    # C buffers and pin CIN on the last track
    buffers = adder.buffers(end, pin_x1, gate_cn1)
    track = adder.tracks[-1]
    edge = snap(adder.width - POLY_SPACE / 2 - PAD_SIDE - CUT)
    if buffers["licon_in"] > min(track - MCON / 2, edge) + 1e-9:
        need = snap(adder.width + buffers["licon_in"] - min(track - MCON / 2, edge))
        raise BuildError(f"{adder.spec.name}: CIN does not fit, the cell needs {need:.3f} um", adder.spec.path)
    adder.input_pin("CIN", buffers["licon_in"], buffers["gate_in"], track)

    # c_t on L4 from the multiplexer through the bridge contact, c_n back on L1
    riser_ct, drain_cn = buffers["riser_t"], buffers["drain_n"]
    for x in (licon_ct, riser_ct):
        adder.via(x, "L4")
    adder.run("L4", places["c_t"], riser_ct)
    adder.li(drain_cn, LEVELS["L1"], drain_cn + CUT, strap_n[0])
    adder.via(drain_cn, "L1")
    adder.run("L1", places["c_n"], drain_cn)
    adder.via(places["c_n"], "L1")


def draw(spec):
    adder = Adder(spec)
    places = first_level(adder)
    places.update(b_input(adder, places))
    carried = carry(adder, places)
    second_level(adder, dict(carried, x_p_from=places["x_p"], x_q_from=places["x_q"]))
    return adder.row.component
