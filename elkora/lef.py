"""Cell LEF and technology LEF writers."""

import re
from pathlib import Path

from .geometry import UM, Rect, to_um
from .tech import is_number

KIT_NAMES = {"M1": "li1", "M2": "met1", "M3": "met2", "M4": "met3", "M5": "met4",
             "VIA1": "mcon", "VIA2": "via", "VIA3": "via2", "VIA4": "via3", "NW": "nwell", "PW": "pwell"}
RAIL_LAYER = "M2"
SUPPLIES = {"POWER", "GROUND"}


class LefError(ValueError):
    pass


def number(value):
    return f"{to_um(value):.3f}"


def rect_line(rect):
    return f"RECT {number(rect.x0)} {number(rect.y0)} {number(rect.x1)} {number(rect.y1)} ;"


# ANTENNA AREAS

def antenna_areas(cell):
    """{net: (gate area, diffusion area)} in um2 from the drawn shapes. Gate area is poly of the net over
    diffusion; diffusion area is the diffusion between gates, in each piece that a licon of the net contacts."""
    diffusion = [shape.rect for shape in cell.shapes if shape.layer in ("NDIFF", "PDIFF")]
    poly = [shape for shape in cell.shapes if shape.layer == "PO"]
    cuts = [shape for shape in cell.shapes if shape.layer == "CO"]
    xs = sorted({x for rect in diffusion + [shape.rect for shape in poly] for x in (rect.x0, rect.x1)})
    ys = sorted({y for rect in diffusion + [shape.rect for shape in poly] for y in (rect.y0, rect.y1)})

    # Each tile of the grid that every edge makes is wholly inside or outside each shape.
    gates, free = {}, {}
    for i, (x0, x1) in enumerate(zip(xs, xs[1:])):
        for j, (y0, y1) in enumerate(zip(ys, ys[1:])):
            x, y = (x0 + x1) / 2, (y0 + y1) / 2
            if not any(rect.x0 < x < rect.x1 and rect.y0 < y < rect.y1 for rect in diffusion):
                continue
            area = (x1 - x0) * (y1 - y0)
            over = {shape.net for shape in poly if shape.rect.x0 < x < shape.rect.x1 and shape.rect.y0 < y < shape.rect.y1}
            if over:
                for net in over:
                    gates[net] = gates.get(net, 0) + area
            else:
                free[i, j] = (area, Rect(x0, y0, x1, y1))

    # Diffusion pieces between gates, joined where tiles share an edge.
    pieces, seen = [], set()
    for start in free:
        if start in seen:
            continue
        seen.add(start)
        stack, piece = [start], []
        while stack:
            i, j = stack.pop()
            piece.append(free[i, j])
            for neighbour in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
                if neighbour in free and neighbour not in seen:
                    seen.add(neighbour)
                    stack.append(neighbour)
        pieces.append(piece)
    spread = {}
    for piece in pieces:
        nets = {cut.net for cut in cuts for _, tile in piece
                if cut.net and cut.rect.x0 < tile.x1 and tile.x0 < cut.rect.x1 and cut.rect.y0 < tile.y1 and tile.y0 < cut.rect.y1}
        for net in nets:
            spread[net] = spread.get(net, 0) + sum(area for area, _ in piece)
    scale = UM * UM
    return {net: (gates.get(net, 0) / scale, spread.get(net, 0) / scale) for net in set(gates) | set(spread)}


def covered(rect, pins):
    return any(pin.rect.contains(rect) for pin in pins)


