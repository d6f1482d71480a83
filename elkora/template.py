"""The 4.07 um row template, read from template/elkora_hv.toml, and the bands every cell carries."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import files
from .geometry import Cell, GeometryError, Rect, um

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "template" / "elkora_hv.toml"


class TemplateError(ValueError):
    pass


# What each value may hold: a name, a position in um, a length in um of zero or more, a size in um above zero, or a
# track index of zero or more. Pitches are sizes, since the rails and the LEF writer step by them.
NAME, POSITION, LENGTH, SIZE, INDEX = "name", "position", "length", "size", "index"
KINDS = {
    "site": {"name": NAME, "width": SIZE, "height": SIZE, "class": NAME, "symmetry": NAME},
    "rails": {"width": SIZE, "strap_width": SIZE, "mcon_pitch": SIZE, "mcon_offset": LENGTH},
    "tracks": {"horizontal_offset": LENGTH, "horizontal_pitch": SIZE, "horizontal_first": INDEX,
               "horizontal_last": INDEX, "vertical_offset": LENGTH, "vertical_pitch": SIZE},
    "nwell": {"bottom": POSITION, "top": POSITION, "side_overhang": LENGTH},
    "hvi": {"bottom": POSITION, "top": POSITION, "side_overhang": LENGTH},
    "hvntm": {"bottom": POSITION, "top": POSITION, "side_overhang": LENGTH},
    "implant": {"nsdm_bottom": POSITION, "psdm_top": POSITION, "edge_psdm_bottom": POSITION,
                "edge_nsdm_top": POSITION},
    "diffusion": {"n_bottom": POSITION, "n_top": POSITION, "p_bottom": POSITION, "p_top": POSITION},
    "keepout": {"diffusion": LENGTH, "poly": LENGTH, "li": LENGTH, "npc": LENGTH},
    "tap": {"strip_height": SIZE},
}


def refusal(kind, value):
    """Why a value is refused for its kind, or None when it is fine."""
    if kind == NAME:
        return None if isinstance(value, str) and value else "not a name"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return "not a number"
    if not math.isfinite(value):
        return "not a finite number"
    if kind == INDEX:
        return None if isinstance(value, int) and value >= 0 else "not a track index of zero or more"
    try:
        um(value)
    except (GeometryError, ValueError, OverflowError):
        return "off the 5 nm grid"
    if kind == SIZE and value <= 0:
        return "not a positive length"
    if kind == LENGTH and value < 0:
        return "a negative length"
    return None


def checked(values, path):
    for section, kinds in KINDS.items():
        if not isinstance(values.get(section), dict):
            raise TemplateError(f"{path}: no table [{section}]")
        for key, kind in kinds.items():
            if key not in values[section]:
                raise TemplateError(f"{path}: no {section}.{key}")
            value = values[section][key]
            reason = refusal(kind, value)
            if reason:
                raise TemplateError(f"{path}: {section}.{key} is {value!r}, {reason}")
    tracks = values["tracks"]
    if tracks["horizontal_first"] > tracks["horizontal_last"]:
        raise TemplateError(f"{path}: tracks.horizontal_first is above tracks.horizontal_last")
    return values


# Every band a cell carries, by the keys of its lower and upper edge
BANDS = (
    (("nwell", "bottom"), ("nwell", "top")),
    (("hvi", "bottom"), ("hvi", "top")),
    (("hvntm", "bottom"), ("hvntm", "top")),
    (("implant", "nsdm_bottom"), ("nwell", "bottom")),
    (("nwell", "bottom"), ("implant", "psdm_top")),
    (("implant", "edge_psdm_bottom"), ("implant", "nsdm_bottom")),
    (("implant", "psdm_top"), ("implant", "edge_nsdm_top")),
    (("diffusion", "n_bottom"), ("diffusion", "n_top")),
    (("diffusion", "p_bottom"), ("diffusion", "p_top")),
    (("nwell", "bottom"), ("site", "height")),
)


@dataclass(frozen=True)
class Template:
    values: dict
    path: Path

    def get(self, section, key):
        try:
            value = self.values[section][key]
        except KeyError:
            raise TemplateError(f"{self.path}: no {section}.{key}") from None
        return value

    def a(self, section, key):
        """A length of the template in angstrom."""
        return um(self.get(section, key))

    @property
    def site(self):
        return self.a("site", "width")

    @property
    def height(self):
        return self.a("site", "height")

    @property
    def site_name(self):
        return self.get("site", "name")

    def track_x(self, index):
        return self.a("tracks", "vertical_offset") + index * self.a("tracks", "vertical_pitch")

    def track_y(self, index):
        return self.a("tracks", "horizontal_offset") + index * self.a("tracks", "horizontal_pitch")

    def usable_tracks_y(self):
        first, last = self.get("tracks", "horizontal_first"), self.get("tracks", "horizontal_last")
        return [self.track_y(index) for index in range(first, last + 1)]

    def n_band(self):
        return self.a("diffusion", "n_bottom"), self.a("diffusion", "n_top")

    def p_band(self):
        return self.a("diffusion", "p_bottom"), self.a("diffusion", "p_top")

    def check_bands(self, name):
        for low, high in BANDS:
            if self.a(*low) > self.a(*high):
                raise TemplateError(f"{self.path}: {name}: {'.'.join(low)} at {self.get(*low):g} um lies above "
                                    f"{'.'.join(high)} at {self.get(*high):g} um")

    def new_cell(self, name, sites, tech, implants=True):
        """An empty cell of that many sites with rails, straps, wells, thick oxide and implant bands."""
        self.check_bands(name)
        width, height = sites * self.site, self.height
        cell = Cell(name, width, height)
        cell.properties.update({"LEFclass": "CORE", "LEFsite": self.site_name, "LEFsymmetry": "X Y"})
        well = self.a("nwell", "side_overhang")
        cell.add("NW", Rect(-well, self.a("nwell", "bottom"), width + well, self.a("nwell", "top")))
        oxide = self.a("hvi", "side_overhang")
        cell.add("HVI", Rect(-oxide, self.a("hvi", "bottom"), width + oxide, self.a("hvi", "top")))
        tip = self.a("hvntm", "side_overhang")
        cell.add("HVNTM", Rect(-tip, self.a("hvntm", "bottom"), width + tip, self.a("hvntm", "top")))
        if implants:
            cell.add("NP", Rect(0, self.a("implant", "nsdm_bottom"), width, self.a("nwell", "bottom")))
            cell.add("PP", Rect(0, self.a("nwell", "bottom"), width, self.a("implant", "psdm_top")))

            # Row-edge bands carry the taps' strip implants across every cell, so no narrow implant gap is left
            # between two taps a few sites apart, in one row or in the two rows sharing a rail.
            cell.add("PP", Rect(0, self.a("implant", "edge_psdm_bottom"), width, self.a("implant", "nsdm_bottom")))
            cell.add("NP", Rect(0, self.a("implant", "psdm_top"), width, self.a("implant", "edge_nsdm_top")))
        self.rails(cell, tech)
        return cell

    def body_pins(self, cell, tech):
        """VPB on the cell's part of the n-well band, and VNB on a pwell marker in the substrate under the n band,
        for a cell whose devices take their bodies from the row's taps."""
        well = Rect(0, self.a("nwell", "bottom"), cell.width, cell.height)
        cell.pin("VPB", "NW", well, "INOUT", "POWER")
        size = tech.rule("M1", "width")
        middle = (self.a("implant", "nsdm_bottom") + self.a("diffusion", "n_bottom")) // 100 * 50
        marker = cell.add("PW", Rect.centred(self.track_x(0), middle, size, size))
        cell.pin("VNB", "PW", marker, "INOUT", "GROUND")

    def rails(self, cell, tech):
        half_rail, half_strap = self.a("rails", "width") // 2, self.a("rails", "strap_width") // 2
        via = tech.rule("VIA1", "width")
        for net, y in (("VGND", 0), ("VPWR", cell.height)):
            rail = cell.add("M2", Rect(0, y - half_rail, cell.width, y + half_rail), net)
            cell.add("M1", Rect(0, y - half_strap, cell.width, y + half_strap), net)
            x = self.a("rails", "mcon_offset")
            while x + via // 2 <= cell.width:
                cell.add("VIA1", Rect.centred(x, y, via, via), net)
                x += self.a("rails", "mcon_pitch")
            cell.pin(net, "M2", rail, "INOUT", "GROUND" if net == "VGND" else "POWER")


def load(path=None):
    path = Path(path or DEFAULT)
    return Template(checked(files.toml(path, TemplateError, "template file"), path), path)
