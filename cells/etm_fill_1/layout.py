# ----------------------------------------------------------------------------
# layout.py: etm_fill_1 rails, well and implants
# ----------------------------------------------------------------------------

from etchmargin import pcells


def draw(spec):
    # The spacer row draws no npc band. The gap it leaves between the bands
    # of its neighbours is one site, wider than npc.2.
    return pcells.row(spec.name, spec.sites, "spacer").component
