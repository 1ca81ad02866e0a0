# ----------------------------------------------------------------------------
# layout.py: etm_ha_1 placement and routes
# ----------------------------------------------------------------------------

from etchmargin import cpl
from etchmargin.cpl import CUT, CUT_IN_DIFF, CUT_TO_GATE, DIFF_SPACE, LI_SPACE, MCON, PAD_Y
from etchmargin.pcells import snap


def draw(spec):
    layout = cpl.Layout(spec)
    places = cpl.core(layout, "SUM", wide=True)
    places.update(carry(layout, places))
    cpl.input_b(layout, places)
    return layout.row.component


def carry(layout, places):
    """COUT as a NOR of a_n and b_n: GND |a_n| COUT |b_n| GND over VPWR |a_n| c_m |b_n| COUT."""
    nmos, pmos = layout.nmos, layout.pmos
    length = layout.device("MNC0").l
    strap_n, strap_p = nmos.strap(), pmos.strap()

    # columns
    first = snap(max(places["end"] + DIFF_SPACE, places["li_x1"] + LI_SPACE - CUT_IN_DIFF))
    source = snap(first + CUT_IN_DIFF)
    gate_an = snap(source + CUT + CUT_TO_GATE)
    middle = snap(gate_an + length + CUT_TO_GATE)
    gate_bn = snap(middle + CUT + CUT_TO_GATE)
    last = snap(gate_bn + length + CUT_TO_GATE)
    end = snap(last + CUT + CUT_IN_DIFF)

    # devices; c_m between the series PMOS carries no contact
    layout.diffusion(nmos, first, end)
    layout.diffusion(pmos, first, end)
    for x in (source, middle, last):
        layout.terminal(nmos, x)
    for x in (source, last):
        layout.terminal(pmos, x)
        layout.to_ground(x, strap_n[0])
    layout.to_power(source, strap_p[1])
    layout.gate(gate_an, snap(nmos.y0 - cpl.ENDCAP), snap(pmos.y1 + cpl.ENDCAP), length)
    layout.gate(gate_bn, layout.channel[0], snap(pmos.y1 + cpl.ENDCAP), length)

    # a_n reaches its gate by the arm under SUM, from the P2 level above
    arm_x0 = places["arm"][0]
    layout.poly(arm_x0, PAD_Y[0], gate_an + length, PAD_Y[1])
    licon = places["licon_arm"]
    layout.li(licon, PAD_Y[0], licon + CUT, snap(layout.levels["P2"] + MCON))
    layout.wire("P2", places["drain_an"], licon)

    # COUT from the NMOS middle over the b_n gate to the PMOS end
    layout.li(middle, strap_n[0], middle + CUT, PAD_Y[1])
    layout.li(middle, PAD_Y[0], last + CUT, PAD_Y[1])
    layout.li(last, PAD_Y[0], last + CUT, strap_p[1])

    # The pin widens toward the NOR, because the b_n contact follows on the right.
    track = layout.on_track(last, last + CUT, rightward=False)
    pin_x0 = min(last, snap(track - MCON / 2))
    pin_x1 = max(snap(last + CUT), snap(track + MCON / 2))
    layout.row.pin("COUT", pin_x0, strap_p[0], pin_x1, strap_p[1])
    return dict(end=end, poly_x1=snap(gate_bn + length), li_x1=pin_x1)
