import re
import tomllib

import gdstk
import pytest

from elkora import gds, mag, tech, template
from elkora.geometry import Cell, GeometryError, Rect, Transform, um
from elkora.template import TemplateError


@pytest.fixture(scope="module")
def real():
    return tech.load()


def cell_of(*shapes):
    cell = Cell("elkora__case", um(2.4), um(4.07))
    for layer, rect in shapes:
        cell.add(layer, rect)
    return cell


def box(x0, y0, x1, y1):
    return Rect(um(x0), um(y0), um(x1), um(y1))


def section(text, kind):
    """The rect lines under one << kind >> heading of a .mag file."""
    lines = text.splitlines()
    start = lines.index(f"<< {kind} >>") + 1
    found = []
    for line in lines[start:]:
        if line.startswith("<<"):
            break
        found.append(line)
    return found


# RECT AND TRANSFORM

def test_inverted_rect_is_refused():
    with pytest.raises(GeometryError, match="inverted"):
        Rect(100, 0, 50, 100)
    assert Rect(100, 0, 100, 100).width == 0


def test_touching_rects_do_not_overlap():
    left = Rect(0, 0, 100, 100)
    assert not left.overlaps(Rect(100, 0, 200, 100))
    assert left.overlaps(Rect(99, 0, 200, 100))
    assert left.intersection(Rect(100, 0, 200, 100)) is None
    assert left.intersection(Rect(50, 50, 200, 200)) == Rect(50, 50, 100, 100)
    assert left.union_box(Rect(150, -50, 200, 0)) == Rect(0, -50, 200, 100)
    assert left.contains(Rect(0, 0, 100, 100)) and not left.contains(Rect(0, 0, 101, 100))


def test_centred_rect_keeps_its_size():
    rect = Rect.centred(2400, 5550, 1700, 1700)
    assert rect == Rect(1550, 4700, 3250, 6400)
    assert (rect.width, rect.height, rect.area) == (1700, 1700, 1700 * 1700)


def test_transform_mirrors_then_rotates_then_moves():
    rect = Rect(0, 50, 100, 150)
    assert Transform(dx=1000, dy=0, mirror_x=True).rect(rect) == Rect(1000, -150, 1100, -50)
    assert Transform(dx=1000, dy=500, rotate_180=True).rect(rect) == Rect(900, 350, 1000, 450)
    assert Transform(mirror_x=True, rotate_180=True).rect(rect) == Rect(-100, 50, 0, 150)  # mirror about y
    assert Transform().rect(rect) == rect


def test_off_grid_length_is_refused():
    assert um(0.005) == 50
    with pytest.raises(GeometryError, match="off the 5 nm grid"):
        um(0.0025)


# CELL

def test_off_grid_shape_is_refused():
    cell = cell_of()
    cell.add("M1", Rect(0, 0, 50, 100))
    with pytest.raises(GeometryError, match="off the 5 nm grid"):
        cell.add("M1", Rect(0, 0, 50, 110))
    assert len(cell.shapes) == 1  # the refused shape is not kept


def test_pin_on_its_shape_is_kept():
    cell = cell_of(("M1", box(0.2, 0.5, 0.4, 2.0)))
    cell.pin("A", "M1", box(0.2, 0.5, 0.4, 2.0), "INPUT")
    assert [(pin.name, pin.layer, pin.direction) for pin in cell.pins] == [("A", "M1", "INPUT")]


def test_pin_past_its_shape_is_refused():
    cell = cell_of(("M1", box(0.2, 0.5, 0.4, 2.0)))
    with pytest.raises(GeometryError, match="pin A on M1 .* lies on no M1 shape"):
        cell.pin("A", "M1", box(0.2, 0.5, 0.4, 2.005))  # 5 nm past the top
    with pytest.raises(GeometryError, match="lies on no M2 shape"):
        cell.pin("A", "M2", box(0.2, 0.5, 0.4, 2.0))
    assert cell.pins == []


# GDS

