import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from . import files
from . import template as templates

UM = 10000  # angstrom per um
REPOSITORY = Path(__file__).resolve().parent.parent
DEFAULT = REPOSITORY / "tech" / "sky130A.json"

TOP_KEYS = ("version", "layers", "technology", "devices", "rules")
LAYER_KEYS = ("alias", "material", "previous", "next", "pin", "res", "color")
PROJECT_GROUPS = ("ROUTE", "CELL")
# Antenna rules are the kit's technology LEF's, not Magic's, and are compared with that file by the LEF tests.
LEF_GROUPS = ("ANTENNA",)
BOTTOM_METAL, TOP_METAL = "M1", "M5"
SIZES = ("width", "space", "cut", "cutspace", "gatewidth", "height", "horizontalgrid", "verticalgrid")


def um(value):
    return int(round(value * UM))


def to_um(angstrom):
    return angstrom / UM


class TechError(Exception):
    pass


class MissingRule(TechError, KeyError):
    __str__ = Exception.__str__


def json_kind(value):
    kinds = {dict: "an object", list: "a list", str: "a string", bool: "true or false", type(None): "null"}
    return kinds.get(type(value), "a number")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


@dataclass(frozen=True)
class Layer:
    name: str
    alias: str
    number: int | None
    datatype: int | None
    material: str
    previous: str
    next: str
    pin: str
    res: str
    color: str


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    prefix: str
    ports: tuple
    properties: dict
    min_length: int | None  # angstrom


class Tech:
    def __init__(self, data, path):
        self.path = Path(path)
        self.data = data
        for key in TOP_KEYS[1:]:
            if not isinstance(data[key], dict):
                raise TechError(f"{self.path}: {key} is {json_kind(data[key])}, not an object")
        self.version = data["version"]
        self.technology = data["technology"]
        self.rules = data["rules"]
        for group, values in self.rules.items():
            if not isinstance(values, dict):
                raise TechError(f"{self.path}: rules.{group} is {json_kind(values)}, not an object")
        self.gamma = self.setting("gamma")
        self.grid = self.setting("grid")  # nm
        route = self.rules.get("ROUTE", {})
        if "pinlayer" not in route or not isinstance(route.get("directions"), dict):
            raise TechError(f"{self.path}: rules.ROUTE needs a pinlayer and an object of directions")
        self.layers = {name: self._layer(name, entry) for name, entry in data["layers"].items()}
        self.devices = {name: self._device(name, entry) for name, entry in data["devices"].items()}

    def setting(self, key):
        if key not in self.technology:
            raise TechError(f"{self.path}: technology has no {key}")
        value = self.technology[key]
        if not is_number(value) or value <= 0:
            raise TechError(f"{self.path}: technology.{key} is {value!r}, not a positive number")
        return value

    def _layer(self, name, entry):
        if not isinstance(entry, dict):
            raise TechError(f"{self.path}: layer {name} is not an object")
        missing = [key for key in LAYER_KEYS if key not in entry]
        if missing:
            raise TechError(f"{self.path}: layer {name} has no {', '.join(missing)}")
        number, datatype = entry.get("number"), entry.get("datatype")
        if (number is None) != (datatype is None):
            raise TechError(f"{self.path}: layer {name} has a GDS number or datatype but not both")
        return Layer(name, entry["alias"], number, datatype, entry["material"], entry["previous"],
                     entry["next"], entry["pin"], entry["res"], entry["color"])

    def _device(self, name, entry):
        try:
            length = entry.get("minlength")
            return Device(name, entry["name"], entry["devicetype"], tuple(entry["ports"]),
                          dict(entry["propertymap"]), None if length is None else int(round(length * self.gamma)))
        except (KeyError, TypeError, AttributeError) as error:
            raise TechError(f"{self.path}: device {name} is incomplete ({error})") from None

    def rule(self, group, key):
        try:
            value = self.rules[group][key]
        except (KeyError, TypeError):
            raise MissingRule(f"{self.path}: no rule {group}.{key}") from None
        if not is_number(value):
            raise TechError(f"{self.path}: rule {group}.{key} is {value!r}, not a number")
        if key in SIZES and value <= 0:
            raise TechError(f"{self.path}: rule {group}.{key} is {value:g}, not a positive length")
        if value < 0:
            raise TechError(f"{self.path}: rule {group}.{key} is {value:g}, a negative length")
        return int(round(value * self.gamma))

    def rule_um(self, group, key):
        return to_um(self.rule(group, key))

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise TechError(f"{self.path}: no layer {name}") from None

    def gds(self, name):
        layer = self.layer(name)
        if layer.number is None:
            raise TechError(f"{self.path}: layer {name} has no GDS number")
        return layer.number, layer.datatype

    def chain(self, bottom, top):
        names = [self.layer(bottom).name]
        self.layer(top)
        while names[-1] != top:
            following = self.layer(names[-1]).next
            if not following:
                raise TechError(f"{self.path}: the chain from {bottom} ends at {names[-1]} without reaching {top}")
            if following in names:
                raise TechError(f"{self.path}: the chain from {bottom} loops back to {following}")
            names.append(self.layer(following).name)
        return names

    def via_stack(self, bottom, top):
        return [name for name in self.chain(bottom, top) if self.layers[name].material == "cut"]

    def device(self, generic):
        try:
            return self.devices[generic]
        except KeyError:
            raise TechError(f"{self.path}: no device {generic}") from None

    @property
    def route(self):
        return self.rules.get("ROUTE", {})

    @property
    def cell(self):
        return self.rules.get("CELL", {})


