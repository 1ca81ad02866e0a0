# ----------------------------------------------------------------------------
# rules.py: relaxed rule table checked against the kit decks
# ----------------------------------------------------------------------------

import csv
import html
import io
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from etchmargin import ROOT
from etchmargin.errors import BuildError
from etchmargin.output import write_text

KIT         = "sky130A"
TABLE       = ROOT / "rules" / "relaxed_rules.csv"
HEADER      = ["rule", "deck", "relaxed_um", "reason"]
GRID_UM     = 0.005
DECIMALS    = 4

# ---- kit decks -------------------------------------------------------------

# Deck column values in the order a rule is looked for.
DECKS = {
    "sky130A_mr.drc": Path("libs.tech") / "klayout" / "drc" / "sky130A_mr.drc",
    "sky130A.lydrc":  Path("libs.tech") / "klayout" / "drc" / "sky130A.lydrc",
    "sky130A.tech":   Path("libs.tech") / "magic" / "sky130A.tech",
}


def kit_dir(pdk_root=None):
    """The sky130A folder under PDK_ROOT."""
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / KIT


def deck_path(deck, pdk_root=None):
    return kit_dir(pdk_root) / DECKS[deck]


@dataclass(frozen=True)
class Rule:
    name:        str
    deck:        str
    kit:         float
    relaxed:     float
    reason:      str
    line:        int
    source_line: int
    unit:        str = "um"


@dataclass(frozen=True)
class Check:
    """One deck line that names a rule, with its value if it has one."""
    line:     int
    value:    float | None
    unit:     str
    combined: bool = False


def _number(text):
    return round(float(text), DECIMALS)


# ---- KLayout decks ---------------------------------------------------------

OUTPUT        = re.compile(r"""\.output\(\s*(["'])(?P<name>[^"']+)\1\s*,\s*(["'])(?P<message>.*?)\3\s*\)""")
MESSAGE_VALUE = re.compile(r":\s*(?P<value>\d+(?:\.\d+)?)\s*(?P<unit>um²|um\^2|um2|um)\s*$")
DISTANCE_ARG  = re.compile(r"(?<![\w.])(\d+(?:\.\d+)?)\s*,\s*(?:euclidian|projection|square)\s*\)")
AREA_ARG      = re.compile(r"with_area\(\s*(?:nil|\d+(?:\.\d+)?)\s*(?:\.\.|,)\s*(\d+(?:\.\d+)?)\s*\)\s*$")
COMPARE_ARG   = re.compile(r"drc\(\s*\w+\s*[<>]=?\s*(\d+(?:\.\d+)?)\s*\)\s*$")
LENGTH_ARG    = re.compile(r"without_length\(\s*(\d+(?:\.\d+)?)\s*\)\s*$")


def _klayout_check(text, number):
    """Value of one .output line from its message and its measuring call."""
    match = OUTPUT.search(text)
    message = MESSAGE_VALUE.search(match.group("message"))
    unit = "um"
    values = []
    if message:
        unit = "um" if message.group("unit") == "um" else "um2"
        values.append(_number(message.group("value")))

    # Take a length or area filter only as the last call, because inside an
    # argument it selects shapes rather than measures them.
    chain = text[: match.start()]
    patterns = [AREA_ARG] if unit == "um2" else [DISTANCE_ARG, COMPARE_ARG, LENGTH_ARG]
    for pattern in patterns:
        values.extend(_number(found) for found in pattern.findall(chain))

    # A few kit lines measure one value and print another (lvtn.3b, capm.11),
    # so the greater is taken and the relaxed value clears both.
    return Check(number, max(values) if values else None, unit)


def read_klayout(path):
    """Every .output line of a KLayout deck, indexed by rule name."""
    index = {}
    xml = path.suffix == ".lydrc"
    for number, text in enumerate(path.read_text(encoding="utf-8").splitlines(), start=1):
        if xml:
            text = html.unescape(text)
        if text.lstrip().startswith("#"):
            continue
        match = OUTPUT.search(text)
        if match:
            index.setdefault(match.group("name"), []).append(_klayout_check(text, number))
    return index


