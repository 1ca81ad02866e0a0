# ----------------------------------------------------------------------------
# tech.py: layer map and stack read from the kit
# ----------------------------------------------------------------------------

import functools
import re
import types
import xml.parsers.expat
from dataclasses import dataclass
from pathlib import Path

from etchmargin import rules as rule_table
from etchmargin.errors import BuildError

LAYER_PROPERTIES = Path("libs.tech") / "klayout" / "tech" / "sky130A.lyp"
MAGIC_TECH       = Path("libs.tech") / "magic" / "sky130A.tech"

# ---- layer map -------------------------------------------------------------

NAMED_NUMBER  = re.compile(r"^\s*(?P<name>[^\s/@()]+?)\s*[-(]?\s*(?P<layer>\d+)\s*/\s*(?P<datatype>\d+)\s*\)?\s*$")
SOURCE_NUMBER = re.compile(r"(?<![\w*])(?P<layer>\d+)\s*/\s*(?P<datatype>\d+)(?:\s*@\s*\d+)?")
BARE_NAME     = re.compile(r"^\s*(?P<name>[A-Za-z][\w.]*)\s*$")
ENTRY_TAGS    = ("properties", "group-members")


def _require(path):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"kit file {path} not found")
    return path


def read_layer_map(path):
    """Layer name to (layer, datatype) from a KLayout layer properties file."""
    return layer_maps(path)[0]


def layer_maps(path):
    """The layer map and the names it gives more than one number.

    The number comes from the "name - 67/20" form of <name>, or from <source>
    when the name carries none. Entries without a name or a number (groups,
    dither patterns) are skipped. The kit reuses a few short names (boundary)
    for several layers, so such a name is set aside rather than failing the
    whole map, and only a lookup of it fails.
    """
    path = _require(path)
    entries = []
    open_entries = []
    tags = []
    body = []

    def start(tag, attributes):
        tags.append(tag)
        body.clear()
        if tag in ENTRY_TAGS:
            entry = {"line": parser.CurrentLineNumber, "name": None, "source": None}
            entries.append(entry)
            open_entries.append(entry)

    def data(chunk):
        body.append(chunk)

    def end(tag):
        tags.pop()
        if tag in ENTRY_TAGS:
            open_entries.pop()
        elif tag in ("name", "source") and tags and tags[-1] in ENTRY_TAGS:
            open_entries[-1][tag] = "".join(body).strip()
            open_entries[-1][tag + "_line"] = parser.CurrentLineNumber
        body.clear()

    parser = xml.parsers.expat.ParserCreate()
    parser.StartElementHandler = start
    parser.CharacterDataHandler = data
    parser.EndElementHandler = end
    try:
        parser.Parse(path.read_bytes(), True)
    except xml.parsers.expat.ExpatError as error:
        raise BuildError(f"not a layer properties file ({xml.parsers.expat.ErrorString(error.code)})",
                         path, error.lineno) from None

    found = {}
    for entry in entries:
        name, number = _layer_entry(entry, path)
        if name is not None:
            found.setdefault(name, {}).setdefault(number, entry.get("name_line", entry["line"]))

    layers, ambiguous = {}, {}
    for name, numbers in found.items():
        if len(numbers) == 1:
            layers[name] = next(iter(numbers))
        else:
            ambiguous[name] = ", ".join(f"{layer}/{datatype} (line {line})"
                                        for (layer, datatype), line in numbers.items())
    if not layers:
        raise BuildError("no layers in the layer properties file", path)
    return layers, ambiguous


def _layer_entry(entry, path):
    """(name, (layer, datatype)) of one <properties> entry, or (None, None)."""
    name_text = entry["name"] or ""
    source = SOURCE_NUMBER.search(entry["source"] or "")
    named = NAMED_NUMBER.match(name_text)

    if named:
        name = named.group("name")
        number = (int(named.group("layer")), int(named.group("datatype")))
        if source and (int(source.group("layer")), int(source.group("datatype"))) != number:
            raise BuildError(f"layer {name}: name says {number[0]}/{number[1]} but source says "
                             f"{source.group('layer')}/{source.group('datatype')}",
                             path, entry.get("name_line", entry["line"]))
        return name, number

    bare = BARE_NAME.match(name_text)
    if bare and source:
        return bare.group("name"), (int(source.group("layer")), int(source.group("datatype")))
    return None, None


# ---- layer stack -----------------------------------------------------------

def read_stack(path):
    """Layer name to (height, thickness) in um from the Magic extract section.

    Only the first extract style is read, because it is the one Magic uses
    unless told otherwise.
    """
    path = _require(path)
    stack = {}
    lines = {}
    styles = 0
    for section, number, text in rule_table.magic_sections(path.read_text(encoding="utf-8").splitlines()):
        if section != "extract":
            continue
        words = text.split()
        if not words:
            continue
        if words[0] == "style":
            styles += 1
        if styles > 1 or words[0] != "height":
            continue

        if len(words) != 4:
            raise BuildError("height line must read: height <layers> <height> <thickness>", path, number)
        try:
            height, thickness = round(float(words[2]), 4), round(float(words[3]), 4)
        except ValueError:
            raise BuildError(f"height or thickness {words[2]!r} {words[3]!r} is not a number", path, number) from None
        for name in words[1].split(","):
            if name in stack and stack[name] != (height, thickness):
                raise BuildError(f"layer {name} is given a second height (first at line {lines[name]})",
                                 path, number)
            stack[name] = (height, thickness)
            lines.setdefault(name, number)
    if not stack:
        raise BuildError("no height lines in the extract section", path)
    return stack


# ---- technology ------------------------------------------------------------

# Compared and hashed by identity, because the mappings are not hashable.
@dataclass(frozen=True, eq=False)
class Tech:
    layers:           types.MappingProxyType
    ambiguous:        types.MappingProxyType
    stack:            types.MappingProxyType
    rules:            types.MappingProxyType
    layer_properties: Path
    magic_tech:       Path
    table:            Path

    def layer(self, name):
        if name in self.layers:
            return self.layers[name]
        if name in self.ambiguous:
            raise BuildError(f"layer {name} has several numbers: {self.ambiguous[name]}", self.layer_properties)
        raise BuildError(f"layer {name} is not in the layer map", self.layer_properties)

    def rule(self, name):
        try:
            return self.rules[name]
        except KeyError:
            raise BuildError(f"rule {name} is not in the relaxed rule table", self.table) from None


def build(pdk_root=None, table=None):
    kit = rule_table.kit_dir(pdk_root)
    table = Path(table) if table is not None else rule_table.TABLE
    layer_properties = kit / LAYER_PROPERTIES
    magic_tech = kit / MAGIC_TECH
    layers, ambiguous = layer_maps(layer_properties)
    return Tech(
        layers=types.MappingProxyType(layers),
        ambiguous=types.MappingProxyType(ambiguous),
        stack=types.MappingProxyType(read_stack(magic_tech)),
        rules=types.MappingProxyType(rule_table.load(table, pdk_root)),
        layer_properties=layer_properties,
        magic_tech=magic_tech,
        table=table,
    )


@functools.lru_cache(maxsize=1)
def _default():
    return build()


def load(pdk_root=None, table=None):
    """The kit's technology. The call without arguments is read once."""
    if pdk_root is None and table is None:
        return _default()
    return build(pdk_root, table)
