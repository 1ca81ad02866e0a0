# ----------------------------------------------------------------------------
# pins.py: router landings on the signal pins
# ----------------------------------------------------------------------------

import klayout.db as kdb

from etchmargin import tech, template
from etchmargin.errors import BuildError


def crossings(boxes, width, dbu, size=None):
    """Whole landings and cuts partly on the pin, each a list of (x, y) in um.

    A cut that only touches the pin at an edge or corner counts as partly on.
    """
    if size is None:
        size = tech.load().rule("ct.1").relaxed
    if not dbu > 0:
        raise BuildError(f"database unit {dbu} is not positive")
    pin = kdb.Region()
    for box in boxes:
        if not isinstance(box, (kdb.Box, kdb.Polygon)):
            raise BuildError(f"pin shape {box!r} is neither a box nor a polygon")
        pin.insert(box)
    pin.merge()

    half = int(round(size / dbu / 2))
    whole, partial = [], []
    for x in template.li1_tracks(width):
        for y in template.met1_tracks():
            centre_x, centre_y = int(round(x / dbu)), int(round(y / dbu))
            cut = kdb.Region(kdb.Box(centre_x - half, centre_y - half, centre_x + half, centre_y + half))
            if (cut - pin).is_empty():
                whole.append((x, y))
            elif not pin.interacting(cut).is_empty():
                partial.append((x, y))
    return whole, partial


def landings(boxes, width, dbu, size=None):
    """(x, y) in um of every track crossing whose whole mcon lies in the pin."""
    return crossings(boxes, width, dbu, size)[0]


def check(spec, ports, dbu, where=None):
    """Fail a signal pin short of landings, or with a cut partly on it."""
    width = spec.sites * template.SITE_WIDTH
    short, partly = [], []
    for pin in spec.pins:
        if pin.use != "signal":
            continue
        boxes = [box for layer, rectangles in ports.get(pin.name, []) if layer == "li1" for box in rectangles]
        whole, partial = crossings(boxes, width, dbu)
        if len(whole) < template.PIN_LANDINGS_MIN:
            short.append(f"{pin.name} ({len(whole)})")
        if partial:
            points = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in partial)
            partly.append(f"{pin.name} at {points}")

    # Both faults are reported together, so that one does not hide the other.
    faults = []
    if short:
        faults.append(f"signal pins with fewer than {template.PIN_LANDINGS_MIN} mcon landings on "
                      f"li1 and met1 track crossings: {', '.join(short)}")
    if partly:
        faults.append(f"signal pins that an mcon cut on a track crossing touches without lying wholly "
                      f"inside: {'; '.join(partly)}")
    if faults:
        raise BuildError(". ".join(faults), where)
