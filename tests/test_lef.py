import json
import os
from pathlib import Path

import pytest

from elkora import build, lef, tech, template
from elkora.geometry import GeometryError, Pin, Rect, um
from elkora.lef import LefError
from elkora.netlist import read_schematic

KIT_TLEF = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "techlef"
            / "sky130_fd_sc_hd__nom.tlef")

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


def tech_with(tmp_path, change):
    data = json.loads(tech.DEFAULT.read_text())
    change(data)
    path = tmp_path / "sky130A.json"
    path.write_text(json.dumps(data, indent=1))
    return tech.load(path)


def tech_with_pinlayer(tmp_path, layer):
    return tech_with(tmp_path, lambda data: data["rules"]["ROUTE"].update(pinlayer=layer))


def angstrom(text):
    return round(float(text) * 10000)


def parse(text):
    """{"size": (width, height), "pins": {name: {"use", "shape", "layers": {layer: [Rect]}}}, "obs": {layer: [Rect]}}
    of one macro; a RECT line that does not read is refused."""
    pins, obstructions, current, layer, size = {}, {}, None, None, None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "SIZE":
            size = (angstrom(fields[1]), angstrom(fields[3]))
        elif fields[0] == "PIN":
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
            try:
                if len(fields) != 6 or fields[5] != ";":
                    raise ValueError
                rect = Rect(*(angstrom(value) for value in fields[1:5]))
            except ValueError:
                raise ValueError(f"unreadable line: {line.strip()}") from None
            current["layers"].setdefault(layer, []).append(rect)
    return {"size": size, "pins": pins, "obs": obstructions}


# CELL LEF

def test_signal_pins_on_li_and_rails_on_met1(real, cells):
    macro = parse(lef.cell_lef(cells["inv_1"], real, "elkora_hv"))
    assert real.route["pinlayer"] == "M1"
    assert set(macro["pins"]) == {"A", "Y", "VGND", "VNB", "VPB", "VPWR"}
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


# ACCESS POINTS

def covers(rects, room):
    """Whether the union of rects holds room, judged tile by tile between every edge that falls inside it."""
    pieces = [piece for piece in (rect.intersection(room) for rect in rects) if piece]
    xs = sorted({room.x0, room.x1} | {piece.x0 for piece in pieces} | {piece.x1 for piece in pieces})
    ys = sorted({room.y0, room.y1} | {piece.y0 for piece in pieces} | {piece.y1 for piece in pieces})
    return all(any(piece.contains(Rect(x0, y0, x1, y1)) for piece in pieces)
               for x0, x1 in zip(xs, xs[1:]) for y0, y1 in zip(ys, ys[1:]))


def access_points(macro, name, rows, mcon):
    """The track crossings of the macro at which an mcon's room lies on the li1 rectangles of pin name."""
    rects = macro["pins"].get(name, {"layers": {}})["layers"].get("li1")
    if not rects:
        raise ValueError(f"pin {name} has no li1 rectangle")
    if macro["size"] is None:
        raise ValueError("the macro has no SIZE")
    columns = range(rows.a("tracks", "vertical_offset"), macro["size"][0], rows.a("tracks", "vertical_pitch"))
    tracks = [rows.a("tracks", "horizontal_offset") + index * rows.a("tracks", "horizontal_pitch")
              for index in range(rows.get("tracks", "horizontal_first"), rows.get("tracks", "horizontal_last") + 1)]
    half = mcon // 2
    return [(x, y) for x in columns for y in tracks if covers(rects, Rect(x - half, y - half, x + half, y + half))]


def macro_text(*pins):
    """A 2.4 um macro of signal pins, each (name, layer, [(x0, y0, x1, y1) in um])."""
    lines = ["MACRO elkora__case", "  SIZE 2.400 BY 4.070 ;"]
    for name, layer, rects in pins:
        lines += [f"  PIN {name}", "    USE SIGNAL ;", "    PORT", f"      LAYER {layer} ;"]
        lines += [f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in rects]
        lines += ["    END", f"  END {name}"]
    return "\n".join(lines + ["END elkora__case"]) + "\n"


def count(rows, mcon, *rects):
    return len(access_points(parse(macro_text(("A", "li1", list(rects)))), "A", rows, mcon))