def test_gds_reads_back_in_um(tmp_path, real):
    cell = cell_of(("NDIFF", box(0.15, 0.535, 1.0, 1.285)), ("M1", box(0.245, 0.575, 0.415, 1.245)))
    cell.pin("Y", "M1", box(0.245, 0.575, 0.415, 1.245), "OUTPUT")
    path = gds.write(tmp_path / "case.gds", [cell], real)

    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    assert [top.name for top in tops] == ["elkora__case"]
    assert library.unit == pytest.approx(1e-6, rel=1e-12)  # user unit of 1 um

    found = sorted((polygon.layer, polygon.datatype, len(polygon.points),
                    tuple(round(value, 6) for corner in polygon.bounding_box() for value in corner))
                   for polygon in tops[0].polygons)
    expected = sorted([
        (*real.gds("NDIFF"), 4, (0.15, 0.535, 1.0, 1.285)),
        (*real.gds("M1"), 4, (0.245, 0.575, 0.415, 1.245)),
        (*real.gds("M1_pin"), 4, (0.245, 0.575, 0.415, 1.245)),
        (*real.gds("PR"), 4, (0.0, 0.0, 2.4, 4.07))])
    assert found == expected
    assert [(label.text, label.layer, label.texttype) for label in tops[0].labels] == [("Y", *real.gds("M1_pin"))]


def test_real8_is_the_standard_units_record():
    assert gds.real8(1e-3).hex() == "3e4189374bc6a7f0"
    assert gds.real8(1e-9).hex() == "3944b82fa09b5a54"
    assert gds.real8(0) == bytes(8)
    assert gds.real8(-1.0).hex() == "c110000000000000"


# MAGIC

def test_poly_over_ndiff_is_mvnmos(real):
    cell = cell_of(("NDIFF", box(0.0, 0.0, 1.0, 0.5)), ("PO", box(0.4, -0.1, 0.6, 0.6)))
    text = mag.render(cell, [])
    assert section(text, "mvnmos") == ["rect 80 0 120 100"]  # 5 nm units
    assert "rect 0 0 80 100" in section(text, "mvndiff")
    assert "rect 80 -20 120 0" in section(text, "poly")


def test_licon_takes_the_type_of_what_it_lies_on(real):
    cell = cell_of(("PDIFF", box(0.0, 2.0, 0.5, 2.5)), ("CO", box(0.1, 2.1, 0.27, 2.27)),
                   ("PO", box(1.0, 2.0, 1.35, 2.35)), ("CO", box(1.09, 2.09, 1.26, 2.26)))
    text = mag.render(cell, [])
    assert section(text, "mvpdiffc") == ["rect 20 420 54 454"]
    assert section(text, "polycont") == ["rect 218 418 252 452"]


def test_mcon_over_licon_keeps_both_types(real):
    cell = cell_of(("NDIFF", box(0.0, 0.0, 0.5, 0.5)), ("CO", box(0.1, 0.1, 0.27, 0.27)),
                   ("M1", box(0.1, 0.1, 0.27, 0.27)), ("VIA1", box(0.1, 0.1, 0.27, 0.27)))
    text = mag.render(cell, [])
    assert section(text, "mvndiffc") == ["rect 20 20 54 54"]
    assert section(text, "viali") == ["rect 20 20 54 54"]
    assert "<< locali >>" not in text  # the li under an mcon is viali's own


def test_licon_on_nothing_is_refused():
    with pytest.raises(GeometryError, match="neither diffusion, tap nor poly"):
        mag.render(cell_of(("CO", box(0.1, 0.1, 0.27, 0.27))), [])
    with pytest.raises(GeometryError, match="poly over a tap"):
        mag.render(cell_of(("PTAP", box(0.0, 0.0, 0.5, 0.5)), ("PO", box(0.1, -0.1, 0.3, 0.6))), [])


def test_off_grid_magic_unit_is_refused():
    assert mag.internal(50) == 1
    with pytest.raises(GeometryError, match="off the 5 nm grid"):
        mag.internal(75)


def test_hvi_band_is_a_mask_hint(real):
    row = template.load().new_cell("elkora__case", 3, real)
    text = mag.render(row, [])
    # -0.33 to 1.77 um wide, -0.42 to 4.49 um tall
    assert "string MASKHINTS_HVI -66 -84 354 898" in text.splitlines()
    assert "<< hvi >>" not in text


# TEMPLATE

