import re
from pathlib import Path

from .tech import BOTTOM_METAL, TOP_METAL

NANOMETRE = 10                          # angstrom
PIXELS_PER_UM = 60
MARGIN = 2000                           # angstrom of white round the drawing
LABEL_SIZE = 180                        # nm
LABEL_WIDTH = 0.7                       # of LABEL_SIZE a character, wide enough for capitals in common sans fonts
RANK = {"well": 0, "implant": 1, "marker": 2, "diffusion": 3, "poly": 4, "cut": 5}
OPACITY = {"well": 0.15, "implant": 0.15, "marker": 0.2, "diffusion": 0.55, "poly": 0.6, "cut": 0.9, "metal": 0.45}
COLOUR = re.compile(r"[a-z]+|#[0-9a-f]{3}|#[0-9a-f]{6}")


class RenderError(ValueError):
    pass


def nm(angstrom):
    return round(angstrom / NANOMETRE)


def stacking(tech, layer):
    """Wells, implants and markers at the bottom, then diffusion, poly and licon, then the routing chain upwards."""
    chain = tech.chain(BOTTOM_METAL, TOP_METAL)
    if layer.name in chain:
        return len(RANK) + chain.index(layer.name)
    if layer.material not in RANK:
        raise RenderError(f"{tech.path}: layer {layer.name} is of material {layer.material!r}, which has no place "
                          "in the stack")
    return RANK[layer.material]


def colour(tech, name):
    layer = tech.layer(name)
    if not COLOUR.fullmatch(layer.color):
        raise RenderError(f"{tech.path}: layer {name} has the colour {layer.color!r}, which SVG does not know")
    return layer.color


def rect(box, extra=""):
    return (f'<rect x="{nm(box.x0)}" y="{nm(-box.y1)}" width="{nm(box.x1) - nm(box.x0)}" '
            f'height="{nm(box.y1) - nm(box.y0)}"{extra}/>')


def labels(pins):
    """(name, x, y) of each pin's label, nm in SVG coordinates.

    A label that would touch one already placed moves down or up by whole lines until it is clear, because the
    pins of a dense cell lie closer than their names are long."""
    placed, found = [], []
    for pin in pins:
        x, y = nm((pin.rect.x0 + pin.rect.x1) / 2), nm(-(pin.rect.y0 + pin.rect.y1) / 2) + LABEL_SIZE // 3
        half = len(pin.name) * LABEL_WIDTH * LABEL_SIZE / 2 + LABEL_SIZE / 4
        for step in (0, 1, -1, 2, -2, 3, -3):
            shifted = y + step * LABEL_SIZE
            if not any(abs(x - other_x) < half + other_half and abs(shifted - other_y) < LABEL_SIZE
                       for other_x, other_y, other_half in placed):
                break
        placed.append((x, shifted, half))
        found.append((pin.name, x, shifted))
    return found


def svg(cell, tech, site, note):
    """The drawn shapes of a cell, the layers stacked bottom up, with its boundary, site grid and pins.

    y runs upwards in the cell and downwards in SVG, so every y is negated."""
    if "--" in note:
        raise RenderError(f"{note!r} can't stand in an XML comment")
    drawn = [shape for shape in cell.shapes if tech.layer(shape.layer).number is not None]
    layers = sorted({shape.layer for shape in drawn}, key=lambda name: (stacking(tech, tech.layer(name)), name))

    extent = cell.boundary
    for shape in drawn:
        extent = extent.union_box(shape.rect)
    extent = extent.grown(MARGIN)
    width, height = nm(extent.x1) - nm(extent.x0), nm(extent.y1) - nm(extent.y0)
    pixels = [round(size * PIXELS_PER_UM / 1000) for size in (width, height)]

    lines = [f"<!-- {note} -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{pixels[0]}" height="{pixels[1]}" '
             f'viewBox="{nm(extent.x0)} {nm(-extent.y1)} {width} {height}">',
             f"<title>{cell.name}</title>",
             f'<rect x="{nm(extent.x0)}" y="{nm(-extent.y1)}" width="{width}" height="{height}" fill="white"/>']

    # LAYERS
    for name in layers:
        layer = tech.layer(name)
        lines.append(f'<g id="{name}" fill="{colour(tech, name)}" fill-opacity="{OPACITY[layer.material]}">')
        lines += [rect(shape.rect) for shape in drawn if shape.layer == name]
        lines.append("</g>")

    # BOUNDARY AND SITES
    lines.append('<g id="sites" stroke="silver" stroke-width="10" stroke-dasharray="60 60">')
    for x in range(site, cell.width, site):
        lines.append(f'<line x1="{nm(x)}" y1="0" x2="{nm(x)}" y2="{nm(-cell.height)}"/>')
    lines.append("</g>")
    lines.append(rect(cell.boundary, ' id="boundary" fill="none" stroke="dimgray" stroke-width="25"'))

    # PINS
    lines.append('<g id="pins" fill="none" stroke="black" stroke-width="30">')
    lines += [rect(pin.rect) for pin in cell.pins]
    lines.append("</g>")
    lines.append(f'<g id="names" font-family="sans-serif" font-size="{LABEL_SIZE}" text-anchor="middle">')
    for name, x, y in labels(cell.pins):
        lines.append(f'<text x="{x}" y="{y}">{name}</text>')
    lines.append("</g>")
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def write(path, cell, tech, site, note):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(svg(cell, tech, site, note))
    return path