def cell_lef(cell, tech, site):
    """The abstract of one cell: signal pins on the routing pin layer, rails on met1, the rest of the metal as OBS."""
    pin_layer = tech.route["pinlayer"]
    if pin_layer not in KIT_NAMES:
        raise LefError(f"ROUTE pinlayer {pin_layer} is no routing layer")
    # Rows alternate R0 and MX, so every cell takes both flips.
    lines = [f"MACRO {cell.name}", f"  CLASS {cell.properties.get('LEFclass', 'CORE')} ;", "  ORIGIN 0.000 0.000 ;",
             f"  FOREIGN {cell.name} 0.000 0.000 ;", f"  SIZE {number(cell.width)} BY {number(cell.height)} ;",
             f"  SYMMETRY {cell.properties.get('LEFsymmetry', 'X Y')} ;", f"  SITE {site} ;"]
    placed = []
    antenna = antenna_areas(cell)
    for pin in cell.pins:
        layer = pin.layer if pin.use in SUPPLIES else pin_layer
        if not any(shape.layer == pin.layer and shape.rect.contains(pin.rect) for shape in cell.shapes):
            raise LefError(f"{cell.name}: pin {pin.name} lies on no {pin.layer} shape")
        placed.append(pin)
        lines.append(f"  PIN {pin.name}")
        if pin.use not in SUPPLIES:
            gate, spread = antenna.get(pin.name, (0, 0))
            if pin.direction == "OUTPUT" and not spread:
                raise LefError(f"{cell.name}: output {pin.name} reaches no diffusion")
            if not gate and not spread:
                raise LefError(f"{cell.name}: pin {pin.name} reaches no gate and no diffusion")
            if gate:
                lines.append(f"    ANTENNAGATEAREA {gate:.6f} ;")
            if spread:
                lines.append(f"    ANTENNADIFFAREA {spread:.6f} ;")
        lines += [f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if pin.use in SUPPLIES and pin.layer == RAIL_LAYER:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {KIT_NAMES[layer]} ;", f"        {rect_line(pin.rect)}", "    END", f"  END {pin.name}"]
    blocked = {}
    for shape in cell.shapes:
        if shape.layer in ("M1", "M2") and not covered(shape.rect, [pin for pin in placed if pin.layer == shape.layer]):
            blocked.setdefault(shape.layer, []).append(shape.rect)
    if blocked:
        lines.append("  OBS")
        for layer in sorted(blocked):
            lines.append(f"    LAYER {KIT_NAMES[layer]} ;")
            lines.extend(f"      {rect_line(rect)}" for rect in sorted(set(blocked[layer])))
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def library(text):
    return "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n" + text + "\nEND LIBRARY\n"


def write_cell(path, cell, tech, site):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library(cell_lef(cell, tech, site)))
    return path


def site_lef(template):
    return (f"SITE {template.site_name}\n  CLASS {template.get('site', 'class')} ;\n"
            f"  SYMMETRY {template.get('site', 'symmetry')} ;\n"
            f"  SIZE {number(template.site)} BY {number(template.height)} ;\nEND {template.site_name}\n")


# Sheet resistance (ohm/sq), area and edge capacitance (pF/um2, pF/um) and minimum area (um2) of each metal, and
# the resistance of one cut (ohm): the kit's nominal values, as its sky130_fd_sc_hd technology LEF states them.
KIT_ELECTRICAL = {
    "M1": {"rpersq": 12.8, "cpersqdist": 36.9866e-6, "edgecap": 40.697e-6, "area": 0.0561},
    "M2": {"rpersq": 0.125, "cpersqdist": 25.7784e-6, "edgecap": 40.567e-6, "area": 0.083},
    "M3": {"rpersq": 0.125, "cpersqdist": 16.9423e-6, "edgecap": 37.759e-6, "area": 0.0676},
    "M4": {"rpersq": 0.047, "cpersqdist": 12.3729e-6, "edgecap": 40.989e-6, "area": 0.24},
    "M5": {"rpersq": 0.047, "cpersqdist": 8.41537e-6, "edgecap": 36.676e-6, "area": 0.24},
    "VIA1": {"resistance": 9.3}, "VIA2": {"resistance": 4.5}, "VIA3": {"resistance": 3.41}, "VIA4": {"resistance": 3.41},
}


def pwl(points):
    return "PWL ( " + " ".join(f"( {x:g} {y:g} )" for x, y in points) + " )"


