import json
import math

import pytest

from elkora import build, tech, template
from elkora.geometry import GeometryError, Rect, Shape
from elkora.netlist import read_schematic
from elkora.primitives import Rules, column_slots, device_columns, pin_access
from elkora.tech import MissingRule

SITES = {"tap_1": 1, "fill_1": 1, "fill_2": 2, "fill_4": 4, "decap_4": 4, "diode_2": 3, "inv_1": 3, "buf_2": 7,
         "nand2_1": 5, "nor2_1": 5, "tiehilo_1": 5, "spare_1": 16, "buf_1": 5, "buf_4": 10, "buf_8": 20, "inv_2": 5,
         "inv_4": 8, "dfxtp_1": 22, "dfrtp_1": 28}


def tech_with(tmp_path, change):
    data = json.loads(tech.DEFAULT.read_text())
    change(data)
    path = tmp_path / "sky130A.json"
    path.write_text(json.dumps(data, indent=1))
    return tech.load(path)


def build_all(technology):
    rows = template.load()
    return {name: build.generator(name)(technology, rows) for name in build.cell_names()}


def distance(first, second):
    dx = max(first.x0 - second.x1, second.x0 - first.x1, 0)
    dy = max(first.y0 - second.y1, second.y0 - first.y1, 0)
    return math.hypot(dx, dy)


def smallest_gap(shapes):
    """The least distance between two disjoint shapes of different nets, in angstrom; None when there is no pair."""
    least = None
    for index, first in enumerate(shapes):
        for second in shapes[index + 1:]:
            if first.net and first.net == second.net:
                continue
            gap = distance(first.rect, second.rect)
            if gap > 0 and (least is None or gap < least):
                least = gap
    return least


def smallest_li_gap(cells):
    gaps = [smallest_gap([shape for shape in cell.shapes if shape.layer == "M1"]) for cell in cells.values()]
    return min(gap for gap in gaps if gap is not None)


@pytest.fixture(scope="module")
def real():
    return tech.load()


@pytest.fixture(scope="module")
def cells(real):
    return build_all(real)


# GAP MEASUREMENT

def test_smallest_gap_takes_the_least_in_either_order():
    wide = [Shape("M1", Rect(0, 0, 100, 100), "A"), Shape("M1", Rect(400, 0, 500, 100), "B")]
    near = [Shape("M1", Rect(0, 1000, 100, 1100), "C"), Shape("M1", Rect(300, 1000, 400, 1100), "D")]
    assert smallest_gap(wide + near) == 200
    assert smallest_gap(near + wide) == 200
    assert smallest_gap(near[::-1] + wide[::-1]) == 200


def test_smallest_gap_is_euclidean_at_corners():
    corner = [Shape("M1", Rect(0, 0, 100, 100), "A"), Shape("M1", Rect(400, 500, 500, 600), "B")]
    assert smallest_gap(corner) == 500  # 300 by 400


def test_touching_and_same_net_pairs_are_no_gap():
    touching = [Shape("M1", Rect(0, 0, 100, 100), "A"), Shape("M1", Rect(100, 0, 200, 100), "B")]
    same = [Shape("M1", Rect(0, 0, 100, 100), "A"), Shape("M1", Rect(150, 0, 200, 100), "A")]
    unnamed = [Shape("M1", Rect(0, 0, 100, 100)), Shape("M1", Rect(150, 0, 200, 100))]
    assert smallest_gap(touching) is None
    assert smallest_gap(same) is None
    assert smallest_gap(unnamed) == 50  # an empty net is no net, so the pair counts


# LI SPACING

def test_smallest_li_gap_is_the_li_rule(real, cells):
    # Design review R7: the li spacing fault is caught only because a primitive sets a gap from this rule.
    assert smallest_li_gap(cells) == real.rule("M1", "space") == 1700  # exactly 0.17 um


def test_narrow_li_rule_moves_the_smallest_gap(tmp_path):
    narrow = tech_with(tmp_path, lambda data: data["rules"]["M1"].update(space=14))
    assert smallest_li_gap(build_all(narrow)) == 1400  # exactly 0.14 um, so DRC can catch it


def test_missing_li_rule_is_refused(tmp_path):
    missing = tech_with(tmp_path, lambda data: data["rules"]["M1"].pop("space"))
    with pytest.raises(MissingRule, match="no rule M1.space"):
        build.generator("inv_1")(missing, template.load())


def test_missing_generator_is_refused():
    with pytest.raises(FileNotFoundError, match="no generator"):
        build.generator("nothing_1")


# ROW AND PORTS

def test_cells_are_whole_sites_of_the_row(cells):
    assert set(cells) == set(SITES)
    for name, cell in cells.items():
        assert cell.width % 4800 == 0, name
        assert cell.height == 40700, name
        assert cell.width // 4800 == SITES[name], name


def test_pins_are_the_schematic_ports(real, cells):
    for name, cell in cells.items():
        schematic = read_schematic(build.ROOT / "cells" / name / f"{name}.sp", real)
        assert schematic.name == cell.name
        assert sorted(pin.name for pin in cell.pins) == sorted(schematic.ports), name


