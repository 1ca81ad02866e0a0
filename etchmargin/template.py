# ----------------------------------------------------------------------------
# template.py: row template values of the etm_ library
# ----------------------------------------------------------------------------

# All values in um.

# ---- row and site ----------------------------------------------------------

ROW_HEIGHT        = 3.33
SITE_WIDTH        = 0.48
SITE_NAME         = "etm_core"
GRID              = 0.005
TAPLESS_WIDTH_MAX = 28.5

# ---- rails -----------------------------------------------------------------

RAIL_MET1_HALF    = 0.24     # met1 rail from -0.24 to 0.24 about each row edge
RAIL_LI1_HALF     = 0.085    # li1 rail, 0.17 wide
RAIL_MCON_PITCH   = 0.48     # stitch mcon on the pin tracks

# ---- tracks ----------------------------------------------------------------

LI1_TRACK_OFFSET  = 0.24
LI1_TRACK_PITCH   = 0.48
MET1_TRACK_OFFSET = 0.185
MET1_TRACK_PITCH  = 0.37

# ---- signal pins -----------------------------------------------------------

# Every signal pin must hold a whole mcon (ct.1 square) centred on an li1 pin
# track at a met1 track crossing, at this many crossings or more. A pin one
# mcon wide and off its track was reached with the via outside the pin.
PIN_LANDINGS_MIN  = 2

# ---- device bands ----------------------------------------------------------

NMOS_BAND         = (0.40, 1.10)
GATE_BAND         = (1.10, 1.85)
PMOS_BAND         = (1.85, 3.00)

# ---- wells and implants ----------------------------------------------------

NWELL_Y           = (1.64, 3.52)
NWELL_SIDE        = 0.19     # nwell reaches past each side edge
IMPLANT_SPLIT     = 1.64
IMPLANT_Y         = (-0.19, 3.52)

# Tap cells swap the implants inside the row but keep the logic implant in a
# strip along each rail, so that rows sharing a rail see one implant there.
# Their swapped implants stop 0.40 short of the split, so that they never
# touch a neighbour's implant of the same kind corner to corner (nsdm.1 and
# psdm.1 want 0.38).
WELLTAP_EDGE_STRIP = 0.19
WELLTAP_PSDM_TOP   = 1.24
WELLTAP_NSDM_BASE  = 2.04

# ---- gate contact ----------------------------------------------------------

# The poly licon sits between licon.14 above the NMOS band and licon.9 below
# the PMOS band. The npc band runs the full cell width so that abutted bands
# merge.
GATE_LICON_Y      = (1.38, 1.55)
NPC_Y             = (1.28, 1.65)


def li1_tracks(width):
    """x of every li1 pin track inside a cell of the given width."""
    count = int(round(width / LI1_TRACK_PITCH))
    return [round(LI1_TRACK_OFFSET + LI1_TRACK_PITCH * index, 4) for index in range(count)]


def met1_tracks():
    """y of every met1 track inside the row."""
    tracks = []
    y = MET1_TRACK_OFFSET
    while y < ROW_HEIGHT:
        tracks.append(round(y, 4))
        y += MET1_TRACK_PITCH
    return tracks