def load(path=None):
    path = Path(path) if path else DEFAULT
    text = files.text(path, TechError, "technology file")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise TechError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise TechError(f"{path}: the top level is not an object")
    missing = [key for key in TOP_KEYS if key not in data]
    if missing:
        raise TechError(f"{path}: no top-level key {', '.join(missing)}")
    return Tech(data, path)


# KIT TECH FILE

def kit_name():
    return os.environ.get("PDK") or "sky130A"


def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    pdk = kit_name()
    return Path(root) / pdk / "libs.tech" / "magic" / f"{pdk}.tech"


class CifLayer(NamedTuple):
    name: str
    types: tuple
    labels: tuple
    port: bool
    calma: tuple | None
    squares: tuple | None


class Statement(NamedTuple):
    kind: str
    tokens: tuple
    value: float
    names: tuple


# CIF layers whose name is not their alias in capitals
CIF_NAMES = {"licon": "CONT", "boundary": "BOUND"}

# Position of the distance in each DRC statement
VALUE_FIELD = {"width": 2, "spacing": 3, "surround": 3, "overhang": 3, "extend": 3, "edge4way": 3,
               "cifwidth": 2, "cifspacing": 3, "widespacing": 4}


def sections(lines):
    found, name = {}, None
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        if name is None:
            if not line[0].isspace() and len(line.split()) == 1:
                name = line.strip()
                found[name] = []
        elif line.rstrip() == "end":
            name = None
        else:
            found[name].append(line.strip())
    return found


def joined(text):
    return text.replace("\\\n", " ").splitlines()


