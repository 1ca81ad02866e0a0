# ----------------------------------------------------------------------------
# layout.py: etm_tap_1 substrate and well ties
# ----------------------------------------------------------------------------

from etchmargin import pcells, template
from etchmargin.pcells import rule


def draw(spec):
    row = pcells.row(spec.name, spec.sites, "welltap")
    cuts = spec.contacts["diffusion"]
    cut = rule("licon.1")
    x = template.li1_tracks(spec.sites * template.SITE_WIDTH)[0] - cut / 2
    edge = template.WELLTAP_EDGE_STRIP
    implant = rule("n/psdm.5b")

    # substrate tie under the NMOS band
    bottom = pcells.snap(edge + implant)
    top = pcells.snap(template.WELLTAP_PSDM_TOP - implant)
    substrate, rows = pcells.tap("substrate", pcells.snap(top - bottom), cuts)
    row.place(substrate, x, bottom)
    row.rect("li1.drawing", x, 0, x + cut, bottom + rows[-1] + cut + rule("li.5"))

    # well tie under the PMOS band
    bottom = pcells.snap(max(template.NWELL_Y[0] + rule("difftap.10"), template.WELLTAP_NSDM_BASE + implant))
    top = pcells.snap(template.ROW_HEIGHT - edge - implant)
    well, rows = pcells.tap("well", pcells.snap(top - bottom), cuts)
    row.place(well, x, bottom)
    row.rect("li1.drawing", x, bottom + rows[0] - rule("li.5"), x + cut, template.ROW_HEIGHT)
    return row.component
