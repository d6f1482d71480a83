import json

import pytest

from elkora import build, lef, tech, template
from elkora.geometry import GeometryError, Pin, Rect, um
from elkora.lef import LefError

KIT_NAMES = {"M1": "li1", "M2": "met1"}


@pytest.fixture(scope="module")
def real():
    return tech.load()


@pytest.fixture(scope="module")
def rows():
    return template.load()


@pytest.fixture(scope="module")
def cells(real, rows):
    return {name: build.generator(name)(real, rows) for name in build.cell_names()}


def tech_with_pinlayer(tmp_path, layer):
    data = json.loads(tech.DEFAULT.read_text())
    data["rules"]["ROUTE"]["pinlayer"] = layer
    path = tmp_path / "sky130A.json"
    path.write_text(json.dumps(data, indent=1))
    return tech.load(path)


def angstrom(text):
    return round(float(text) * 10000)


def parse(text):
    """{"pins": {name: {"use", "shape", "layers": {layer: [Rect]}}}, "obs": {layer: [Rect]}} of one macro."""
    pins, obstructions, current, layer = {}, {}, None, None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "PIN":
            current = pins.setdefault(fields[1], {"use": None, "shape": None, "layers": {}})
        elif fields[0] == "OBS":
            current = {"layers": obstructions}
        elif fields[0] == "END" and len(fields) == 2 and current is not None and fields[1] in pins:
            current = None
        elif fields[0] == "USE":
            current["use"] = fields[1]
        elif fields[0] == "SHAPE":
            current["shape"] = fields[1]
        elif fields[0] == "LAYER":
            layer = fields[1]
        elif fields[0] == "RECT":
            current["layers"].setdefault(layer, []).append(Rect(*(angstrom(value) for value in fields[1:5])))
    return {"pins": pins, "obs": obstructions}


# CELL LEF

def test_signal_pins_on_li_and_rails_on_met1(real, cells):
    macro = parse(lef.cell_lef(cells["inv_1"], real, "elkora_hv"))
    assert real.route["pinlayer"] == "M1"
    assert set(macro["pins"]) == {"A", "Y", "VGND", "VPWR"}
    for name in ("A", "Y"):
        assert list(macro["pins"][name]["layers"]) == ["li1"]
        assert macro["pins"][name]["use"] == "SIGNAL"
    assert macro["pins"]["VGND"]["use"] == "GROUND" and macro["pins"]["VPWR"]["use"] == "POWER"
    for name in ("VGND", "VPWR"):
        assert list(macro["pins"][name]["layers"]) == ["met1"]
        assert macro["pins"][name]["shape"] == "ABUTMENT"


def test_pinlayer_m2_still_writes_pins_on_met1(tmp_path, rows):
    # The planted pin-layer fault: the LEF is written, and signoff's lef check is what fails.
    faulty = tech_with_pinlayer(tmp_path, "M2")
    cell = build.generator("inv_1")(faulty, rows)
    macro = parse(lef.cell_lef(cell, faulty, "elkora_hv"))
    for name in ("A", "Y"):
        assert list(macro["pins"][name]["layers"]) == ["met1"]
    assert list(macro["pins"]["VGND"]["layers"]) == ["met1"]


def test_unknown_pinlayer_is_refused(tmp_path, rows):
    faulty = tech_with_pinlayer(tmp_path, "M9")
    cell = build.generator("inv_1")(tech.load(), rows)
    with pytest.raises(LefError, match="ROUTE pinlayer M9 is no routing layer"):
        lef.cell_lef(cell, faulty, "elkora_hv")


def test_pin_on_no_shape_is_refused(real, rows):
    cell = build.generator("inv_1")(real, rows)
    cell.pins.append(Pin("Z", "M1", Rect(0, um(1.0), um(0.17), um(1.5)), "OUTPUT"))  # bypasses Cell.pin on purpose
    with pytest.raises((LefError, GeometryError), match="pin Z lies on no M1 shape"):
        lef.cell_lef(cell, real, "elkora_hv")


def test_pin_just_past_its_shape_is_refused(real, rows):
    cell = build.generator("inv_1")(real, rows)
    output = next(pin for pin in cell.pins if pin.name == "Y")
    grown = Rect(output.rect.x0, output.rect.y0, output.rect.x1, output.rect.y1 + 50)  # 5 nm past the strap
    cell.pins[cell.pins.index(output)] = Pin("Y", "M1", grown, "OUTPUT")
    with pytest.raises((LefError, GeometryError), match="pin Y lies on no M1 shape"):
        lef.cell_lef(cell, real, "elkora_hv")


def test_every_li_and_met1_shape_is_pin_or_obstruction(real, cells):
    for name, cell in cells.items():
        macro = parse(lef.cell_lef(cell, real, "elkora_hv"))
        for layer, kit in KIT_NAMES.items():
            covers = [rect for pin in macro["pins"].values() for rect in pin["layers"].get(kit, [])]
            covers += macro["obs"].get(kit, [])
            for rect in cell.on(layer):
                assert any(cover.contains(rect) for cover in covers), f"{name}: {kit} {rect} is neither pin nor OBS"


# TECHNOLOGY LEF

def test_tech_lef_has_the_site_and_layers(real, rows):
    text = lef.tech_lef(real, rows)
    lines = [line.strip() for line in text.splitlines()]
    site = lines.index("SITE elkora_hv")
    assert "SIZE 0.480 BY 4.070 ;" in lines[site:lines.index("END elkora_hv")]
    layers = [line.split()[1] for line in text.splitlines() if line.startswith("LAYER ")]
    assert layers == ["nwell", "pwell", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
    li = lines.index("LAYER li1")
    assert lines[li + 2:li + 4] == ["DIRECTION VERTICAL ;", "PITCH 0.480 ;"]
    met1 = lines.index("LAYER met1")
    assert lines[met1 + 2:met1 + 5] == ["DIRECTION HORIZONTAL ;", "PITCH 0.370 ;", "OFFSET 0.185 ;"]


def test_vias_enclose_the_real_cut(real, rows):
    """Magic draws a via with its border, so the tech LEF's enclosures add the border to the metals' own."""
    lines = [line.strip() for line in lef.tech_lef(real, rows).splitlines()]
    via = lines.index("LAYER via")
    assert lines[via + 2] == "WIDTH 0.150 ;"                        # via.1a
    assert lines[via + 4] == "ENCLOSURE BELOW 0.055 0.085 ;"        # via.4a, via.5a
    via3 = lines.index("LAYER via3")
    assert lines[via3 + 4] == "ENCLOSURE BELOW 0.060 0.090 ;"       # via3.4, via3.5
    assert "VIARULE LI1MET1_PR GENERATE" in lines
