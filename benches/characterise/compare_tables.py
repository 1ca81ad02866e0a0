# ----------------------------------------------------------------------------
# compare_tables.py: largest change between two Liberty files
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from liberty.parser import parse_liberty

USAGE  = "usage: python benches/characterise/compare_tables.py OLD.lib NEW.lib"
KINDS  = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
SCALAR = ("rise_capacitance", "fall_capacitance")


class Garbled(Exception):
    pass


# ---- reading -----------------------------------------------------------------

def entries(text, where):
    """{(cell, pin, related, kind, index): value} of every table entry, capacitance and leakage."""
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise Garbled(f"{where}: cannot parse Liberty ({error})") from None
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            pin_name = str(pin.args[0]).strip('"')
            for kind in SCALAR:
                if pin.get(kind) is not None:
                    found[(name, pin_name, "", kind, 0)] = float(pin[kind])
            for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
                related = str(group["related_pin"]).strip('"')
                for kind in KINDS:
                    for table in group.get_groups(kind):
                        for index, value in enumerate(table.get_array("values").flatten()):
                            found[(name, pin_name, related, kind, index)] = float(value)
        for index, leakage in enumerate(cell.get_groups("leakage_power")):
            found[(name, "", str(leakage["when"]).strip('"'), "leakage", index)] = float(leakage["value"])
    if not found:
        raise Garbled(f"{where}: no table entry")
    return found


def compare(old, new):
    """{kind: (relative, key, absolute, key)}: the largest relative and absolute change of each kind."""
    if set(old) != set(new):
        missing = sorted(set(old) ^ set(new))[0]
        raise Garbled(f"entry {missing} is in one file only")
    worst = {}
    for key, before in old.items():
        change = new[key] - before
        relative = abs(change) / abs(before) if before else (0.0 if change == 0 else float("inf"))
        kind = key[3]
        relative_worst, relative_key, absolute_worst, absolute_key = worst.get(kind, (-1.0, None, 0.0, None))
        if relative > relative_worst:
            relative_worst, relative_key = relative, key
        if absolute_key is None or abs(change) > abs(absolute_worst):
            absolute_worst, absolute_key = change, key
        worst[kind] = (relative_worst, relative_key, absolute_worst, absolute_key)
    return worst


def shown(key):
    cell, pin, related, _, index = key
    return f"{cell} {related}->{pin} [{index}]"


# ---- report ------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        old, new = (entries(Path(path).read_text(), path) for path in arguments)
        worst = compare(old, new)
    except (OSError, Garbled) as error:
        print(f"compare_tables: {error}", file=sys.stderr)
        return 1
    print(f"{'kind':<17} {'relative':>9}  {'entry':<28} {'absolute':>11}  entry")
    for kind in sorted(worst):
        relative, relative_key, absolute, absolute_key = worst[kind]
        print(f"{kind:<17} {relative * 100:8.2f}%  {shown(relative_key):<28} {absolute:11.4g}  {shown(absolute_key)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