def test_every_signal_pin_of_a_wide_cell_has_two_access_points(real, rows, cells):
    mcon = real.rule("VIA1", "width")
    short, checked = [], 0
    for name, cell in cells.items():
        if cell.width < 3 * rows.site:
            continue
        macro = parse(lef.cell_lef(cell, real, "elkora_hv"))
        for pin in cell.pins:
            if pin.use == "SIGNAL":
                points = access_points(macro, pin.name, rows, mcon)
                checked += 1
                if len(points) < 2:
                    short.append(f"{name} {pin.name}: {len(points)}")
    assert short == []
    assert checked == 40  # every signal pin of diode_2, the logic cells, the drives, tiehilo_1, spare_1 and the flops


def clear_points(macro, name, rows, mcon, pad, space):
    """The access points of pin name at which an mcon's met1, pad wide and tall around the crossing, keeps space from
    every met1 rectangle of the macro's OBS along x or along y."""
    blockers = macro["obs"].get("met1", [])
    clear = []
    for x, y in access_points(macro, name, rows, mcon):
        cover = Rect(x - pad[0] // 2, y - pad[1] // 2, x + pad[0] // 2, y + pad[1] // 2)
        if all(max(cover.x0 - other.x1, other.x0 - cover.x1, cover.y0 - other.y1, other.y0 - cover.y1) >= space
               for other in blockers):
            clear.append((x, y))
    return clear


def mcon_met1(real):
    """The met1 that an mcon takes at a crossing, (width, height), with met1's enclosure of the cut."""
    cut = real.rule("VIA1", "width")
    return cut + 2 * real.rule("M2", "VIA1encOpposite"), cut + 2 * real.rule("M2", "VIA1enclosure")


def test_every_signal_pin_of_a_wide_cell_has_two_points_clear_of_its_met1(real, rows, cells):
    mcon, space = real.rule("VIA1", "width"), real.rule("M2", "space")
    short = []
    for name, cell in cells.items():
        if cell.width < 3 * rows.site:
            continue
        macro = parse(lef.cell_lef(cell, real, "elkora_hv"))
        for pin in cell.pins:
            if pin.use == "SIGNAL" and len(clear_points(macro, pin.name, rows, mcon, mcon_met1(real), space)) < 2:
                short.append(f"{name} {pin.name}")
    # Listed misses (signoff/pending, lef:access:CLK): the flip-flops' CLK pads at their committed sizes.
    assert short == ["dfrtp_1 CLK", "dfxtp_1 CLK"]


# A pin over the crossings (0.72, 1.665) and (1.2, 1.665); an mcon's met1 there is 0.29 by 0.23 um, so a blocker
# one met1 space (0.14 um) to the side of either starts at 1.485 or ends at 0.435.
CLEAR_PIN = ("A", "li1", [(0.635, 1.58, 1.285, 1.75)])
RIGHT_AT_SPACE, RIGHT_NEARER = (1.485, 1.55, 1.665, 1.78), (1.48, 1.55, 1.66, 1.78)
LEFT_AT_SPACE, LEFT_NEARER = (0.255, 1.55, 0.435, 1.78), (0.26, 1.55, 0.44, 1.78)


def clear_count(real, rows, *blockers):
    obs = ["  OBS", "    LAYER met1 ;"] + [f"      RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;"
                                            for x0, y0, x1, y1 in blockers] + ["  END"]
    text = macro_text(CLEAR_PIN)
    if blockers:
        text = text.replace("END elkora__case", "\n".join(obs) + "\nEND elkora__case")
    macro = parse(text)
    return len(clear_points(macro, "A", rows, real.rule("VIA1", "width"), mcon_met1(real), real.rule("M2", "space")))


def test_blocker_one_met1_space_away_leaves_the_point(real, rows):
    assert clear_count(real, rows) == 2
    assert clear_count(real, rows, RIGHT_AT_SPACE) == 2
    assert clear_count(real, rows, LEFT_AT_SPACE) == 2


def test_blocker_five_nm_nearer_takes_the_point(real, rows):
    assert clear_count(real, rows, RIGHT_NEARER) == 1
    assert clear_count(real, rows, LEFT_NEARER) == 1


def test_blockers_count_in_either_order(real, rows):
    assert clear_count(real, rows, RIGHT_NEARER, LEFT_AT_SPACE) == 1
    assert clear_count(real, rows, LEFT_AT_SPACE, RIGHT_NEARER) == 1
    assert clear_count(real, rows, RIGHT_NEARER, LEFT_NEARER) == 0
    assert clear_count(real, rows, LEFT_NEARER, RIGHT_NEARER) == 0


def test_two_crossings_side_by_side_and_one_five_nm_narrower(real, rows):
    mcon = real.rule("VIA1", "width")
    assert count(rows, mcon, (0.635, 1.58, 1.285, 1.75)) == 2
    assert count(rows, mcon, (0.635, 1.58, 1.28, 1.75)) == 1
    assert count(rows, mcon, (0.635, 1.58, 0.805, 2.12)) == 2
    assert count(rows, mcon, (0.635, 1.585, 0.805, 2.12)) == 1


def test_only_the_usable_met1_tracks_count(real, rows):
    # Tracks 0 and 10 run under the rails' met1, so the template leaves them out of the usable range.
    mcon = real.rule("VIA1", "width")
    assert count(rows, mcon, (0.155, 0.1, 0.325, 0.64)) == 1
    assert count(rows, mcon, (0.155, 3.43, 0.325, 3.97)) == 1


def test_two_rectangles_count_the_crossings_of_their_union(real, rows):
    mcon = real.rule("VIA1", "width")
    left, right = (0.635, 1.58, 0.805, 1.75), (1.115, 1.58, 1.285, 1.75)
    assert count(rows, mcon, left, right) == 2
    assert count(rows, mcon, right, left) == 2
    halves = (0.635, 1.58, 0.72, 1.75), (0.72, 1.58, 0.805, 1.75)
    assert count(rows, mcon, *halves) == 1
    assert count(rows, mcon, *halves[::-1]) == 1
    assert count(rows, mcon, halves[0]) == 0
    assert count(rows, mcon, (0.635, 1.58, 0.715, 1.75), halves[1]) == 0  # 5 nm apart inside the room


def test_pin_without_li_rectangle_is_refused(real, rows):
    mcon = real.rule("VIA1", "width")
    on_met1 = parse(macro_text(("A", "met1", [(0.635, 1.58, 1.285, 1.75)])))
    with pytest.raises(ValueError, match="pin A has no li1 rectangle"):
        access_points(on_met1, "A", rows, mcon)
    empty = parse(macro_text(("A", "li1", [])))
    with pytest.raises(ValueError, match="pin A has no li1 rectangle"):
        access_points(empty, "A", rows, mcon)
    with pytest.raises(ValueError, match="pin B has no li1 rectangle"):
        access_points(empty, "B", rows, mcon)


def test_macro_without_size_is_refused(real, rows):
    macro = parse(macro_text(("A", "li1", [(0.635, 1.58, 1.285, 1.75)])).replace("  SIZE 2.400 BY 4.070 ;\n", ""))
    with pytest.raises(ValueError, match="no SIZE"):
        access_points(macro, "A", rows, real.rule("VIA1", "width"))


@pytest.mark.parametrize("rect", ["RECT 0.635 1.580 1.285 ;", "RECT 0.635 1.580 1.285 one ;",
                                  "RECT 0.635 1.580 1.285 1.750", "RECT 1.285 1.580 0.635 1.750 ;"])
def test_garbled_pin_rectangle_is_refused(rect):
    text = macro_text(("A", "li1", [(0.635, 1.58, 1.285, 1.75)])).replace("RECT 0.635 1.580 1.285 1.750 ;", rect)
    with pytest.raises(ValueError, match="unreadable line"):
        parse(text)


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


# ANTENNA AREAS

def pin_lines(text, name):
    lines = [line.strip() for line in text.splitlines()]
    return lines[lines.index(f"PIN {name}"):lines.index(f"END {name}")]


def test_inv_1_input_gate_area_by_hand(real, cells):
    # One 0.5 um gate over the 0.75 um n device and the 1.5 um p device.
    assert "ANTENNAGATEAREA 1.125000 ;" in pin_lines(lef.cell_lef(cells["inv_1"], real, "elkora_hv"), "A")


def test_inv_1_output_diffusion_area_by_hand(real, cells):
    # Each drain runs from the gate past a licon to the diffusion's end: licon.5a + licon + licon.11 wide.
    rules = real.rule_um
    drain = rules("NDIFF", "COenclosure") + rules("CO", "width") + rules("CO", "POgatespace")
    assert drain == pytest.approx(0.265)
    assert f"ANTENNADIFFAREA {drain * (0.75 + 1.5):.6f} ;" in pin_lines(
        lef.cell_lef(cells["inv_1"], real, "elkora_hv"), "Y")


def test_series_node_is_no_output_diffusion(cells):
    # nand2_1's Y is the n drain and the shared p drain; the uncontacted n node between the gates is not Y's.
    n_drain, p_shared = 0.265 * 0.75, 0.28 * 1.5
    assert lef.antenna_areas(cells["nand2_1"])["Y"] == pytest.approx((0, n_drain + p_shared))


def test_shared_and_split_diffusion_by_hand(cells):
    # buf_2's X: the n and p drains between the two output gates, each 0.28 um wide. spare_1's LO: one n drain of
    # the tie, 0.285 um wide, as spare_1 draws its own rows. buf_2's n1 drains end its rows, 0.265 um wide. nand2_1's
    # series node, 0.25 um wide (the diffusion's least extension past a gate), is on no pin.
    assert lef.antenna_areas(cells["buf_2"])["X"] == pytest.approx((0, 0.28 * (0.75 + 1.2)))
    assert lef.antenna_areas(cells["spare_1"])["LO"] == pytest.approx((0, 0.285 * 0.75))
    assert lef.antenna_areas(cells["buf_2"])["n1"] == pytest.approx((1.95, 0.265 * (0.75 + 1.2)))
    pins = {pin.name for pin in cells["nand2_1"].pins}
    nand2 = lef.antenna_areas(cells["nand2_1"])
    series = 0.25 * 0.75
    total = sum(spread for _, spread in nand2.values())
    drawn = sum(rect.width * rect.height for rect in cells["nand2_1"].on("NDIFF") + cells["nand2_1"].on("PDIFF")) / 1e8
    assert total + series + sum(gate for gate, _ in nand2.values()) == pytest.approx(drawn)
    assert set(nand2) - pins == set()


def test_output_that_reaches_no_diffusion_is_refused(real, rows):
    cell = build.generator("inv_1")(real, rows)
    cell.shapes = [shape for shape in cell.shapes if shape.layer != "CO" or shape.net != "Y"]
    with pytest.raises(LefError, match="output Y reaches no diffusion"):
        lef.cell_lef(cell, real, "elkora_hv")


def test_diode_area_is_the_drawn_diode(cells):
    assert lef.antenna_areas(cells["diode_2"])["DIODE"] == pytest.approx((0, 0.37 * 1.01))


def test_gate_area_of_every_net_equals_the_schematic(real, cells):
    for name, cell in cells.items():
        wanted = {}
        for device in read_schematic(build.ROOT / "cells" / name / f"{name}.sp", real).devices:
            if "G" in device.nets:
                wanted[device.nets["G"]] = wanted.get(device.nets["G"], 0) + device.w * device.l
        found = {net: gate for net, (gate, _) in lef.antenna_areas(cell).items() if gate}
        assert found == pytest.approx(wanted), name


def test_pin_that_reaches_no_gate_or_diffusion_is_refused(real, rows):
    cell = build.generator("inv_1")(real, rows)
    cell.shapes = [shape for shape in cell.shapes if shape.layer != "PO" or shape.net != "A"]
    with pytest.raises(LefError, match="pin A reaches no gate and no diffusion"):
        lef.cell_lef(cell, real, "elkora_hv")


# ANTENNA RULES

# Our stack ends at met4 (MAX_ROUTING_LAYER), so the kit's met5 and via4 have no layer to carry them.
OUR_LAYERS = ["li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]


def kit_rules():
    path = KIT_TLEF
    return lef.antenna_rules(path.read_text(), path)


def test_written_antenna_rules_equal_the_kit_technology_lef(real, rows):
    ours = lef.antenna_rules(lef.tech_lef(real, rows), "ours")
    assert lef.antenna_differences(ours, kit_rules(), OUR_LAYERS) == []
    assert ours["met1"]["ANTENNADIFFSIDEAREARATIO"][-1] == (22.5, 11600)


@pytest.mark.parametrize("layer, key, index, value, says", [
    ("M2", "diffsidearearatio", 0, [0, 401], "LAYER met1 ANTENNADIFFSIDEAREARATIO"),
    ("VIA3", "diffarearatio", 3, [22.5, 817], "LAYER via2 ANTENNADIFFAREARATIO"),
])
def test_one_ratio_changed_fails_the_comparison(tmp_path, rows, layer, key, index, value, says):
    changed = tech_with(tmp_path, lambda data: data["rules"]["ANTENNA"][layer][key].__setitem__(index, value))
    differences = lef.antenna_differences(lef.antenna_rules(lef.tech_lef(changed, rows), "ours"), kit_rules(),
                                          OUR_LAYERS)
    assert len(differences) == 1 and differences[0].startswith(says)


def test_thickness_dropped_is_refused(tmp_path, rows):
    changed = tech_with(tmp_path, lambda data: data["rules"]["ANTENNA"]["M2"].pop("thickness"))
    with pytest.raises(LefError, match="M2.thickness is None"):
        lef.tech_lef(changed, rows)


def test_thickness_changed_fails_the_comparison(tmp_path, rows):
    changed = tech_with(tmp_path, lambda data: data["rules"]["ANTENNA"]["M4"].update(thickness=0.81))
    differences = lef.antenna_differences(lef.antenna_rules(lef.tech_lef(changed, rows), "ours"), kit_rules(),
                                          OUR_LAYERS)
    assert differences == ["LAYER met3 THICKNESS: ours 0.81, the kit's 0.8"]


def test_layer_missing_from_either_side_fails_the_comparison(real, rows):
    ours = lef.antenna_rules(lef.tech_lef(real, rows), "ours")
    kit = kit_rules()
    assert lef.antenna_differences(ours, kit, OUR_LAYERS + ["met9"]) == ["LAYER met9 is missing from ours"]
    del kit["via2"]
    assert lef.antenna_differences(ours, kit, OUR_LAYERS) == ["LAYER via2 is missing from the kit"]


@pytest.mark.parametrize("line", [
    "  ANTENNADIFFAREARATIO PWL ( ( 0 6 ) ( 0.0125 6 ) ( 0.0225 6.81 ) ( 22.5 ) ) ;",
    "  ANTENNADIFFAREARATIO PWL ( ( 0 6 ) ( 0.0125 6 ) ;",
    "  ANTENNADIFFAREARATIO PWL ( ( 0 6 ) ( 0.0125 six ) ) ;",
    "  THICKNESS 0.35",
])
def test_garbled_antenna_line_is_refused(line):
    with pytest.raises(LefError, match="unreadable line"):
        lef.antenna_rules(f"LAYER via\n  TYPE CUT ;\n{line}\nEND via\n", "case")


def test_rule_given_twice_is_refused():
    text = "LAYER met1\n  THICKNESS 0.35 ;\n  THICKNESS 0.36 ;\nEND met1\n"
    with pytest.raises(LefError, match="THICKNESS given twice"):
        lef.antenna_rules(text, "case")


@pytest.mark.parametrize("change, says", [
    (lambda rules: rules.pop("M3"), "rules.ANTENNA gives nothing for M3"),
    (lambda rules: rules["VIA2"]["diffarearatio"].reverse(), "no list of"),
    (lambda rules: rules["M1"].update(thickness=0), "thickness is 0"),
    (lambda rules: rules.update(model="OXIDE2"), "not the kit's OXIDE1"),
])
def test_antenna_group_that_cannot_be_written_is_refused(tmp_path, rows, change, says):
    changed = tech_with(tmp_path, lambda data: change(data["rules"]["ANTENNA"]))
    with pytest.raises(LefError, match=says):
        lef.tech_lef(changed, rows)


# BODY PINS

def test_body_pins_on_the_wells_of_cells_with_devices(real, cells):
    for name, cell in cells.items():
        macro = parse(lef.cell_lef(cell, real, "elkora_hv"))
        has_devices = any(shape.layer in ("NDIFF", "PDIFF") for shape in cell.shapes)
        assert ({"VPB", "VNB"} <= set(macro["pins"])) == has_devices, name
        if has_devices:
            assert list(macro["pins"]["VPB"]["layers"]) == ["nwell"] and macro["pins"]["VPB"]["use"] == "POWER"
            assert list(macro["pins"]["VNB"]["layers"]) == ["pwell"] and macro["pins"]["VNB"]["use"] == "GROUND"
            assert macro["pins"]["VPB"]["shape"] is None and macro["pins"]["VNB"]["shape"] is None
