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

    # COUT rises from the NMOS middle and crosses to the PMOS end over the
    # PMOS straps. Each contact reaches over the track it covers, so that
    # every track crossing of the pin holds a whole landing or stays clear.
    _, rise_x0, rise_x1 = layout.over_track(middle)
    layout.li(rise_x0, strap_n[0], rise_x1, strap_p[0])
    _, _, pin_x1 = layout.over_track(last)
    layout.row.pin("COUT", rise_x0, strap_p[0], pin_x1, strap_p[1])

    # Only the rise reaches into the gate contact band, where the b_n contact follows.
    return dict(end=end, poly_x1=snap(gate_bn + length), li_x1=rise_x1)
