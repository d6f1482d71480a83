"""The 4.07 um row template, read from template/elkora_hv.toml, and the bands every cell carries."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .geometry import Cell, Rect, um

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "template" / "elkora_hv.toml"


class TemplateError(ValueError):
    pass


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

    def new_cell(self, name, sites, tech, implants=True):
        """An empty cell of that many sites with rails, straps, wells, thick oxide and implant bands."""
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
    try:
        values = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TemplateError(f"{path}: no such template file") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from None
    return Template(values, path)