class Kit:
    def __init__(self, path):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as error:
            raise TechError(f"{self.path}: kit tech file cannot be read ({error.strerror})") from None
        parts = sections(joined(text))
        for name in ("types", "contact", "aliases", "cifoutput", "drc"):
            if not parts.get(name):
                raise TechError(f"{self.path}: no {name} section in the kit tech file")
        self._read_types(parts["types"], parts["contact"], parts["aliases"])
        self._read_cif(parts["cifoutput"])
        self._read_drc(parts["drc"])

    def _read_types(self, types, contacts, aliases):
        self.canonical = {}
        for line in types:
            fields = line.split()
            if len(fields) == 2:
                names = fields[1].split(",")
                for name in names:
                    self.canonical[name] = names[0]
        self.contacts = {}
        for line in contacts:
            fields = line.split()
            if fields[0] != "stackable" and len(fields) > 2:
                self.contacts[self.type_name(fields[0])] = {self.type_name(name) for name in fields[1:]}
        self.aliases = {line.split()[0]: line.split()[1].split(",") for line in aliases if len(line.split()) == 2}

    def _read_cif(self, lines):
        style, styles = None, {}
        for line in lines:
            if line.startswith("style "):
                style = line.split()[1]
                styles[style] = []
            elif style:
                styles[style].append(line)
        if "gdsii" not in styles:
            raise TechError(f"{self.path}: no cifoutput style gdsii in the kit tech file")
        self.cif_unit, limit = None, None
        self.layers, self.templayers, current = [], {}, None
        for line in styles["gdsii"]:
            fields = line.split()
            if fields[0] == "scalefactor":
                self.internal_unit = int(fields[1])  # nm a Magic unit
                self.cif_unit = 1 if "nanometers" in fields else 10  # nm a CIF unit
            elif fields[0] == "gridlimit":
                try:
                    limit = float(fields[1])
                except (IndexError, ValueError):
                    raise TechError(f"{self.path}: unreadable line in cifoutput style gdsii: {line}") from None
            elif fields[0] in ("layer", "templayer"):
                current = {"kind": fields[0], "name": fields[1], "types": tuple(fields[2].split(",")) if len(fields) > 2 else (),
                           "labels": (), "port": False, "calma": None, "squares": None}
                if fields[0] == "layer":
                    self.layers.append(current)
                else:
                    self.templayers[fields[1]] = current
            elif current is None:
                continue
            elif fields[0] == "calma":
                current["calma"] = (int(fields[1]), int(fields[2]))
            elif fields[0] == "labels":
                current["labels"] = tuple(fields[1].split(","))
                current["port"] = "port" in fields[2:]
            elif fields[0] in ("squares", "squares-grid"):
                current["squares"] = tuple(int(value) for value in fields[1:4])
            elif fields[0] == "render":
                current = None
        if self.cif_unit is None:
            raise TechError(f"{self.path}: no scalefactor in cifoutput style gdsii")
        self.grid = None if limit is None else limit * self.cif_unit  # nm
        self.layers = [CifLayer(entry["name"], entry["types"], entry["labels"], entry["port"], entry["calma"],
                                entry["squares"]) for entry in self.layers if entry["calma"]]
        if not self.layers:
            raise TechError(f"{self.path}: no calma lines in cifoutput style gdsii")

    def _read_drc(self, lines):
        self.drc_unit = None
        self.statements = []
        for line in lines:
            head, _, message = line.partition('"')
            fields = head.split()
            if fields[0] == "scalefactor":
                self.drc_unit = self.internal_unit / int(fields[1])  # nm a DRC unit
            index = VALUE_FIELD.get(fields[0])
            if index is None or len(fields) <= index:
                continue
            tokens = {self.plain(token) for field in fields[1:index] for token in re.sub(r"[~()]", "", field).split(",")}
            names = tuple(re.findall(r"\(([^()]*)\)", message))
            self.statements.append(Statement(fields[0], tuple(tokens), float(fields[index]), names[-1:]))
        if self.drc_unit is None:
            raise TechError(f"{self.path}: no scalefactor in the drc section")

    @staticmethod
    def plain(token):
        return token.split("/")[0]

    def type_name(self, name):
        return self.canonical.get(name.lstrip("*"), name.lstrip("*"))

    def expand(self, token, depth=0):
        if depth > 20:
            raise TechError(f"{self.path}: alias {token} does not resolve")
        star, name = token.startswith("*"), token.lstrip("*")
        if name in self.aliases:
            return set().union(*(self.expand(part, depth + 1) for part in self.aliases[name]))
        name = self.type_name(name)
        found = {name}
        if star:
            found |= {contact for contact, residues in self.contacts.items() if name in residues}
        return found

    def substituted(self, tokens, depth=0):
        result = []
        for token in tokens:
            if token in self.templayers and depth < 20:
                result.extend(self.substituted(self.templayers[token]["types"], depth + 1))
            else:
                result.append(token)
        return result

    def calma(self, alias, pin=False):
        """The GDS pairs that the kit's gdsii style writes for a Magic type, or for its port labels when pin."""
        key = self.canonical.get(alias, alias)
        if pin:
            groups = [[layer for layer in self.layers
                       if layer.port and key in set().union(*(self.expand(token) for token in layer.labels))]]
        else:
            groups = [
                [layer for layer in self.layers if key in {self.type_name(token) for token in self.substituted(layer.types)}],
                [layer for layer in self.layers
                 if key in set().union(set(), *(self.expand(token) for token in self.substituted(layer.types)))],
                [layer for layer in self.layers if layer.name == CIF_NAMES.get(key, key.upper())]]
        for group in groups:
            if group:
                return {layer.calma for layer in group}
        return set()

    def drc(self, kind, name, token=None):
        values = {statement.value for statement in self.statements
                  if statement.kind == kind and name in statement.names and (token is None or token in statement.tokens)}
        if not values:
            raise TechError(f"{self.path}: no {kind} rule {name} in the drc section")
        if len(values) > 1:
            raise TechError(f"{self.path}: {kind} rule {name} has several values {sorted(values)}")
        return values.pop() * self.drc_unit / 1000

    def squares(self, layer_name, index):
        for layer in self.layers:
            if layer.name == layer_name and layer.squares:
                return layer.squares[index] * self.cif_unit / 1000
        raise TechError(f"{self.path}: no squares on CIF layer {layer_name} in style gdsii")