def test_every_template_value_loads():
    values = tomllib.loads(template.DEFAULT.read_text())
    loaded = template.load()
    count = 0
    for name, entries in values.items():
        for key, value in entries.items():
            assert loaded.get(name, key) == value
            if isinstance(value, float):
                assert loaded.a(name, key) == round(value * 10000), f"{name}.{key}"
            count += 1
    assert count >= 30
    assert (loaded.site, loaded.height, loaded.site_name) == (4800, 40700, "elkora_hv")


def test_tracks_lie_on_the_template_pitches():
    loaded = template.load()
    assert loaded.track_y(1) == um(0.555)
    assert loaded.track_x(0) == um(0.24)
    assert loaded.usable_tracks_y() == [um(0.185 + 0.37 * index) for index in range(1, 10)]


def test_missing_template_is_refused(tmp_path):
    with pytest.raises(TemplateError, match="no such template file"):
        template.load(tmp_path / "absent.toml")
    with pytest.raises(TemplateError, match="no tracks.nothing"):
        template.load().get("tracks", "nothing")


def test_garbled_template_is_refused(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[site\nwidth = = 0.48\n")
    with pytest.raises(TemplateError, match="garbled.toml"):
        template.load(path)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    return f'"{value}"' if isinstance(value, str) else repr(value)


def template_with(tmp_path, section_name, key, value):
    values = tomllib.loads(template.DEFAULT.read_text())
    values[section_name][key] = value
    lines = []
    for name, entries in values.items():
        lines.append(f"[{name}]")
        lines += [f"{entry} = {toml_value(entry_value)}" for entry, entry_value in entries.items()]
    path = tmp_path / "elkora_hv.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_rewritten_template_loads_as_the_real_one(tmp_path):
    path = template_with(tmp_path, "rails", "mcon_pitch", 0.48)
    assert template.load(path).values == template.load().values


@pytest.mark.parametrize("section_name, key, value, says", [
    ("rails", "mcon_pitch", 0, "rails.mcon_pitch is 0, not a positive length"),
    ("rails", "mcon_pitch", -0.48, "not a positive length"),
    ("tracks", "vertical_pitch", 0.0, "tracks.vertical_pitch is 0.0, not a positive length"),
    ("tracks", "horizontal_pitch", -0.005, "not a positive length"),
    ("site", "width", 0, "site.width is 0, not a positive length"),
    ("tap", "strip_height", 0, "not a positive length"),
    ("keepout", "diffusion", -0.15, "keepout.diffusion is -0.15, a negative length"),
    ("keepout", "diffusion", -0.005, "a negative length"),
    ("nwell", "side_overhang", -0.005, "a negative length"),
    ("rails", "width", 0.4801, "off the 5 nm grid"),
    ("rails", "width", "wide", "rails.width is 'wide', not a number"),
    ("rails", "width", True, "not a number"),
    ("hvi", "bottom", float("nan"), "not a finite number"),
    ("tracks", "horizontal_first", 1.5, "not a track index"),
    ("tracks", "horizontal_first", -1, "not a track index"),
    ("tracks", "horizontal_first", 10, "horizontal_first is above tracks.horizontal_last"),
    ("site", "name", "", "site.name is '', not a name"),
])
def test_template_value_past_its_limit_is_refused(tmp_path, section_name, key, value, says):
    with pytest.raises(TemplateError, match=re.escape(says)):
        template.load(template_with(tmp_path, section_name, key, value))


@pytest.mark.parametrize("section_name, key, value", [
    ("rails", "mcon_pitch", 0.005),
    ("tracks", "vertical_pitch", 0.005),
    ("keepout", "diffusion", 0.0),
    ("nwell", "side_overhang", 0),
    ("hvi", "bottom", -0.42),
    ("tracks", "horizontal_first", 9),
])
def test_template_value_at_its_limit_is_accepted(tmp_path, section_name, key, value):
    assert template.load(template_with(tmp_path, section_name, key, value)).get(section_name, key) == value


def test_template_without_a_table_or_value_is_refused(tmp_path):
    path = tmp_path / "short.toml"
    text = template.DEFAULT.read_text()
    path.write_text(text[:text.index("[keepout]")])
    with pytest.raises(TemplateError, match=r"short\.toml: no table \[keepout\]"):
        template.load(path)
    path.write_text(text.replace("mcon_offset = 0.24\n", ""))
    with pytest.raises(TemplateError, match=r"short\.toml: no rails\.mcon_offset"):
        template.load(path)
