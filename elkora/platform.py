"""The elkora_hv platform's GDS layer map and global-route script, read and held to the technology file."""

import math
import re
from pathlib import Path
from typing import NamedTuple

from . import files
from .lef import KIT_NAMES
from .tech import BOTTOM_METAL, TOP_METAL, TechError

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = ROOT / "platform" / "elkora_hv"
LAYER_MAP = PLATFORM / "elkora_hv.map"
FASTROUTE = PLATFORM / "fastroute.tcl"

BOUNDARY = "PR"
NET_PURPOSES = ("NET", "SPNET", "VIA")
PIN_PURPOSES = ("PIN", "LEFPIN")
ENVIRONMENT = re.compile(r"\$::env\((\w+)\)")


class PlatformError(ValueError):
    pass


class MapLine(NamedTuple):
    line: int
    layer: str
    purposes: tuple
    gds: tuple  # (number, datatype)

    def __str__(self):
        return f"line {self.line} ({self.layer} {','.join(self.purposes)})"


def pair(gds):
    return f"{gds[0]}/{gds[1]}"


# LAYER MAP

def read_map(path):
    lines = []
    for index, text in enumerate(files.text(Path(path), PlatformError, "layer map").splitlines(), 1):
        words = text.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 4 or not all(re.fullmatch(r"\d+", word) for word in words[2:]):
            raise PlatformError(f"{path}:{index}: not a layer, its purposes, a GDS number and a datatype: "
                                f"{text.strip()}")
        lines.append(MapLine(index, words[0], tuple(words[1].split(",")), (int(words[2]), int(words[3]))))
    if not lines:
        raise PlatformError(f"{path}: no layer lines")
    return lines


def text_pair(kit, alias):
    """The GDS pair of the kit's plain (not port) labels on a Magic type. The technology file names no text layer."""
    found = {layer.calma for layer in kit.layers
             if not layer.port and not layer.types
             and alias in set().union(*(kit.expand(token) for token in layer.labels))}
    if len(found) != 1:
        raise TechError(f"{kit.path}: {len(found)} text layers for {alias}, not one")
    return found.pop()


def expected_map(tech, kit):
    """{map layer: {role: GDS pair}} for the routing stack and the die area, with the role drawing, pin, text or cut."""
    expected = {"DIEAREA": {"boundary": tech.gds(BOUNDARY)}}
    for name in tech.chain(BOTTOM_METAL, TOP_METAL):
        layer = tech.layer(name)
        if layer.material == "cut":
            expected[KIT_NAMES[name]] = {"cut": tech.gds(name)}
        else:
            expected[KIT_NAMES[name]] = {"drawing": tech.gds(name), "pin": tech.gds(layer.pin),
                                         "text": text_pair(kit, layer.alias)}
    return expected


def role(entry, expected):
    """(map layer, role) that a line writes, or a problem as a string."""
    purposes = set(entry.purposes)
    if entry.layer == "DIEAREA":
        return (entry.layer, "boundary") if entry.purposes == ("ALL",) else f"{entry}: DIEAREA takes ALL alone"
    if entry.layer == "NAME":
        named = re.fullmatch(r"(\w+)/PIN", entry.purposes[0]) if len(entry.purposes) == 1 else None
        if not named or "text" not in expected.get(named.group(1), {}):
            return f"{entry}: a NAME line takes one metal of the stack and PIN"
        return named.group(1), "text"
    if entry.layer not in expected:
        return f"{entry}: {entry.layer} is no layer of the routing stack"
    if "cut" in expected[entry.layer]:
        if not purposes <= set(NET_PURPOSES):
            return f"{entry}: a cut takes only {','.join(NET_PURPOSES)}"
        return entry.layer, "cut"
    if not purposes <= set(NET_PURPOSES + PIN_PURPOSES):
        return f"{entry}: purposes other than {','.join(NET_PURPOSES + PIN_PURPOSES)}"
    return (entry.layer, "drawing") if purposes & set(NET_PURPOSES) else (entry.layer, "pin")


