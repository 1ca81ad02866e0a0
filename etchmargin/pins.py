# ----------------------------------------------------------------------------
# pins.py: router landings on the signal pins
# ----------------------------------------------------------------------------

import klayout.db as kdb

from etchmargin import tech, template
from etchmargin.errors import BuildError


def landings(boxes, width, dbu, size=None):
    """(x, y) in um of every track crossing whose whole mcon lies in the pin."""
    if size is None:
        size = tech.load().rule("ct.1").relaxed
    pin = kdb.Region()
    for box in boxes:
        pin.insert(box)
    pin.merge()

    half = int(round(size / dbu / 2))
    found = []
    for x in template.li1_tracks(width):
        for y in template.met1_tracks():
            centre_x, centre_y = int(round(x / dbu)), int(round(y / dbu))
            landing = kdb.Region(kdb.Box(centre_x - half, centre_y - half, centre_x + half, centre_y + half))
            if (landing - pin).is_empty():
                found.append((x, y))
    return found


def check(spec, ports, dbu, where=None):
    """Fail a signal pin with fewer landings than the template asks for."""
    width = spec.sites * template.SITE_WIDTH
    short = []
    for pin in spec.pins:
        if pin.use != "signal":
            continue
        boxes = [box for layer, rectangles in ports.get(pin.name, []) if layer == "li1" for box in rectangles]
        count = len(landings(boxes, width, dbu))
        if count < template.PIN_LANDINGS_MIN:
            short.append(f"{pin.name} ({count})")
    if short:
        raise BuildError(f"signal pins with fewer than {template.PIN_LANDINGS_MIN} mcon landings on "
                         f"li1 and met1 track crossings: {', '.join(short)}", where)