# ---- Magic tech file -------------------------------------------------------

# Position of the distance (or area) among the words after the keyword.
MAGIC_VALUE_AT = {
    "width":    1,
    "maxwidth": 1,
    "notch":    1,
    "area":     1,
    "spacing":  2,
    "surround": 2,
    "overhang": 2,
    "extend":   2,
}

STATEMENT = re.compile(r'^\s*(?P<kind>\w+)\s+(?P<body>[^"]*?)\s*"(?P<message>[^"]*)"\s*$')
GROUP     = re.compile(r"\(([^()]*)\)")
RULE_NAME = re.compile(r"[a-z][\w/]*\.\w+")


def _named_rules(message):
    """Rules a message names directly, and those it names as terms of a sum."""
    direct, combined = set(), set()
    for group in GROUP.findall(message):
        for item in group.split(","):
            item = item.strip()
            terms = [term.strip() for term in item.split("+")]
            if RULE_NAME.fullmatch(item):
                direct.add(item)
            elif len(terms) > 1 and all(RULE_NAME.fullmatch(term) for term in terms):
                combined.update(terms)
    return direct, combined


def magic_sections(lines):
    """Yield (section, number, text) with continuation lines joined."""
    section = None
    pending, start = "", 0
    for number, raw in enumerate(lines, start=1):
        text = "" if raw.lstrip().startswith("#") else raw
        if pending:
            text = pending + " " + text.strip()
        else:
            start = number
        if text.rstrip().endswith("\\"):
            pending = text.rstrip()[:-1]
            continue
        pending = ""

        word = text.strip()
        if section is None and re.fullmatch(r"[a-z]+", word):
            section = word
            continue
        if section is not None and word == "end" and not raw.startswith((" ", "\t")):
            section = None
            continue
        yield section, start, text


def _magic_unit_um(lines, path):
    """Micrometres per DRC unit, from the cifoutput and drc scale factors."""
    cif, drc = None, None
    for section, number, text in magic_sections(lines):
        words = text.split()
        if len(words) < 2 or words[0] != "scalefactor":
            continue
        if section == "cifoutput" and cif is None:
            nanometres = len(words) > 2 and words[2].startswith("nanometer")
            cif = float(words[1]) * (0.001 if nanometres else 0.01)
        elif section == "drc" and drc is None:
            drc = float(words[1])
    if cif is None:
        raise BuildError("no scalefactor in the cifoutput section", path)
    return cif / (drc or 1.0)


def read_magic(path):
    """Every DRC statement of a Magic tech file, indexed by the rule names its message gives."""
    lines = path.read_text(encoding="utf-8").splitlines()
    unit_um = _magic_unit_um(lines, path)
    index = {}
    for section, number, text in magic_sections(lines):
        if section != "drc":
            continue
        match = STATEMENT.match(text)
        if not match:
            continue

        kind = match.group("kind")
        words = match.group("body").split()
        value, unit = None, "um"
        position = MAGIC_VALUE_AT.get(kind)
        if position is not None and len(words) > position and re.fullmatch(r"\d+(?:\.\d+)?", words[position]):
            if kind == "area":
                value, unit = _number(float(words[position]) * unit_um * unit_um), "um2"
            else:
                value = _number(float(words[position]) * unit_um)

        direct, combined = _named_rules(match.group("message"))
        for name in direct:
            index.setdefault(name, []).append(Check(number, value, unit))
        for name in combined - direct:
            index.setdefault(name, []).append(Check(number, value, unit, combined=True))
    return index


# ---- rule lookup -----------------------------------------------------------

def read_deck(deck, pdk_root=None):
    path = deck_path(deck, pdk_root)
    if not path.is_file():
        raise BuildError(f"kit deck {path} not found")
    if deck == "sky130A.tech":
        return read_magic(path)
    return read_klayout(path)


