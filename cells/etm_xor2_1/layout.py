# ----------------------------------------------------------------------------
# layout.py: etm_xor2_1 placement and routes
# ----------------------------------------------------------------------------

from etchmargin import cpl


def draw(spec):
    layout = cpl.Layout(spec)
    places = cpl.core(layout, "X")
    cpl.input_b(layout, places)
    return layout.row.component