# KIT RULES

class Drc(NamedTuple):
    name: str
    kind: str
    token: str | None = None

    def value(self, kit):
        return kit.drc(self.kind, self.name, self.token)


class Squares(NamedTuple):
    name: str
    layer: str
    index: int  # border, size, separation

    def value(self, kit):
        return kit.squares(self.layer, self.index)


class Fixed(NamedTuple):
    name: str
    um: float

    def value(self, kit):
        return self.um


# Magic draws vias at the size of cut and metal enclosure together, so the via widths, spaces and metal
# enclosures below are Magic's drawn values ("via.1a + 2 * via.4a") and the cut itself is in cut and cutborder.
# Rules that Magic's drc section does not state are fixed values of the kit's rule.
KIT_RULES = {
    ("NW", "width"): Drc("nwell.1", "width"),
    ("NW", "space"): Drc("nwell.8", "cifspacing", "mvnwell"),
    ("NW", "PDIFFenclosure"): Drc("diff/tap.17", "surround"),
    ("NW", "NTAPenclosure"): Drc("diff/tap.19", "surround"),

    ("NDIFF", "width"): Drc("diff/tap.14", "width"),
    ("NDIFF", "space"): Drc("diff/tap.15a", "spacing"),
    ("NDIFF", "gatewidth"): Drc("diff/tap.2", "edge4way", "allfetsstd"),
    ("NDIFF", "COenclosure"): Drc("licon.5a", "surround", "mvndc"),
    ("NDIFF", "COencOpposite"): Drc("licon.5c", "surround", "mvndc"),
    ("NDIFF", "POextension"): Drc("poly.7", "overhang", "mvnfet"),
    ("NDIFF", "NTAPspace"): Drc("diff/tap.3", "spacing", "alldiffmv"),
    ("NDIFF", "PTAPspace"): Drc("diff/tap.15b", "spacing"),
    ("NDIFF", "NWspace"): Drc("diff/tap.9", "spacing", "*mvndiff"),

    ("PDIFF", "width"): Drc("diff/tap.14", "width"),
    ("PDIFF", "space"): Drc("diff/tap.15a", "spacing"),
    ("PDIFF", "gatewidth"): Drc("diff/tap.2", "edge4way", "allfetsstd"),
    ("PDIFF", "COenclosure"): Drc("licon.5a", "surround", "mvpdc"),
    ("PDIFF", "COencOpposite"): Drc("licon.5c", "surround", "mvpdc"),
    ("PDIFF", "POextension"): Drc("poly.7", "overhang", "mvpfet"),
    ("PDIFF", "NTAPspace"): Drc("diff/tap.3", "spacing", "alldiffmv"),
    ("PDIFF", "PTAPspace"): Drc("diff/tap.20 + diff/tap.17,19", "spacing"),

    ("NTAP", "width"): Drc("diff/tap.1", "width", "*mvnsd"),
    ("NTAP", "space"): Drc("diff/tap.3", "spacing", "alldiffmv"),
    ("NTAP", "COencOpposite"): Drc("licon.7", "surround", "mvnsc"),
    ("PTAP", "width"): Drc("diff/tap.1", "width", "*mvpsd"),
    ("PTAP", "space"): Drc("diff/tap.3", "spacing", "alldiffmv"),
    ("PTAP", "COencOpposite"): Drc("licon.7", "surround", "mvpsc"),
    ("PTAP", "NWspace"): Drc("diff/tap.11", "spacing", "*mvpsd"),

    ("PO", "width"): Drc("poly.1a", "width"),
    ("PO", "space"): Drc("poly.2", "spacing", "allpoly"),
    ("PO", "endcap"): Drc("poly.8", "overhang", "allfetsstd"),
    ("PO", "DIFFspace"): Drc("poly.4", "spacing"),
    ("PO", "TAPspace"): Drc("poly.5", "spacing", "*mvnsd"),
    ("PO", "COenclosure"): Drc("licon.8", "surround"),
    ("PO", "COencOpposite"): Drc("licon.8a", "surround"),

    ("CO", "width"): Drc("licon.1", "width", "mvndc"),
    ("CO", "space"): Drc("licon.2", "spacing", "allndiffcont"),
    ("CO", "cut"): Squares("licon.1", "CONT", 1),
    ("CO", "cutspace"): Squares("licon.2", "CONT", 2),
    ("CO", "cutborder"): Squares("squares-grid border of CONT", "CONT", 0),
    ("CO", "POgatespace"): Drc("licon.11", "spacing", "mvnfet"),
    ("CO", "DIFFspace"): Drc("licon.14", "spacing"),
    ("CO", "PDIFFspace"): Drc("licon.9 + psdm.5a", "spacing"),

    ("NPC", "width"): Fixed("npc.1", 0.27),
    ("NPC", "space"): Fixed("npc.2", 0.27),
    ("NPC", "COenclosure"): Fixed("licon.15", 0.10),
    ("NP", "width"): Fixed("nsd.1", 0.38),
    ("NP", "space"): Fixed("nsd.2", 0.38),
    ("NP", "NDIFFenclosure"): Drc("nsd.5a", "edge4way", "*mvpdiff"),
    ("NP", "NTAPenclosure"): Drc("nsd.5b", "edge4way", "*mvnsd"),
    ("PP", "width"): Fixed("psd.1", 0.38),
    ("PP", "space"): Fixed("psd.2", 0.38),
    ("PP", "PDIFFenclosure"): Drc("psd.5a", "edge4way", "*mvndiff"),
    ("PP", "PTAPenclosure"): Drc("psd.5b", "edge4way", "*mvpsd"),
    ("HVI", "width"): Fixed("hvi.1", 0.60),
    ("HVI", "space"): Fixed("hvi.2a", 0.70),
    ("HVNTM", "width"): Drc("hvntm.1", "cifwidth"),
    ("HVNTM", "space"): Drc("hvntm.2", "cifspacing"),
    ("HVNTM", "NDIFFenclosure"): Fixed("hvntm.3", 0.185),

    ("M1", "width"): Drc("li.1", "width", "*li"),
    ("M1", "space"): Drc("li.3", "spacing"),
    ("M1", "COenclosure"): Fixed("li.5", 0.0),
    ("M1", "COencOpposite"): Drc("li.5", "surround"),
    ("M1", "VIA1enclosure"): Fixed("ct.4", 0.0),
    ("M1", "VIA1encOpposite"): Fixed("ct.4", 0.0),
    ("VIA1", "width"): Drc("mcon.1", "width"),
    ("VIA1", "space"): Drc("mcon.2", "spacing"),
    ("VIA1", "cut"): Squares("mcon.1", "MCON", 1),
    ("VIA1", "cutspace"): Squares("mcon.2", "MCON", 2),
    ("VIA1", "cutborder"): Squares("squares-grid border of MCON", "MCON", 0),
    ("M2", "width"): Drc("met1.1", "width"),
    ("M2", "space"): Drc("met1.2", "spacing"),
    ("M2", "VIA1enclosure"): Drc("met1.4", "surround"),
    ("M2", "VIA1encOpposite"): Drc("met1.5", "surround"),
    ("M2", "VIA2enclosure"): Fixed("via.4a - via.4a", 0.0),
    ("M2", "VIA2encOpposite"): Drc("via.5a - via.4a", "surround"),
    ("VIA2", "width"): Drc("via.1a + 2 * via.4a", "width"),
    ("VIA2", "space"): Drc("via.2 - 2 * via.4a", "spacing"),
    ("VIA2", "cut"): Squares("via.1a", "VIA1", 1),
    ("VIA2", "cutspace"): Squares("via.2", "VIA1", 2),
    ("VIA2", "cutborder"): Squares("via.4a", "VIA1", 0),
    ("M3", "width"): Drc("met2.1", "width"),
    ("M3", "space"): Drc("met2.2", "spacing"),
    ("M3", "VIA2enclosure"): Fixed("met2.4 - met2.4", 0.0),
    ("M3", "VIA2encOpposite"): Drc("met2.5 - met2.4", "surround"),
    ("M3", "VIA3enclosure"): Fixed("via2.4 - via2.4", 0.0),
    ("M3", "VIA3encOpposite"): Drc("via2.4a - via2.4", "surround"),
    ("VIA3", "width"): Drc("via2.1a + 2 * via2.4", "width"),
    ("VIA3", "space"): Drc("via2.2 - 2 * via2.4", "spacing"),
    ("VIA3", "cut"): Squares("via2.1a", "VIA2", 1),
    ("VIA3", "cutspace"): Squares("via2.2", "VIA2", 2),
    ("VIA3", "cutborder"): Squares("via2.4", "VIA2", 0),
    ("M4", "width"): Drc("met3.1", "width"),
    ("M4", "space"): Drc("met3.2", "spacing"),
    ("M4", "VIA3enclosure"): Drc("met3.4", "surround"),
    ("M4", "VIA3encOpposite"): Drc("met3.4", "surround"),
    ("M4", "VIA4enclosure"): Fixed("via3.4 - via3.4", 0.0),
    ("M4", "VIA4encOpposite"): Drc("via3.5 - via3.4", "surround"),
    ("VIA4", "width"): Drc("via3.1 + 2 * via3.4", "width", "v3"),
    ("VIA4", "space"): Drc("via3.2 - 2 * via3.4", "spacing", "v3"),
    ("VIA4", "cut"): Squares("via3.1", "VIA3", 1),
    ("VIA4", "cutspace"): Squares("via3.2", "VIA3", 2),
    ("VIA4", "cutborder"): Squares("via3.4", "VIA3", 0),
    ("M5", "width"): Drc("met4.1", "width"),
    ("M5", "space"): Drc("met4.2", "spacing"),
    ("M5", "VIA4enclosure"): Drc("met4.3 - via3.4", "surround", "v3"),
    ("M5", "VIA4encOpposite"): Drc("met4.3 - via3.4", "surround", "v3"),
}