def kit_value(index, name):
    """(value, unit, line) of a rule in one deck index, or None if absent.

    Every rule in the table is a minimum, so a rule checked on several lines
    with different values is held to the greatest of them.
    """
    checks = [check for check in index.get(name, []) if check.value is not None]

    # The tech file checks some rules only inside a summed distance (licon.9 +
    # psdm.5a). Such a rule takes the sum, which is what Magic measures.
    direct = [check for check in checks if not check.combined]
    checks = direct or checks
    if not checks:
        return None
    best = max(checks, key=lambda check: (check.value, -check.line))
    return best.value, best.unit, best.line


# ---- relaxed table ---------------------------------------------------------

def _rows(table):
    """Yield (line, fields) for every non-blank CSV row after the header."""
    try:
        stream = open(table, newline="", encoding="utf-8")
    except FileNotFoundError:
        raise BuildError(f"relaxed rule table {table} not found") from None
    with stream:
        reader = csv.reader(stream)
        previous = 0
        header = False
        for fields in reader:
            line = previous + 1
            previous = reader.line_num
            if not fields:
                continue
            fields = [field.strip() for field in fields]
            if not header:
                if fields != HEADER:
                    raise BuildError(f"header must be {','.join(HEADER)}", table, line)
                header = True
                continue
            yield line, fields
        if not header:
            raise BuildError("empty relaxed rule table", table)


def _parse_row(table, line, fields):
    if len(fields) != len(HEADER):
        raise BuildError(f"expected {len(HEADER)} columns, found {len(fields)}", table, line)

    name, deck, relaxed_text, reason = fields
    if not name:
        raise BuildError("empty rule name", table, line)
    if deck not in DECKS:
        raise BuildError(f"rule {name}: unknown deck {deck!r} (one of {', '.join(DECKS)})", table, line)
    try:
        relaxed = float(relaxed_text)
    except ValueError:
        raise BuildError(f"rule {name}: relaxed_um {relaxed_text!r} is not a number", table, line) from None
    if not math.isfinite(relaxed) or relaxed <= 0:
        raise BuildError(f"rule {name}: relaxed_um {relaxed_text} must be a positive number", table, line)
    if not reason:
        raise BuildError(f"rule {name}: empty reason", table, line)
    return name, deck, round(relaxed, DECIMALS), reason


def on_grid(value):
    steps = value / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def load(table=None, pdk_root=None):
    """Read the relaxed table and check every row against its kit deck."""
    table = Path(table) if table is not None else TABLE
    indexes = {}
    rules = {}
    for line, fields in _rows(table):
        name, deck, relaxed, reason = _parse_row(table, line, fields)
        if name in rules:
            raise BuildError(f"rule {name} is listed twice (first at line {rules[name].line})", table, line)

        if deck not in indexes:
            try:
                indexes[deck] = read_deck(deck, pdk_root)
            except BuildError as error:
                raise BuildError(f"rule {name}: {error}", table, line) from None
        found = kit_value(indexes[deck], name)
        path = deck_path(deck, pdk_root)
        if found is None:
            where = "carries no value for" if name in indexes[deck] else "has no rule"
            raise BuildError(f"kit deck {path} {where} {name}", table, line)

        kit, unit, source_line = found
        if relaxed < kit:
            raise BuildError(
                f"rule {name}: relaxed {relaxed:g} is below the kit value {kit:g} ({path}:{source_line})",
                table, line)
        if unit == "um" and not on_grid(relaxed):
            raise BuildError(f"rule {name}: relaxed {relaxed:g} is off the {GRID_UM:g} um grid", table, line)

        rules[name] = Rule(name, deck, kit, relaxed, reason, line, source_line, unit)
    return rules


# ---- listing ---------------------------------------------------------------

def listing(rules):
    width_name = max((len(name) for name in rules), default=4)
    width_deck = max(len(deck) for deck in DECKS)
    lines = [f"{'rule':<{width_name}}  {'deck':<{width_deck}}  {'kit':>8}  {'relaxed':>8}  unit"]
    for rule in rules.values():
        lines.append(f"{rule.name:<{width_name}}  {rule.deck:<{width_deck}}  "
                     f"{rule.kit:>8.4f}  {rule.relaxed:>8.4f}  {rule.unit}")
    return "\n".join(lines)


# ---- resolved table --------------------------------------------------------