def antenna_lines(tech, name):
    """The kit's antenna model and ratios of one layer: side-area ratios and thickness on a metal, area ratios on a
    cut."""
    rules = tech.rules.get("ANTENNA")
    if not isinstance(rules, dict) or not isinstance(rules.get(name), dict):
        raise LefError(f"rules.ANTENNA gives nothing for {name}")
    entry = rules[name]
    key = "diffarearatio" if name.startswith("VIA") else "diffsidearearatio"
    points = entry.get(key)
    if (not isinstance(points, list) or len(points) < 2 or
            not all(isinstance(point, list) and len(point) == 2 and
                    all(is_number(value) for value in point)
                    for point in points) or
            [x for x, _ in points] != sorted(x for x, _ in points)):
        raise LefError(f"rules.ANTENNA.{name}.{key} is no list of [area, ratio] points in rising order")
    if name.startswith("VIA"):
        return [f"  ANTENNADIFFAREARATIO {pwl(points)} ;"]
    thickness = entry.get("thickness")
    if not is_number(thickness) or thickness <= 0:
        raise LefError(f"rules.ANTENNA.{name}.thickness is {thickness!r}, not a positive length")
    if rules.get("model") != "OXIDE1":
        raise LefError(f"rules.ANTENNA.model is {rules.get('model')!r}, not the kit's OXIDE1")
    return [f"  THICKNESS {thickness:g} ;", f"  ANTENNAMODEL {rules['model']} ;",
            f"  ANTENNADIFFSIDEAREARATIO {pwl(points)} ;"]


def via_enclosures(tech, cut):
    """The enclosure of a cut by the metal below and above, each (all sides, one direction), in angstrom.

    The technology file sizes a via as Magic draws it, the cut plus its border, so the metals' enclosure of the real
    cut is the border plus their enclosure of the drawn via.
    """
    below, above = tech.layer(cut).previous, tech.layer(cut).next
    border = tech.rule(cut, "cutborder")
    found = []
    for metal in (below, above):
        found.append((border + tech.rule(metal, f"{cut}enclosure"), border + tech.rule(metal, f"{cut}encOpposite")))
    return below, above, found


def via_lines(tech, cut):
    """A fixed via with the smallest cut, long enclosures along each metal's routing direction, and its generate rule."""
    below, above, enclosures = via_enclosures(tech, cut)
    half = tech.rule(cut, "cut") // 2
    directions = tech.route["directions"]
    name = f"{KIT_NAMES[below].upper()}{KIT_NAMES[above].upper()}_PR"
    lines = [f"VIA {name} DEFAULT", f"  LAYER {KIT_NAMES[cut]} ;", f"    RECT {number(-half)} {number(-half)} {number(half)} {number(half)} ;"]
    for metal, (side, end) in zip((below, above), enclosures):
        along_x = directions[metal] == "h"
        x, y = (half + end, half + side) if along_x else (half + side, half + end)
        lines += [f"  LAYER {KIT_NAMES[metal]} ;", f"    RECT {number(-x)} {number(-y)} {number(x)} {number(y)} ;"]
    lines += [f"END {name}", "", f"VIARULE {name} GENERATE"]
    for metal, (side, end) in zip((below, above), enclosures):
        lines += [f"  LAYER {KIT_NAMES[metal]} ;", f"    ENCLOSURE {number(side)} {number(end)} ;"]
    pitch = tech.rule(cut, "cut") + tech.rule(cut, "cutspace")
    lines += [f"  LAYER {KIT_NAMES[cut]} ;", f"    RECT {number(-half)} {number(-half)} {number(half)} {number(half)} ;",
              f"    SPACING {number(pitch)} BY {number(pitch)} ;", f"END {name}", ""]
    return lines