DEVICE_RULES = {
    "nch_hv": Drc("poly.13", "edge4way", "mvnfet"),
    "pch_hv": Drc("poly.13", "edge4way", "mvpfet"),
}


# CHECK

def check_links(tech):
    problems = []
    for layer in tech.layers.values():
        for field, back in (("next", "previous"), ("previous", "next")):
            other = getattr(layer, field)
            if not other:
                continue
            if other not in tech.layers:
                problems.append(f"layer {layer.name} has {field} {other}, which is no layer")
            elif getattr(tech.layers[other], back) != layer.name:
                problems.append(f"layer {layer.name} has {field} {other}, but {other} has {back} "
                                f"{getattr(tech.layers[other], back) or 'empty'}")
        for field in ("pin", "res"):
            other = getattr(layer, field)
            if other and other not in tech.layers:
                problems.append(f"layer {layer.name} has {field} {other}, which is no layer")
    try:
        chain = tech.chain(BOTTOM_METAL, TOP_METAL)
    except TechError as error:
        problems.append(str(error).removeprefix(f"{tech.path}: "))
        return problems
    materials = [tech.layers[name].material for name in chain]
    if materials != ["metal", "cut"] * (len(chain) // 2) + ["metal"]:
        problems.append(f"the chain {' '.join(chain)} does not alternate metal and cut")
    for name in chain:
        layer = tech.layers[name]
        if layer.material == "metal" and not (layer.pin and layer.res):
            problems.append(f"metal {name} lacks a pin or res variant")
    return problems


def check_gds(tech, kit):
    problems = []
    pins = {layer.pin for layer in tech.layers.values() if layer.pin}
    for layer in tech.layers.values():
        pairs = kit.calma(layer.alias, pin=layer.name in pins)
        written = " or ".join(f"{number}/{datatype}" for number, datatype in sorted(pairs))
        what = f"{layer.alias} pins" if layer.name in pins else layer.alias
        if layer.number is None:
            if pairs:
                problems.append(f"layer {layer.name} has no GDS number, but the kit writes {what} on {written}")
        elif not pairs:
            problems.append(f"layer {layer.name} is {layer.number}/{layer.datatype}, "
                            f"but no calma line of the kit writes {what}")
        elif (layer.number, layer.datatype) not in pairs:
            problems.append(f"layer {layer.name} is {layer.number}/{layer.datatype}, but the kit writes {what} on {written}")
    return problems


def compare(label, tech_um, source, kit):
    try:
        kit_um = source.value(kit)
    except TechError as error:
        return [f"{label}: {error}"]
    if um(tech_um) != um(kit_um):
        return [f"{label} is {tech_um:g} um, but the kit's {source.name} is {kit_um:g} um"]
    return []


def check_rules(tech, kit):
    problems = []
    for group, values in tech.rules.items():
        if group in PROJECT_GROUPS + LEF_GROUPS:
            continue
        for key in values:
            if (group, key) not in KIT_RULES:
                problems.append(f"rule {group}.{key} has no kit rule to compare with")
    for (group, key), source in KIT_RULES.items():
        try:
            value = tech.rule_um(group, key)
        except TechError as error:
            problems.append(str(error).removeprefix(f"{tech.path}: "))
            continue
        problems += compare(f"rule {group}.{key}", value, source, kit)
    for generic, source in DEVICE_RULES.items():
        try:
            length = tech.device(generic).min_length
        except TechError as error:
            problems.append(str(error).removeprefix(f"{tech.path}: "))
            continue
        if length is None:
            problems.append(f"device {generic} has no minlength")
        else:
            problems += compare(f"device {generic} minlength", to_um(length), source, kit)
    return problems


def check_route(tech):
    problems = []
    metals = {name for name, layer in tech.layers.items() if layer.material == "metal" and layer.pin}
    route = tech.route
    if route["pinlayer"] not in metals:
        problems.append(f"ROUTE pinlayer {route['pinlayer']} is not a routing metal")
    for name, direction in route["directions"].items():
        if name not in metals or direction not in ("h", "v"):
            problems.append(f"ROUTE direction {name} {direction} is not a metal with h or v")
    for name in sorted(metals - set(route["directions"])):
        problems.append(f"metal {name} has no ROUTE direction")
    return problems


# The router's horizontal grid is its step along x, which is the pitch of the vertical tracks.
TEMPLATE_RULES = {("ROUTE", "horizontalgrid"): ("tracks", "vertical_pitch"),
                  ("ROUTE", "verticalgrid"): ("tracks", "horizontal_pitch"),
                  ("CELL", "width"): ("site", "width"),
                  ("CELL", "height"): ("site", "height")}


def check_template(tech, template):
    problems = []
    for (group, key), (section, name) in TEMPLATE_RULES.items():
        try:
            value = tech.rule(group, key)
        except TechError as error:
            problems.append(str(error).removeprefix(f"{tech.path}: "))
            continue
        if value != template.a(section, name):
            problems.append(f"rule {group}.{key} is {to_um(value):g} um, but the template's {section}.{name} "
                            f"is {template.get(section, name):g} um")
    return problems


def check_kit_name(tech, kit):
    techlib = tech.technology.get("techlib")
    if techlib != kit_name():
        return [f"techlib is {techlib!r}, but the kit compared with is {kit_name()} ({kit})"]
    return []


def check_grid(tech, kit):
    if kit.grid is None:
        return [f"technology.grid: {kit.path} has no gridlimit in cifoutput style gdsii"]
    if tech.grid != kit.grid:
        return [f"technology.grid is {tech.grid:g} nm, but the kit's gridlimit is {kit.grid:g} nm"]
    return []


def check(path=None, kit=None, template=None):
    """Problems of the technology file against the installed kit and the row template, one string each; empty
    when it passes. Raises TechError when no kit is given and PDK_ROOT is not set."""
    kit = Path(kit) if kit else kit_path()
    try:
        tech = load(path)
    except TechError as error:
        return [str(error)]
    problems = []
    if tech.version != 2:
        problems.append(f"version is {tech.version}, not 2")
    if tech.gamma != 100:
        problems.append(f"gamma is {tech.gamma}, not 100 (angstrom per rule unit)")
    problems += check_kit_name(tech, kit)
    problems += check_links(tech)
    problems += check_route(tech)
    try:
        rows = templates.load(template)
    except templates.TemplateError as error:
        problems.append(f"{error}, so ROUTE and CELL cannot be compared with the template")
    else:
        problems += check_template(tech, rows)
    try:
        reference = Kit(kit)
    except TechError as error:
        problems.append(f"{error}, so the file cannot be compared with the kit")
    else:
        problems += check_grid(tech, reference)
        problems += check_gds(tech, reference)
        problems += check_rules(tech, reference)
    return [problem if problem.startswith(str(tech.path)) else f"{tech.path}: {problem}" for problem in problems]


def require(path=None, template=None, shown=3):
    """Raises TechError when check refuses the file, giving the first few of its problems in one line."""
    problems = check(path, template=template)
    if problems:
        prefix = f"{Path(path) if path else DEFAULT}: "
        reasons = [problem.removeprefix(prefix) for problem in problems]
        line = prefix + "; ".join(reasons[:shown])
        if len(reasons) > shown:
            line += f"; and {len(reasons) - shown} more, which python -m elkora.tech check lists"
        raise TechError(line)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elkora.tech")
    commands = parser.add_subparsers(dest="command", required=True)
    checker = commands.add_parser("check", help="compare the technology file with the installed kit and the row "
                                                "template")
    checker.add_argument("path", nargs="?", default=None)
    arguments = parser.parse_args(argv)

    path = arguments.path or DEFAULT
    try:
        kit = kit_path()
        load(path)
    except TechError as error:
        print(f"tech: {error}", file=sys.stderr)
        return 1
    problems = check(path, kit)
    for problem in problems:
        print(problem)
    if problems:
        return 1
    print(f"{path}: ok against {kit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