RESOLVED_HEADER = ["rule", "deck", "deck_line", "kit", "relaxed", "unit", "reason"]


def resolved_csv(rules):
    """The rule table with each kit value and the deck line it was read from."""
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(RESOLVED_HEADER)
    for rule in rules.values():
        writer.writerow([rule.name, rule.deck, rule.source_line, f"{rule.kit:.4f}", f"{rule.relaxed:.4f}",
                         rule.unit, rule.reason])
    return stream.getvalue()


# ---- documented table ------------------------------------------------------

DOC          = ROOT / "doc" / "rules.rst"
RST_COMMAND  = "python -m etchmargin.rules --rst"
MARKER_BEGIN = f".. generated by {RST_COMMAND}: begin"
MARKER_END   = f".. generated by {RST_COMMAND}: end"
RST_UNITS    = {"um": "µm", "um2": "µm²"}
RST_HEADER   = ("Rule", "Kit", "Unit", "Source deck", "Relaxed", "Reason")


def rst_table(rules):
    """The rule table as a reStructuredText simple table."""
    rows = [RST_HEADER]
    for rule in rules.values():
        reason = rule.reason[:1].upper() + rule.reason[1:]
        rows.append((rule.name, f"{rule.kit:g}", RST_UNITS[rule.unit], rule.deck,
                     f"{rule.relaxed:g}", reason))

    widths = [max(len(row[column]) for row in rows) for column in range(len(RST_HEADER))]
    ruler = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(f"{field:<{width}}" for field, width in zip(row, widths)).rstrip()

    lines = [ruler, line(rows[0]), ruler]
    lines.extend(line(row) for row in rows[1:])
    lines.append(ruler)
    return "\n".join(lines) + "\n"


def doc_table(path=None):
    """(first line, text) of the table between the markers of a document."""
    path = Path(path) if path is not None else DOC
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise BuildError("rule document not found", path) from None

    begins = [number for number, text in enumerate(lines, start=1) if text.strip() == MARKER_BEGIN]
    ends = [number for number, text in enumerate(lines, start=1) if text.strip() == MARKER_END]
    if not begins:
        raise BuildError(f"no line '{MARKER_BEGIN}'", path)
    if not ends:
        raise BuildError(f"no line '{MARKER_END}' after the begin marker", path, begins[0])
    if len(begins) > 1:
        raise BuildError("second begin marker", path, begins[1])
    if len(ends) > 1:
        raise BuildError("second end marker", path, ends[1])
    if ends[0] < begins[0]:
        raise BuildError("end marker comes before the begin marker", path, ends[0])

    # Set the table off from both markers by a blank line, because a comment
    # swallows the lines right below it.
    body = lines[begins[0]:ends[0] - 1]
    if len(body) < 2 or body[0].strip() or body[-1].strip():
        raise BuildError("the table must be set off from its markers by blank lines", path, begins[0])
    return begins[0] + 2, "\n".join(body[1:-1]) + "\n"


def check_doc(rules, path=None):
    """Fail if the documented table is not the one rst_table renders."""
    path = Path(path) if path is not None else DOC
    first, documented = doc_table(path)
    expected = rst_table(rules)
    if documented == expected:
        return
    for offset, (found, wanted) in enumerate(zip(documented.splitlines(), expected.splitlines())):
        if found != wanted:
            break
    else:
        offset = min(len(documented.splitlines()), len(expected.splitlines()))
    raise BuildError(f"rule table differs from the output of {RST_COMMAND}", path, first + offset)


# ---- command ---------------------------------------------------------------

USAGE = "usage: python -m etchmargin.rules [--rst | --resolved PATH]"


def main(arguments=()):
    arguments = list(arguments)
    if not (arguments in ([], ["--rst"]) or (len(arguments) == 2 and arguments[0] == "--resolved")):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        rules = load()
    except BuildError as error:
        print(error, file=sys.stderr)
        return 1
    if arguments == ["--rst"]:
        print(rst_table(rules), end="")
    elif arguments:
        write_text(arguments[1], resolved_csv(rules))
    else:
        print(listing(rules))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
