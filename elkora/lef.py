"""Cell LEF and technology LEF writers."""

from pathlib import Path

from .geometry import to_um

KIT_NAMES = {"M1": "li1", "M2": "met1", "M3": "met2", "M4": "met3", "M5": "met4",
             "VIA1": "mcon", "VIA2": "via", "VIA3": "via2", "VIA4": "via3"}
SUPPLIES = {"POWER", "GROUND"}


class LefError(ValueError):
    pass


def number(value):
    return f"{to_um(value):.3f}"


def rect_line(rect):
    return f"RECT {number(rect.x0)} {number(rect.y0)} {number(rect.x1)} {number(rect.y1)} ;"


def covered(rect, pins):
    return any(pin.rect.contains(rect) for pin in pins)


def cell_lef(cell, tech, site):
    """The abstract of one cell: signal pins on the routing pin layer, rails on met1, the rest of the metal as OBS."""
    pin_layer = tech.route["pinlayer"]
    if pin_layer not in KIT_NAMES:
        raise LefError(f"ROUTE pinlayer {pin_layer} is no routing layer")
    lines = [f"MACRO {cell.name}", "  CLASS CORE ;", "  ORIGIN 0.000 0.000 ;", f"  FOREIGN {cell.name} 0.000 0.000 ;",
             f"  SIZE {number(cell.width)} BY {number(cell.height)} ;", "  SYMMETRY Y ;",
             f"  SITE {site} ;"]
    placed = []
    for pin in cell.pins:
        layer = pin.layer if pin.use in SUPPLIES else pin_layer
        if not any(shape.layer == pin.layer and shape.rect.contains(pin.rect) for shape in cell.shapes):
            raise LefError(f"{cell.name}: pin {pin.name} lies on no {pin.layer} shape")
        placed.append(pin)
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if pin.use in SUPPLIES:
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


def tech_lef(tech, template):
    """Units, the site, and the routing and cut layers li1 to met4 with the template's track pitches."""
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
             f"MANUFACTURINGGRID {to_um(tech.grid * 10):.3f} ;", "", site_lef(template)]
    directions = tech.route["directions"]
    for name in tech.chain("M1", "M5"):
        kit = KIT_NAMES[name]
        if name.startswith("VIA"):
            lines += [f"LAYER {kit}", "  TYPE CUT ;", f"  WIDTH {number(tech.rule(name, 'cut'))} ;",
                      f"  SPACING {number(tech.rule(name, 'cutspace'))} ;", f"END {kit}", ""]
            continue
        vertical = directions[name] == "v"
        pitch = template.a("tracks", "vertical_pitch" if vertical else "horizontal_pitch")
        offset = template.a("tracks", "vertical_offset" if vertical else "horizontal_offset")
        width, space = tech.rule(name, "width"), tech.rule(name, "space")
        while pitch < width + space:
            pitch, offset = 2 * pitch, 2 * offset
        lines += [f"LAYER {kit}", "  TYPE ROUTING ;", f"  DIRECTION {'VERTICAL' if vertical else 'HORIZONTAL'} ;",
                  f"  PITCH {number(pitch)} ;", f"  OFFSET {number(offset)} ;", f"  WIDTH {number(width)} ;",
                  f"  SPACING {number(space)} ;", f"END {kit}", ""]
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"
