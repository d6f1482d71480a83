"""Magic .mag writer for the sky130A technology, magscale 1 2 (5 nm internal units).

Magic paints one type a tile and plane, so the drawn layers are cut into elementary tiles and each tile is given the
Magic type that its stack of layers makes (poly over n diffusion is mvnmos, a licon on p diffusion is mvpdiffc).
Implants, hvntm and hvi are derived by Magic itself when it writes GDS, and the drawn bands are passed as MASKHINTS so
that the written GDS carries them whole.
"""

from pathlib import Path

from .geometry import GRID, GeometryError, Rect

HINTED = {"NP": "NSDM", "PP": "PSDM", "HVNTM": "HVNTM", "HVI": "HVI", "NPC": "NPC"}
DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "bidirectional"}
METALS = ["M1", "M2", "M3", "M4", "M5"]
CUTS = {"VIA1": "viali", "VIA2": "via1", "VIA3": "via2", "VIA4": "via3"}
METAL_TYPES = {"M1": "locali", "M2": "metal1", "M3": "metal2", "M4": "metal3", "M5": "metal4"}

CONTACTS = [("PO", "polycont"), ("NTAP", "mvnsubdiffcont"), ("PTAP", "mvpsubdiffcont"), ("PDIFF", "mvpdiffc")]
DIFFUSIONS = [("NTAP", "mvnsubdiff"), ("PTAP", "mvpsubdiff"), ("PDIFF", "mvpdiff")]
ORDER = [
    "nwell", "pwell", "mvnmos", "mvpmos", "mvndiff", "mvpdiff", "mvndiode", "mvnsubdiff", "mvpsubdiff", "poly",
    "mvndiffc", "mvpdiffc", "mvndiodec", "mvnsubdiffcont", "mvpsubdiffcont", "polycont",
    "locali", "viali", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4"]


def active_type(stack):
    diode = "DIODE" in stack
    if "CO" in stack:
        if "NDIFF" in stack:
            return "mvndiodec" if diode else "mvndiffc"
        for layer, kind in CONTACTS:
            if layer in stack:
                return kind
        raise GeometryError("a licon lies on neither diffusion, tap nor poly")
    if "PO" in stack:
        if "NDIFF" in stack:
            return "mvnmos"
        if "PDIFF" in stack:
            return "mvpmos"
        if stack & {"NTAP", "PTAP"}:
            raise GeometryError("poly over a tap")
        return "poly"
    if "NDIFF" in stack:
        return "mvndiode" if diode else "mvndiff"
    for layer, kind in DIFFUSIONS:
        if layer in stack:
            return kind
    return None


def plane_types(stack):
    """The Magic types that one elementary tile holds, one a plane."""
    kinds = []
    if "NW" in stack:
        kinds.append("nwell")
    elif "PW" in stack:
        kinds.append("pwell")
    active = active_type(stack)
    if active:
        kinds.append(active)
    contact_on_li = active and (active.endswith("c") or active.endswith("cont"))
    for index, metal in enumerate(METALS):
        cut_below = f"VIA{index}" if index else None
        cut_above = f"VIA{index + 1}" if index < 4 else None
        if metal == "M1" and contact_on_li:
            if "VIA1" in stack:
                kinds.append("viali")
            continue
        if cut_below in stack:
            continue
        if cut_above in stack:
            kinds.append(CUTS[cut_above])
        elif metal in stack:
            kinds.append(METAL_TYPES[metal])
    return kinds


def tiles(cell):
    """{magic type: [Rect]} from the cell's drawn shapes, merged into horizontal strips."""
    drawn = [shape for shape in cell.shapes if shape.layer not in HINTED and shape.layer not in ("PR",)]
    xs = sorted({value for shape in drawn for value in (shape.rect.x0, shape.rect.x1)})
    ys = sorted({value for shape in drawn for value in (shape.rect.y0, shape.rect.y1)})
    found = {}
    for y0, y1 in zip(ys, ys[1:]):
        row = {}
        for x0, x1 in zip(xs, xs[1:]):
            tile = Rect(x0, y0, x1, y1)
            stack = {shape.layer for shape in drawn if shape.rect.contains(tile)}
            for kind in plane_types(stack):
                runs = row.setdefault(kind, [])
                if runs and runs[-1].x1 == x0:
                    runs[-1] = Rect(runs[-1].x0, y0, x1, y1)
                else:
                    runs.append(tile)
        for kind, runs in row.items():
            found.setdefault(kind, []).extend(runs)
    return {kind: merge_vertical(rects) for kind, rects in found.items()}


def merge_vertical(rects):
    merged = []
    for rect in sorted(rects, key=lambda rect: (rect.x0, rect.x1, rect.y0)):
        if merged and (merged[-1].x0, merged[-1].x1, merged[-1].y1) == (rect.x0, rect.x1, rect.y0):
            merged[-1] = Rect(rect.x0, merged[-1].y0, rect.x1, rect.y1)
        else:
            merged.append(rect)
    return sorted(merged, key=lambda rect: (rect.y0, rect.x0))


def internal(angstrom):
    if angstrom % GRID:
        raise GeometryError(f"{angstrom} A is off the 5 nm grid")
    return angstrom // GRID


def rect_text(rect):
    return " ".join(str(internal(value)) for value in (rect.x0, rect.y0, rect.x1, rect.y1))


def render(cell, ports, labels=()):
    """ports: [(name, magic layer, Rect, direction, use)] in port order; labels: [(name, magic layer, Rect)] that
    name a well or the substrate, each joining the port of its name."""
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    found = tiles(cell)
    for kind in ORDER:
        if kind in found:
            lines.append(f"<< {kind} >>")
            lines.extend(f"rect {rect_text(rect)}" for rect in found[kind])
    unknown = set(found) - set(ORDER)
    if unknown:
        raise GeometryError(f"no place for Magic types {sorted(unknown)}")
    lines.append("<< labels >>")
    for number, (name, layer, rect, direction, use) in enumerate(ports, 1):
        lines.append(f"flabel {layer} s {rect_text(rect)} 0 FreeSans 100 0 0 0 {name}")
        lines.append(f"port {number} nsew {use.lower()} {DIRECTIONS[direction]}")
    numbers = {port[0]: (number, port[4]) for number, port in enumerate(ports, 1)}
    for name, layer, rect in labels:
        number, use = numbers[name]
        lines.append(f"flabel {layer} s {rect_text(rect)} 0 FreeSans 100 0 0 0 {name}")
        lines.append(f"port {number} nsew {use.lower()} bidirectional")
    lines.append("<< properties >>")
    lines.append(f"string FIXED_BBOX 0 0 {internal(cell.width)} {internal(cell.height)}")
    for layer, mask in sorted(HINTED.items(), key=lambda item: item[1]):
        rects = [shape.rect for shape in cell.shapes if shape.layer == layer]
        if rects:
            lines.append(f"string MASKHINTS_{mask} " + " ".join(rect_text(rect) for rect in rects))
    for key, value in cell.properties.items():
        lines.append(f"string {key} {value}")
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def write(path, cell, ports, labels=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(cell, ports, labels))
    return path