def check_map(lines, tech, kit):
    """Problems of a read layer map against the technology file, the kit's text layers and the purposes a routed
    block needs written; empty when it agrees."""
    expected = expected_map(tech, kit)
    problems, written = [], {}
    for entry in lines:
        found = role(entry, expected)
        if isinstance(found, str):
            problems.append(found)
            continue
        layer, kind = found
        want = expected[layer][kind]
        if entry.gds != want:
            if kind == "text":
                problems.append(f"{entry}: {pair(entry.gds)}, but the kit writes {layer} text on {pair(want)}")
            else:
                problems.append(f"{entry}: {pair(entry.gds)}, but the technology file gives {layer} {kind} "
                                f"{pair(want)}")
        written.setdefault(layer, {}).setdefault(kind, set()).update(entry.purposes)

    # COMPLETENESS
    for layer, kinds in expected.items():
        for kind in kinds:
            if kind not in written.get(layer, {}):
                problems.append(f"no {kind} line for {layer}")
                continue
            needed = {"drawing": NET_PURPOSES + PIN_PURPOSES, "cut": NET_PURPOSES}.get(kind, ())
            missing = [purpose for purpose in needed if purpose not in written[layer][kind]]
            if missing:
                problems.append(f"{layer} {kind} lacks {','.join(missing)}")
    return problems


# GLOBAL ROUTE

class GlobalRoute(NamedTuple):
    signal: tuple       # (bottom, top) layer
    adjustments: tuple  # ((bottom, top), fraction) each


def layer_range(word, where):
    ends = word.split("-")
    if len(ends) == 1:
        ends = ends * 2
    if len(ends) != 2 or not all(re.fullmatch(r"\w+", end) for end in ends):
        raise PlatformError(f"{where}: {word} is not a layer or a range of two")
    return tuple(ends)


def fraction(word, where):
    try:
        value = float(word)
    except ValueError:
        raise PlatformError(f"{where}: {word} is not a number") from None
    if not math.isfinite(value):
        raise PlatformError(f"{where}: {word} is not a number")
    return value


def read_fastroute(path, environment):
    """The signal layers and the layer adjustments of a global-route script, with $::env(NAME) taken from
    environment. Any other command is refused."""
    signal, adjustments = None, []
    for index, text in enumerate(files.text(Path(path), PlatformError, "global-route script").splitlines(), 1):
        where = f"{path}:{index}"
        unknown = [name for name in ENVIRONMENT.findall(text) if name not in environment]
        if unknown:
            raise PlatformError(f"{where}: nothing sets {', '.join(unknown)}")
        words = ENVIRONMENT.sub(lambda match: environment[match.group(1)], text).split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "set_global_routing_layer_adjustment" and len(words) == 3:
            adjustments.append((layer_range(words[1], where), fraction(words[2], where)))
        elif words[0] == "set_routing_layers" and words[1:2] == ["-signal"] and len(words) == 3:
            if signal is not None:
                raise PlatformError(f"{where}: a second set_routing_layers -signal")
            signal = layer_range(words[2], where)
        else:
            raise PlatformError(f"{where}: not read: {text.strip()}")
    if signal is None:
        raise PlatformError(f"{path}: no set_routing_layers -signal")
    return GlobalRoute(signal, tuple(adjustments))


def check_fastroute(route, bottom, top, stack):
    """Problems of the read script against the routing layers that config.mk sets, bottom and top, where stack
    lists the routing metals from the lowest up."""
    problems = []
    for end in (bottom, top):
        if end not in stack:
            problems.append(f"config.mk's routing layer {end} is not one of {' '.join(stack)}")
    if not problems and stack.index(bottom) > stack.index(top):
        problems.append(f"config.mk's routing layers {bottom} and {top} are upside down")
    if route.signal != (bottom, top):
        problems.append(f"signal layers {'-'.join(route.signal)}, but config.mk sets {bottom}-{top}")
    if not route.adjustments:
        problems.append("no layer adjustment")
    for layers, value in route.adjustments:
        if layers != (bottom, top):
            problems.append(f"adjustment on {'-'.join(layers)}, but config.mk sets {bottom}-{top}")
        # An adjustment of 1 leaves the layers no track at all.
        if not 0 <= value < 1:
            problems.append(f"adjustment {value:g} on {'-'.join(layers)} is not at least 0 and under 1")
    return problems


def routing_stack(tech):
    return [KIT_NAMES[name] for name in tech.chain(BOTTOM_METAL, TOP_METAL) if tech.layer(name).material == "metal"]