def tech_lef(tech, template):
    """Units, the site, the layers li1 to met4 with the template's track pitches, and the vias between them."""
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
             f"MANUFACTURINGGRID {to_um(tech.grid * 10):.3f} ;", "", site_lef(template),
             "LAYER nwell", "  TYPE MASTERSLICE ;", "END nwell", "", "LAYER pwell", "  TYPE MASTERSLICE ;", "END pwell", ""]
    directions = tech.route["directions"]
    unrouted = [name for name in tech.chain("M1", "M5") if not name.startswith("VIA") and name not in directions]
    if unrouted:
        raise LefError(f"ROUTE gives no direction for {', '.join(unrouted)}")
    for name in tech.chain("M1", "M5"):
        kit, electrical = KIT_NAMES[name], KIT_ELECTRICAL[name]
        if name.startswith("VIA"):
            _, _, ((below_side, below_end), (above_side, above_end)) = via_enclosures(tech, name)
            lines += [f"LAYER {kit}", "  TYPE CUT ;", f"  WIDTH {number(tech.rule(name, 'cut'))} ;",
                      f"  SPACING {number(tech.rule(name, 'cutspace'))} ;",
                      f"  ENCLOSURE BELOW {number(below_side)} {number(below_end)} ;",
                      f"  ENCLOSURE ABOVE {number(above_side)} {number(above_end)} ;",
                      f"  RESISTANCE {electrical['resistance']:g} ;", *antenna_lines(tech, name), f"END {kit}", ""]
            continue
        vertical = directions[name] == "v"
        pitch = template.a("tracks", "vertical_pitch" if vertical else "horizontal_pitch")
        offset = template.a("tracks", "vertical_offset" if vertical else "horizontal_offset")
        width, space = tech.rule(name, "width"), tech.rule(name, "space")
        while pitch < width + space:
            pitch, offset = 2 * pitch, 2 * offset
        lines += [f"LAYER {kit}", "  TYPE ROUTING ;", f"  DIRECTION {'VERTICAL' if vertical else 'HORIZONTAL'} ;",
                  f"  PITCH {number(pitch)} ;", f"  OFFSET {number(offset)} ;", f"  WIDTH {number(width)} ;",
                  f"  SPACING {number(space)} ;", f"  AREA {electrical['area']:g} ;",
                  f"  RESISTANCE RPERSQ {electrical['rpersq']:g} ;",
                  f"  CAPACITANCE CPERSQDIST {electrical['cpersqdist']:g} ;",
                  f"  EDGECAPACITANCE {electrical['edgecap']:g} ;", *antenna_lines(tech, name), f"END {kit}", ""]
    for name in tech.chain("M1", "M5"):
        if name.startswith("VIA"):
            lines += via_lines(tech, name)
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


# ANTENNA RULES AGAINST THE KIT
ANTENNA_KEYS = ("THICKNESS", "ANTENNAMODEL", "ANTENNADIFFSIDEAREARATIO", "ANTENNADIFFAREARATIO")
PWL_POINT = re.compile(r"\(\s*(\S+)\s+(\S+)\s*\)")


def antenna_rules(text, where):
    """{layer: {key: value}} of the antenna lines and thickness in each LAYER of a technology LEF."""
    found, layer = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if len(words) == 2 and words[0] == "LAYER":
            layer = words[1]
            found[layer] = {}
        elif words == ["END", layer]:
            layer = None
        elif layer and words and words[0] in ANTENNA_KEYS:
            if words[-1] != ";" or len(words) < 3:
                raise LefError(f"{where}:{number}: unreadable line: {line.strip()}")
            body = " ".join(words[1:-1])
            try:
                if words[0] == "ANTENNAMODEL":
                    value = body
                elif words[0] == "THICKNESS":
                    value = float(body)
                else:
                    points = PWL_POINT.findall(body)
                    if not body.startswith("PWL (") or not body.endswith(")") or not points:
                        raise ValueError
                    if len(body.split()) != 3 + 4 * len(points):
                        raise ValueError
                    value = tuple((float(x), float(y)) for x, y in points)
            except ValueError:
                raise LefError(f"{where}:{number}: unreadable line: {line.strip()}") from None
            if words[0] in found[layer]:
                raise LefError(f"{where}:{number}: {words[0]} given twice in LAYER {layer}")
            found[layer][words[0]] = value
    return found


def antenna_differences(ours, kit, layers):
    """Where two technology LEFs' antenna rules differ on the named layers, one string each."""
    differences = []
    for layer in layers:
        if layer not in ours or layer not in kit:
            differences.append(f"LAYER {layer} is missing from {'ours' if layer not in ours else 'the kit'}")
            continue
        for key in sorted(set(ours[layer]) | set(kit[layer])):
            if ours[layer].get(key) != kit[layer].get(key):
                differences.append(f"LAYER {layer} {key}: ours {ours[layer].get(key)}, the kit's {kit[layer].get(key)}")
    return differences