def test_schematic_gates_are_at_least_half_a_micron(real):
    count = 0
    for name in build.cell_names():
        for device in read_schematic(build.ROOT / "cells" / name / f"{name}.sp", real).devices:
            if device.l is None:
                continue
            assert round(device.l * 10000) >= 5000, f"{name} {device.name} l={device.l}"
            count += 1
    assert count == 132  # every FET of the schematics


# PIN ACCESS

ROOM = Rect(11150, 15800, 12850, 17500)  # the mcon room at the crossing (1.20, 1.665) um


def hemmed(real, *blockers):
    rows = template.load()
    cell = rows.new_cell("elkora__case", 5, real)
    for rect in blockers:
        cell.add("M1", rect, "B")
    cell.add("M1", ROOM, "A")
    return rows, cell


def test_pin_access_stretches_to_the_free_side(real):
    rows, cell = hemmed(real, Rect(9000, 9000, 15000, 11000))
    assert pin_access(cell, Rules(real), rows, ROOM, "A") == Rect(11150, 15800, 12850, 21200)
    rows, cell = hemmed(real, Rect(9000, 22200, 15000, 24000))
    assert pin_access(cell, Rules(real), rows, ROOM, "A") == Rect(11150, 12100, 12850, 17500)


def test_pin_access_keeps_a_base_with_two_crossings(real):
    base = Rect(11150, 12100, 12850, 17500)
    rows, cell = hemmed(real)
    cell.add("M1", base, "A")
    shapes = len(cell.shapes)
    assert pin_access(cell, Rules(real), rows, base, "A") == base
    assert len(cell.shapes) == shapes


def test_pin_access_without_room_for_a_pair_is_refused(real):
    # Blockers 0.1 um from the base on every side, less than one li space.
    rows, cell = hemmed(real, Rect(1000, 5000, 10150, 30000), Rect(13850, 5000, 23000, 30000),
                        Rect(10150, 5000, 13850, 14800), Rect(10150, 18500, 13850, 30000))
    with pytest.raises(ValueError, match="no two track crossings for pin A"):
        pin_access(cell, Rules(real), rows, ROOM, "A")


# DEVICE COLUMNS

def test_column_slots_by_the_rules(real):
    rules = Rules(real)
    # Ends 0.265, a contacted region 0.28, a series node 0.25, a break 0.83 and a width step 0.325 um.
    slots = column_slots(rules, ["A", "B", None, ("C", "D"), "E", "F"], ["A", "B", None, "X", "E", "F"],
                         [False, False, False, False, True, False])
    assert slots == [2650, 2800, 2500, 8300, 3250, 2650]


def test_column_slots_take_the_wider_row_in_either_order(real):
    rules = Rules(real)
    assert column_slots(rules, ["A", None, "B"], ["A", "C", "B"]) == [2650, 2800, 2650]
    assert column_slots(rules, ["A", "C", "B"], ["A", None, "B"]) == [2650, 2800, 2650]


def test_row_ending_in_a_series_node_is_refused(real):
    with pytest.raises(GeometryError, match="cannot end in an uncontacted series node"):
        column_slots(Rules(real), [None, "A"], ["B", "A"])


def test_split_gate_without_room_between_the_rows_is_refused(real):
    rows = template.load()
    cell = rows.new_cell("elkora__case", 5, real)
    # Full n and p bands leave 0.67 um between the rows, under the 1.135 um that two lanes of contacts need.
    with pytest.raises(GeometryError, match="no room between the rows"):
        device_columns(cell, Rules(real), rows, [("a", "b")], ["A", "B"], ["A", "B"], [1.01], [1.5])


def test_split_gate_just_within_its_room_is_drawn(real):
    rows = template.load()
    cell = rows.new_cell("elkora__case", 5, real)
    n_row, p_row = device_columns(cell, Rules(real), rows, [("a", "b")], ["A", "B"], ["A", "B"], [0.75], [1.295])
    assert set(n_row["pads"]) == set(p_row["pads"]) == {0}
    with pytest.raises(GeometryError, match="no room between the rows"):
        device_columns(rows.new_cell("elkora__case", 5, real), Rules(real), rows, [("a", "b")], ["A", "B"],
                       ["A", "B"], [0.75], [1.3])


def test_width_step_keeps_the_poly_spacing_from_the_narrower_gate(real):
    rows = template.load()
    cell = rows.new_cell("elkora__case", 5, real)
    n_row, _ = device_columns(cell, Rules(real), rows, [("a", "a"), ("b", "b")], ["A", "B", "C"], ["A", "B", "C"],
                              [0.42, 0.75], [0.42, 0.42])
    (_, narrow), (_, wide) = n_row["gates"]
    assert wide.x0 - narrow.x1 == 3250
    tall = [rect for rect in cell.on("NDIFF") if rect.y1 == wide.y1 and rect.x1 == wide.x0]
    assert [rect.x0 - narrow.x1 for rect in tall] == [real.rule("PO", "DIFFspace")]  # 0.075 um
