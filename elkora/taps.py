"""The distance passed to OpenROAD's tapcell, derived from the latch-up rule and tapcell's own pattern."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import build
from . import tech as techfile
from . import template as templates
from .geometry import GeometryError, to_um, um
from .netlist import NetlistError

LATCH_UP = 15.0  # um, LU.2 and LU.3 of Magic's full rules
TAP = "tap_1"
MOST_ROWS = 6    # the pattern repeats every two inner rows, so six rows hold every case of top, bottom and inner rows


class TapError(ValueError):
    pass


@dataclass(frozen=True)
class RowGeometry:
    """What the derivation reads from the template and the tap cell, in angstrom."""
    site: int
    height: int
    tap_width: int
    contacts: tuple  # x of the tap's contact centres inside the tap cell
    keepout: int     # diffusion to the side edge of a cell
    n_reach: int     # the n diffusion's far edge from the VGND edge
    p_reach: int     # the p diffusion's far edge from the VPWR edge


@dataclass(frozen=True)
class Worst:
    distance: float  # um, diffusion to the nearest tap contact of its well
    along: float     # um, of that along the row
    across: float    # um, of that across the row
    edge: int        # the shared row edge, counted from the block's bottom
    x: float         # um, from the row start


def row_geometry(tech=None, template=None):
    tech = tech or techfile.load()
    template = template or templates.load()
    tap = build.generator(TAP)(tech, template)
    contacts = sorted({(shape.rect.x0 + shape.rect.x1) // 2 for shape in tap.shapes if shape.layer == "CO"})
    if not contacts:
        raise TapError(f"{tap.name} has no contact")
    n_bottom, n_top = template.n_band()
    p_bottom, p_top = template.p_band()
    return RowGeometry(site=template.site, height=template.height, tap_width=tap.width, contacts=tuple(contacts),
                       keepout=template.a("keepout", "diffusion"), n_reach=n_top, p_reach=template.height - p_bottom)


def tapcell_columns(row, rows, length, distance, geometry):
    """x of the taps that tapcell places in one row, from the row start (all in angstrom).

    The bottom and top rows get a tap every d from d on. Inner rows get one every 2d, from d in even rows and from 2d
    in odd ones, so two neighbouring rows together hold a tap every d. tapcell rounds d and 2d down to whole sites
    and places a tap only where it fits before the row end.
    """
    site = geometry.site
    single, double = distance // site * site, 2 * distance // site * site
    if single <= 0:
        raise TapError(f"a distance of {to_um(distance)} um is under one site")
    if row in (0, rows - 1):
        offset, pitch = single, single
    else:
        offset, pitch = (single if row % 2 == 0 else double), double
    columns = []
    x = offset
    while x + geometry.tap_width <= length:
        columns.append(x)
        x += pitch
    return columns


def worst_distance(distance, rows, length, geometry=None):
    """The diffusion point of a block farthest from a tap contact of its own well, for tapcell at this distance.

    Distance and length are in um. Two rows that share a rail share its well (n-well on VPWR, substrate on VGND), so
    the diffusion on either side of an edge is served by the contacts of both rows' taps on that edge. The distance is
    Euclidean, from the contact's centre to the diffusion's far edge across the row. Magic grows each contact by a
    square, which reaches farther on a diagonal, so this is the stricter reading of the rule.
    """
    geometry = geometry or row_geometry()
    distance, length = um(distance), um(length)
    columns = [tapcell_columns(row, rows, length, distance, geometry) for row in range(rows)]
    left, right = geometry.keepout, length - geometry.keepout
    worst = None
    for edge in range(rows + 1):
        across = geometry.n_reach if edge % 2 == 0 else geometry.p_reach
        contacts = sorted(x + offset for row in (edge - 1, edge) if 0 <= row < rows
                          for x in columns[row] for offset in geometry.contacts)
        if not contacts:
            return Worst(math.inf, math.inf, to_um(across), edge, to_um(left))
        points = [left, right] + [(first + second) // 2 for first, second in zip(contacts, contacts[1:])]
        for x in (point for point in points if left <= point <= right):
            along = min(abs(x - contact) for contact in contacts)
            found = math.hypot(to_um(along), to_um(across))
            if worst is None or found > worst.distance:
                worst = Worst(found, to_um(along), to_um(across), edge, to_um(x))
    return worst


def block_lengths(distance, geometry, periods=3):
    """Row lengths from the narrowest that holds a tap to a few inner-row periods, in um, one site apart."""
    site = geometry.site
    first = um(distance) // site * site + geometry.tap_width
    return [to_um(length) for length in range(first, first + periods * 2 * um(distance) + site, site)]


def worst_case(distance, geometry=None):
    """The worst point over every block of one to MOST_ROWS rows and every length that holds a tap."""
    geometry = geometry or row_geometry()
    cases = (worst_distance(distance, rows, length, geometry)
             for rows in range(1, MOST_ROWS + 1) for length in block_lengths(distance, geometry))
    return max(cases, key=lambda case: case.distance)


def checked_distance(distance, limit=LATCH_UP, geometry=None):
    """The distance, refused when some diffusion would lie beyond the latch-up limit."""
    if not math.isfinite(distance) or distance <= 0:
        raise TapError(f"-distance {distance} is not a positive length")
    try:
        um(distance)
    except GeometryError:
        raise TapError(f"-distance {distance} is off the 5 nm grid") from None
    worst = worst_case(distance, geometry)
    if worst.distance > limit:
        raise TapError(f"-distance {distance} puts diffusion {worst.distance:.3f} um from a tap contact "
                       f"({worst.along:.3f} um along the row at x = {worst.x:.3f}), over {limit} um")
    return distance


def derive_distance(limit=LATCH_UP, geometry=None):
    """The largest tapcell -distance on the site grid that keeps every diffusion within limit of a tap contact."""
    geometry = geometry or row_geometry()
    sites = um(limit) // geometry.site
    while sites > 0:
        distance = to_um(sites * geometry.site)
        if worst_case(distance, geometry).distance <= limit:
            return distance
        sites -= 1
    raise TapError(f"no tap distance keeps diffusion within {limit} um")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elkora.taps")
    parser.add_argument("--distance", type=float, help="check this tapcell -distance in um rather than derive one")
    parser.add_argument("--tech", type=Path, help="the technology file (default: tech/sky130A.json)")
    parser.add_argument("--template", type=Path, help="the row template (default: template/elkora_hv.toml)")
    arguments = parser.parse_args(argv)
    try:
        geometry = row_geometry(techfile.load(arguments.tech), templates.load(arguments.template))
        if arguments.distance is None:
            distance = derive_distance(geometry=geometry)
        else:
            distance = checked_distance(arguments.distance, geometry=geometry)
        worst = worst_case(distance, geometry)
    except (TapError, techfile.TechError, NetlistError, ValueError) as error:
        print(f"taps: {error}", file=sys.stderr)
        return 1
    print(f"tapcell -distance {distance}: worst diffusion {worst.distance:.3f} um from a tap contact "
          f"({worst.along:.3f} um along the row, {worst.across:.3f} um across, at x = {worst.x:.3f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
