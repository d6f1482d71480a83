import csv
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from elkora import characterise, liberty, verilog
from elkora.characterise import Cell, CharacteriseError, Circuit, Deck
from elkora.cut import CutError, cut_to, read_netlist
from elkora.liberty import LibertyError

CASES = Path(__file__).parent / "cases"
BUILD = characterise.ROOT / "build"
CORNERS = characterise.corners()
TYPICAL = BUILD / "views" / "lib" / "elkora__tt_025C_3v30.lib"


def built(path):
    assert path.exists(), f"{path} is missing: run make characterise first"
    return path


def ngspice(folder, deck):
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(characterise.SPICEINIT) + "\n")
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                             env={**os.environ, "OMP_NUM_THREADS": "1"})
    return process.stdout + process.stderr


def sta_complaints(path, folder):
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    complaints = [line for line in (process.stdout + process.stderr).splitlines()
                  if re.search(r"warning|error", line, re.I)]
    if process.returncode:
        complaints.append(f"sta exited with {process.returncode}")
    return complaints


def refusal(capsys):
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("characterise: "), lines
    return lines[0]


# LOGIC AND SIDE STATES

def test_function_precedence():
    assert characterise.evaluate("!(A&B)", {"A": 1, "B": 1}) == 0
    assert characterise.evaluate("A|B&C", {"A": 1, "B": 0, "C": 0}) == 1
    assert characterise.evaluate("A^B&C", {"A": 1, "B": 0, "C": 0}) == 0
    assert characterise.evaluate("1", {}) == 1


@pytest.mark.parametrize("function", ["A&", "(A|B", "A+B", "A&C"])
def test_garbled_function_is_refused(function):
    with pytest.raises(CharacteriseError):
        characterise.evaluate(function, {"A": 1, "B": 0})


def test_side_inputs_at_their_non_controlling_value():
    nand, nor = (characterise.arcs(characterise.cell_named(name)) for name in ("elkora__nand2_1", "elkora__nor2_1"))
    assert [(arc.pin, arc.states, arc.sense) for arc in nand] == [
        ("A", ((("B", 1),),), "negative_unate"), ("B", ((("A", 1),),), "negative_unate")]
    assert [arc.states for arc in nor] == [((("B", 0),),), ((("A", 0),),)]
    assert characterise.arcs(characterise.cell_named("elkora__tiehilo_1")) == []


def test_side_states_of_a_wider_function():
    cell = Cell("case", ("A", "B", "C"), (("Y", "!(A&(B|C))"),))
    first = characterise.arcs(cell)[0]
    assert first.pin == "A" and first.states == (
        (("B", 0), ("C", 1)), (("B", 1), ("C", 0)), (("B", 1), ("C", 1)))


def test_output_that_is_not_unate_is_refused():
    with pytest.raises(CharacteriseError, match="not unate"):
        characterise.arcs(Cell("case", ("A", "B"), (("Y", "A^B"),)))


def test_slowest_side_state_in_either_order():
    slow = [[(0.30, 0.20, 1.0), (0.10, 0.05, 2.0)]]
    fast = [[(0.20, 0.40, 3.0), (0.15, 0.02, 4.0)]]
    expected = [[(0.30, 0.20, 1.0), (0.15, 0.02, 4.0)]]
    assert characterise.worst([slow, fast]) == expected
    assert characterise.worst([fast, slow]) == expected


def test_slowest_side_state_needs_states_on_one_grid():
    with pytest.raises(CharacteriseError):
        characterise.worst([])
    with pytest.raises(CharacteriseError):
        characterise.worst([[[(1, 1, 1)]], [[(1, 1, 1), (2, 2, 2)]]])


# CELL DESCRIPTIONS

def test_every_library_cell_has_a_description():
    cells = characterise.library_cells()
    assert [cell.name for cell in cells][:2] == ["elkora__tap_1", "elkora__fill_1"] and len(cells) == 14
    spare = next(cell for cell in cells if cell.name == "elkora__spare_1")
    assert spare.flags == ("dont_use",) and dict(spare.outputs)["NOR_Y"] == "!(NOR_A|NOR_B)"
    assert next(cell for cell in cells if cell.name == "elkora__tap_1").bodies is False


def test_probed_cells_keep_their_grid():
    for name in ("elkora__inv_1", "elkora__buf_2", "elkora__nand2_1", "elkora__nor2_1", "elkora__spare_1"):
        slews, loads = characterise.cell_named(name).grid()
        assert characterise.cell_named(name).slews, f"{name} keeps no grid"
        assert len(slews) == len(loads) == 7 and slews[0] == 0.05 and slews[-1] == 3.0 and loads[-1] == 1


def test_unprobed_cell_takes_the_default_grid():
    slews, loads = Cell("case", ("A",), (("Y", "!A"),)).grid()
    assert slews == [0.05, 0.0989, 0.1957, 0.3873, 0.7663, 1.5162, 3.0]
    assert loads == [0, 0.166667, 0.333333, 0.5, 0.666667, 0.833333, 1.0]


INVERTER = 'name = "elkora__case_1"\ninputs = ["A"]\n\n[[output]]\npin = "Y"\nfunction = "!A"\n'
GRID = "\n[grid]\nslews = [0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.0]\nloads = [0, 0.2, 0.4, 0.5, 0.6, 0.8, 1]\n"


def description(tmp_path, text):
    path = tmp_path / "cells" / "case_1" / "case_1.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_description_with_a_grid_and_constraint_grid_is_read(tmp_path):
    constraint = "\n[constraint]\ndata_slews = [0.05, 0.5, 3.0]\nclock_slews = [0.05, 0.4, 1.5]\n"
    cell = characterise.read_cell(description(tmp_path, INVERTER + GRID + constraint))
    assert cell.inputs == ("A",) and cell.outputs == (("Y", "!A"),) and cell.bodies and cell.flags == ()
    assert cell.grid() == ([0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.0], [0, 0.2, 0.4, 0.5, 0.6, 0.8, 1])
    assert cell.constraint == ((0.05, 0.5, 3.0), (0.05, 0.4, 1.5))


@pytest.mark.parametrize("old, new, says", [
    ('"elkora__case_1"', '"elkora__case_2"', "is not elkora__case_1"),
    ('inputs = ["A"]', 'inputs = "A"', "inputs is not a list of pin names"),
    ('inputs = ["A"]', 'inputs = ["A", "A-"]', "inputs is not a list of pin names"),
    ('pin = "Y"', 'pin = "A"', "a pin is named twice"),
    ('function = "!A"', 'function = "!B"', "output Y: function '!B': unexpected B"),
    ('function = "!A"', 'function = "!A"\nload = 1', "output 1 is not a pin and a function"),
    ('inputs = ["A"]', 'inputs = ["A"]\nflags = ["dont_touched"]', "flags are not among"),
    ('inputs = ["A"]', 'inputs = ["A"]\nbodies = "yes"', "bodies is not true or false"),
    ('inputs = ["A"]', 'inputs = ["A"]\ndrive = 1', "unknown key drive"),
    ("0.1, 0.2", "0.1, 0.1", "slews does not rise"),
    ("0.05, 0.1", "0.049, 0.1", "slews does not run from 0.05 to 3.0"),
    ("1.6, 3.0", "1.6, 3.01", "slews does not run from 0.05 to 3.0"),
    ("0.8, 1]", "0.8, 1.01]", "loads does not run from 0 to 1"),
    ("0.8, 1]", "1]", "loads is not a list of 7 numbers"),
    ("0.4, 0.8", "0.4, 0.8, 1.2", "slews is not a list of 7 numbers"),
    ("0.4, 0.5", '0.4, "0.5"', "loads is not a list of 7 numbers"),
    ("[grid]", "[grid]\nshares = 1", "grid is not a table of slews and loads"),
    ("pin =", "pin = = ", "not valid TOML"),
])
def test_malformed_description_is_refused(tmp_path, old, new, says):
    text = INVERTER + GRID
    assert old in text
    path = description(tmp_path, text.replace(old, new, 1))
    with pytest.raises(CharacteriseError, match=re.escape(f"{path}: ")) as raised:
        characterise.read_cell(path)
    assert says in str(raised.value)


@pytest.mark.parametrize("table, says", [
    ("data_slews = [0.05, 0.5, 3.0]\nclock_slews = [0.05, 0.4, 1.5, 3.0]", "clock_slews is not a list of 3 numbers"),
    ("data_slews = [0.049, 0.5, 3.0]\nclock_slews = [0.05, 0.4, 1.5]", "data_slews lies outside 0.05 to 3.0"),
    ("data_slews = [0.05, 0.5, 3.01]\nclock_slews = [0.05, 0.4, 1.5]", "data_slews lies outside 0.05 to 3.0"),
    ("data_slews = [0.05, 0.5, 3.0]", "constraint is not a table of data_slews and clock_slews"),
])
def test_constraint_grid_past_its_limit_is_refused(tmp_path, table, says):
    path = description(tmp_path, INVERTER + "\n[constraint]\n" + table + "\n")
    with pytest.raises(CharacteriseError, match=re.escape(says)):
        characterise.read_cell(path)


def test_constraint_grid_at_its_limits_is_read(tmp_path):
    path = description(tmp_path, INVERTER + "\n[constraint]\ndata_slews = [0.05, 1, 3.0]\nclock_slews = [0.05, 2, 3]\n")
    assert characterise.read_cell(path).constraint == ((0.05, 1, 3.0), (0.05, 2, 3))


def test_missing_description_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="no such cell description"):
        characterise.read_cell(tmp_path / "cells" / "case_1" / "case_1.toml")


def test_kept_grid_replaces_the_old_one(tmp_path):
    path = description(tmp_path, INVERTER + GRID)
    slews, loads = [0.05, 0.0703, 0.2, 0.5, 1, 2, 3.0], [0, 0.083333, 0.25, 0.5, 0.75, 0.916667, 1]
    characterise.keep_grid(path, slews, loads)
    cell = characterise.read_cell(path)
    assert cell.grid() == (slews, loads) and cell.outputs == (("Y", "!A"),)
    assert path.read_text().count("[grid]") == 1
    fresh = description(tmp_path, INVERTER)
    characterise.keep_grid(fresh, slews, loads)
    assert characterise.read_cell(fresh).grid() == (slews, loads)


def test_configuration_without_a_description_is_refused_in_one_line(tmp_path, monkeypatch, capsys):
    root = project(tmp_path)
    shutil.copytree(characterise.ROOT / "cells", root / "cells")
    (root / "cells" / "nor2_1" / "nor2_1.toml").unlink()
    monkeypatch.setattr(characterise, "CONFIGURATION", root / "signoff" / "elkora.toml")
    assert characterise.main(["--corner", "tt_025C_3v30"]) == 1
    line = refusal(capsys)
    assert f"{root / 'cells' / 'nor2_1' / 'nor2_1.toml'}: no such cell description" in line


# GRID

def curves_on(axis, *values):
    return [(axis, curve) for curve in values]


def test_index_points_go_where_the_curve_bends():
    axis = list(range(13))
    knee = [0.1 + 0.2 * max(0, x - 4) for x in axis]
    assert characterise.bend_points(curves_on(axis, knee), 3) == [0, 4, 12]
    chosen = characterise.bend_points(curves_on(axis, knee, [0.05 * x * x for x in axis]))
    assert len(chosen) == 7 and chosen[0] == 0 and chosen[-1] == 12 and 4 in chosen


def test_index_points_on_a_straight_line_take_the_lower_indices():
    axis = [0.5, 1, 2, 4, 8]
    assert characterise.bend_points(curves_on(axis, [2 * x for x in axis]), 4) == [0, 1, 2, 4]


def test_index_points_follow_each_curve_on_its_own_axis():
    values = [16, 9, 4, 1, 0]
    assert characterise.bend_points([([0, 1, 2, 3, 4], values)], 3) == [0, 3, 4]
    assert characterise.bend_points([([0, 3.7, 3.8, 3.9, 4], values)], 3) == [0, 1, 4]


def test_index_points_refuse_a_short_axis_or_curve():
    with pytest.raises(CharacteriseError):
        characterise.bend_points(curves_on([1, 2, 3], [1, 2, 3]), 4)
    with pytest.raises(CharacteriseError):
        characterise.bend_points(curves_on([1, 2, 3], [1, 2]), 3)
    with pytest.raises(CharacteriseError):
        characterise.bend_points([], 3)


def test_candidates_span_the_index():
    slews, shares = characterise.slew_candidates(), characterise.share_candidates()
    assert slews[0] == 0.05 and slews[-1] == 3.0 and slews == sorted(slews) and len(slews) == 13
    assert shares[0] == 0 and shares[-1] == 1 and len(shares) == 13


def test_grid_loads_follow_the_largest_load():
    assert characterise.grid_loads([0, 0.5, 1], 0.2) == pytest.approx([0.0005, 0.01, 0.2])
    assert characterise.grid_loads([0, 1], 0.1) == pytest.approx([0.0005, 0.1])


def test_point_just_past_the_grid_is_refused():
    characterise.check_point(3.0, 0.2, 0.2)
    characterise.check_point(0.05, 0.0005, 0.2)
    for slew, load in ((3.01, 0.1), (0.049, 0.1), (1.0, 0.201), (1.0, 0.0004)):
        with pytest.raises(CharacteriseError):
            characterise.check_point(slew, load, 0.2)


# PROBE

def probe_found(bump_at):
    """A 3 by 3 probe of one inverter arc, straight in both axes but for one raised point."""
    slews, loads = [0.1, 0.2, 0.3], [0.001, 0.002, 0.003]
    table = [[[slew + 10 * load, 0.1, 0.0] for load in loads] for slew in slews]
    for (i, j), bump in bump_at.items():
        table[i][j][0] += bump
    return {"slews": slews, "shares": [0, 0.5, 1], "loads": {"Y": loads},
            "grid": {"0 0 rise": table, "0 0 fall": [[list(point) for point in line] for line in table]}}


CASE_INVERTER = Cell("case", ("A",), (("Y", "!A"),))


@pytest.mark.parametrize("bumps, at", [({(1, 1): 0.03, (1, 2): 0.05}, (1, 2)), ({(1, 1): 0.05, (1, 2): 0.03}, (1, 1))])
def test_worst_interpolation_miss_in_either_order(bumps, at):
    found = probe_found(bumps)
    miss, arc, edge, kind, slew, load, simulated, guess = characterise.worst_miss(CASE_INVERTER, found, [0, 2],
                                                                                  [0, 2])
    assert (slew, load) == (found["slews"][at[0]], found["loads"]["Y"][at[1]]) and kind == "delay"
    assert guess == pytest.approx(simulated - 0.05) and miss == pytest.approx(0.05 / (0.05 * simulated))


def test_chosen_points_interpolate_exactly():
    found = probe_found({(1, 1): 0.05})
    assert characterise.worst_miss(CASE_INVERTER, found, [0, 1, 2], [0, 1, 2])[0] == 0


def test_probe_refuses_a_cell_without_arcs(capsys):
    assert characterise.main(["--probe", "elkora__tiehilo_1", "--corner", "tt_025C_3v30"]) == 1
    assert "elkora__tiehilo_1 has no arc to probe" in refusal(capsys)


def probe_of_five(bump_at):
    """A 5 by 5 probe like probe_found's, raised at one point."""
    slews, loads = [0.1, 0.2, 0.3, 0.4, 0.5], [0.001, 0.002, 0.003, 0.004, 0.005]
    table = [[[slew + 10 * load, 0.1, 0.0] for load in loads] for slew in slews]
    for (i, j), bump in bump_at.items():
        table[i][j][0] += bump
    return {"slews": slews, "shares": [0, 0.25, 0.5, 0.75, 1], "loads": {"Y": loads},
            "grid": {"0 0 rise": table, "0 0 fall": [[list(point) for point in line] for line in table]}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_probe_keeps_a_bend_of_either_corner(order):
    corners = [probe_of_five({}), probe_of_five({(2, 2): 0.05})]
    assert characterise.choose(CASE_INVERTER, [corners[index] for index in order], 3) == ([0, 2, 4], [0, 2, 4])
    assert characterise.choose(CASE_INVERTER, corners[:1], 3) == ([0, 1, 4], [0, 1, 4])


@pytest.mark.parametrize("arguments, says", [
    (["--probe", "elkora__inv_1", "elkora__buf_2"], "--probe takes one cell"),
    (["--probe", "elkora__inv_1", "--corner", "sf_025C_3v30"], "no corner sf_025C_3v30 among"),
])
def test_probe_refuses_bad_arguments_in_one_line(capsys, arguments, says):
    assert characterise.main(arguments) == 1
    assert says in refusal(capsys)


# BUDGET

def result_file(root, corner, cell, seconds=2.5, runs=2):
    path = root / "build" / "char" / corner / cell / "result.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "corner": corner, "core_seconds": seconds, "runs": runs}))
    return path


def test_budget_lists_every_result_and_totals_by_corner_and_cell(tmp_path):
    result_file(tmp_path, "tt_025C_3v30", "elkora__inv_1", 2.5, 2)
    result_file(tmp_path, "tt_025C_3v30", "elkora__spare_1", 40.25, 7)
    result_file(tmp_path, "ss_100C_3v00", "elkora__inv_1", 3.0, 2)
    rows = characterise.budget(tmp_path)
    with open(tmp_path / "build" / "char" / "budget.csv") as stream:
        written = list(csv.reader(stream))
    assert written[0] == ["cell", "corner", "core_seconds", "runs"] and len(written) == 4
    assert ["elkora__spare_1", "tt_025C_3v30", "40.2", "7"] in written or \
        ["elkora__spare_1", "tt_025C_3v30", "40.3", "7"] in written
    lines = characterise.totals(rows)
    assert "budget: corner tt_025C_3v30: 42.8 core-seconds in 9 runs" in lines
    assert "budget: cell elkora__inv_1: 5.5 core-seconds in 4 runs" in lines
    assert lines[-1] == "budget: total 45.8 core-seconds in 11 runs"


@pytest.mark.parametrize("text", ['{"cell": "elkora__inv_1", "corner": "tt_025C_3v30", "runs": 2}',
                                  '{"cell": "elkora__inv_1", "corner": "tt_025C_3v30", "core_seconds": "fast", '
                                  '"runs": 2}', '{"cell": '])
def test_result_without_its_cost_fails_the_budget(tmp_path, text):
    result_file(tmp_path, "tt_025C_3v30", "elkora__nand2_1")
    path = result_file(tmp_path, "tt_025C_3v30", "elkora__inv_1")
    path.write_text(text)
    with pytest.raises(CharacteriseError, match="holds no cost"):
        characterise.budget(tmp_path)


def test_cached_run_keeps_the_cost_it_was_made_with(tmp_path):
    netlist = tmp_path / "case.spice"
    netlist.write_text("* nothing\n")
    deck = 'cached run\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho "result end"\n.endc\n.end\n'
    output, seconds, fresh = characterise.simulate(tmp_path, "case", deck, netlist)
    assert fresh and seconds > 0 and "result end" in output
    recorded = json.loads((tmp_path / "case.json").read_text())
    recorded["core_seconds"] = 123.0
    (tmp_path / "case.json").write_text(json.dumps(recorded))
    assert characterise.simulate(tmp_path, "case", deck, netlist)[1:] == (123.0, False)
    netlist.write_text("* another netlist\n")
    assert characterise.simulate(tmp_path, "case", deck, netlist)[2]


@pytest.mark.parametrize("count", ["0", "-1", "two"])
def test_workers_past_their_limit_are_refused(capsys, count):
    with pytest.raises(SystemExit):
        characterise.main(["--workers", count])
    assert "--workers" in capsys.readouterr().err


def test_one_worker_is_accepted():
    assert characterise.workers("1") == 1


# CUT TO ONE OUTPUT

SPARE = characterise.cell_named("elkora__spare_1")


def spare_netlist():
    path = built(BUILD / "extracted" / "elkora__spare_1.spice")
    return read_netlist(path.read_text(), "elkora__spare_1")


def test_cut_keeps_the_gate_of_its_output():
    netlist = spare_netlist()
    nor = cut_to(netlist, "NOR_Y", SPARE.inputs)
    devices = [line.split()[0] for line in nor.text.splitlines() if line.startswith("X")]
    models = {line.split()[0]: line.split()[1:5] for line in nor.text.splitlines() if line.startswith("X")}
    assert len(devices) == 4 and all("NOR_A" in nets or "NOR_B" in nets for nets in models.values())
    assert set(nor.held) == {"INV_Y", "NAND_Y", "HI", "LO"}
    nand = cut_to(netlist, "NAND_Y", SPARE.inputs)
    assert {"ng", "pg"} <= set(nand.held) and nand.ports[-2:] == ("ng", "pg")


def test_cell_of_one_gate_is_not_cut():
    path = built(BUILD / "extracted" / "elkora__buf_2.spice")
    assert cut_to(read_netlist(path.read_text(), "elkora__buf_2"), "X", ("A",)) is None


CASE_NETLIST = """.subckt case A B Y Z VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X2 Z B VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X3 Z B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
C0 Y Z 1e-17
.ends case
"""


def test_cut_of_two_inverters_holds_the_other_output():
    chosen = cut_to(read_netlist(CASE_NETLIST, "case"), "Y", ("A", "B"), ("VGND", "VPWR"))
    assert chosen.held == ("Z",) and "X2" not in chosen.text and "C0 Y Z" in chosen.text


@pytest.mark.parametrize("line", ["L0 Y Z 1n", "X4 Y Z sky130_fd_pr__res_generic_po w=1 l=1", "C1 Y"])
def test_netlist_the_cut_can_not_follow_is_refused(line):
    with pytest.raises(CutError):
        read_netlist(CASE_NETLIST.replace(".ends", line + "\n.ends"), "case")


def test_netlist_without_the_subcircuit_is_refused():
    with pytest.raises(CutError, match="no complete subcircuit"):
        read_netlist(CASE_NETLIST.replace(".ends case\n", ""), "case")


def case_levels(moved):
    """Operating points of the two inverters, Z moving with A by the given volts."""
    levels = {}
    for a in (0, 1):
        for b in (0, 1):
            levels[characterise.when(TWO, {"A": a, "B": b})] = {"level_z": 3.3 * (1 - b) + moved * a}
    return levels


TWO = Cell("case", ("A", "B"), (("Y", "!A"), ("Z", "!B")))


@pytest.mark.parametrize("moved, cut", [(0.032, True), (0.034, False)])
def test_held_net_that_moves_with_the_pin_undoes_the_cut(moved, cut):
    chosen = cut_to(read_netlist(CASE_NETLIST, "case"), "Y", ("A", "B"), ("VGND", "VPWR"))
    into = [arc for arc in characterise.arcs(TWO) if arc.output == "Y"]
    holds = characterise.hold_levels(TWO, chosen, into, case_levels(moved), 3.3)
    if cut:
        assert holds[("Y", "A", 0)]["Z"] == pytest.approx(3.3 + moved / 2)
    else:
        assert holds is None


# DECKS AND NGSPICE OUTPUT

def test_models_are_the_corner_section_with_whole_paths():
    lines = characterise.model_lines("ss", characterise.pdk_root())
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert ".param MC_MM_SWITCH=0" in lines and any("parameters_fet_ss" in path for path in includes)
    assert all(Path(path).is_absolute() and Path(path).exists() for path in includes)
    assert not any("sky130.lib.spice" in line for line in lines)
    with pytest.raises(CharacteriseError):
        characterise.model_lines("nowhere", characterise.pdk_root())


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="signoff extract"):
        characterise.run("elkora__inv_1", "tt_025C_3v30", folder=tmp_path, netlist=tmp_path / "elkora__inv_1.spice")
    assert not (tmp_path / "result.json").exists()


def test_netlist_with_other_ports_fails(tmp_path):
    netlist = tmp_path / "elkora__inv_1.spice"
    netlist.write_text(".subckt elkora__inv_1 A Z VGND VPWR\n.ends\n")
    with pytest.raises(CharacteriseError, match="ports"):
        characterise.run("elkora__inv_1", "tt_025C_3v30", folder=tmp_path, netlist=netlist)


INVERTER_NETLIST = BUILD / "extracted" / "elkora__inv_1.spice"


@pytest.fixture(scope="module")
def inverter_run():
    """The inverter's grid run at tt as the characteriser made it, with the runs that its deck expects."""
    cell, corner = characterise.cell_named("elkora__inv_1"), CORNERS["tt_025C_3v30"]
    folder = BUILD / "char" / "tt_025C_3v30" / "elkora__inv_1"
    found = json.loads(built(folder / "result.json").read_text())
    deck = Deck(Circuit(cell, corner, built(INVERTER_NETLIST)))
    largest = found["largest"]["Y"]
    deck.grid(characterise.arcs(cell)[0], 0, found["slews"], characterise.grid_loads(found["shares"], largest),
              largest)
    return built(folder / "y_grid.log").read_text(), deck.runs


def test_whole_output_is_read(inverter_run):
    log, runs = inverter_run
    assert len(characterise.parse(log, runs)) == len(runs) == 2 * 7 * 7


def test_garbled_output_fails(inverter_run):
    log, runs = inverter_run
    line = next(line for line in log.splitlines() if line.startswith("result 20 "))
    words = line.split()
    garbled = log.replace(line, " ".join(words[:3] + ["1.2.3E-10"] + words[4:]))
    with pytest.raises(CharacteriseError, match="unreadable"):
        characterise.parse(garbled, runs)
    with pytest.raises(CharacteriseError, match="values"):
        characterise.parse(log.replace(line, " ".join(words[:-1])), runs)


def test_truncated_output_fails(inverter_run):
    log, runs = inverter_run
    with pytest.raises(CharacteriseError, match="ends early"):
        characterise.parse(log[: log.rindex("\n", 0, len(log) * 2 // 3)], runs)
    with pytest.raises(CharacteriseError):
        characterise.parse(log[: log.index("result 30 ") + 15], runs)
    with pytest.raises(CharacteriseError, match="ends early"):
        characterise.parse(log.replace("result end", ""), runs)


def test_tran_short_of_its_stop_fails(inverter_run):
    log, runs = inverter_run
    short = re.sub(r"^reached \S+$", "reached 3.5E-10", log, count=1, flags=re.M)
    with pytest.raises(CharacteriseError, match="before its stop"):
        characterise.parse(short, runs)


@pytest.mark.parametrize("level, fails", [(0.9, False), (2, True)])
def test_failed_measure_fails(tmp_path, level, fails):
    output = ngspice(tmp_path, (CASES / "failed_measure.sp").read_text().replace("LEVEL", str(level)))
    runs = [("grid", "rc", ["delay"])]
    if fails:
        with pytest.raises(CharacteriseError, match="failed|no such"):
            characterise.parse(output, runs)
    else:
        assert characterise.parse(output, runs)[0]["delay"] > 0


def test_output_that_does_not_settle_fails():
    cell = characterise.cell_named("elkora__inv_1")
    arc = characterise.arcs(cell)[0]
    characterise.settled(cell, arc, (), "rise", 0.02, 3.3)
    with pytest.raises(CharacteriseError, match="ends at"):
        characterise.settled(cell, arc, (), "rise", 0.05, 3.3)


# CUTS AGAINST WHOLE RUNS

def grid_point(folder, circuit, arc, slew, loads, largest, holds=None):
    """Figures (delay, transition, energy before the load's share) of one slew's loads, from a deck of its own."""
    deck = Deck(circuit, holds)
    deck.grid(arc, 0, [slew], loads, largest)
    folder.mkdir()
    output = ngspice(folder, deck.text(characterise.pdk_root()))
    values = characterise.parse(output, deck.runs)
    return [(values[number]["delay"], values[number]["transition"], -values[number]["supply"])
            for number in range(len(deck.runs))]


def test_spare_arc_on_its_cut_equals_the_whole_cell(tmp_path):
    corner = CORNERS["tt_025C_3v30"]
    netlist = built(BUILD / "extracted" / "elkora__spare_1.spice")
    chosen = cut_to(spare_netlist(), "NOR_Y", SPARE.inputs)
    arc = next(arc for arc in characterise.arcs(SPARE) if arc.pin == "NOR_B")
    whole = grid_point(tmp_path / "whole", Circuit(SPARE, corner, netlist), arc, 0.2, [0.01], 0.1)
    holds = {("NOR_Y", "NOR_B", 0): {"INV_Y": corner["vdd"], "NAND_Y": corner["vdd"], "HI": corner["vdd"], "LO": 0.0}}
    cut = grid_point(tmp_path / "cut", Circuit(SPARE, corner, netlist, cut=chosen), arc, 0.2, [0.01], 0.1, holds)
    for part, full in zip(cut, whole):
        assert part[0] == pytest.approx(full[0], rel=0.005)


# CONSTANT OUTPUTS

@pytest.mark.parametrize("pin, level, fails", [("HI", 3.3 * 0.991, False), ("HI", 3.3 * 0.989, True),
                                               ("LO", 3.3 * 0.009, False), ("LO", 3.3 * 0.011, True)])
def test_constant_output_off_its_rail_fails(pin, level, fails):
    value = {"level_hi": 3.3, "level_lo": 0.0, f"level_{pin.lower()}": level}
    if fails:
        with pytest.raises(CharacteriseError, match=f"{pin} sits at"):
            characterise.held_levels(SPARE, "INV_A", value, 3.3)
    else:
        characterise.held_levels(SPARE, "INV_A", value, 3.3)


def test_constant_output_not_measured_fails():
    with pytest.raises(KeyError):
        characterise.held_levels(SPARE, "INV_A", {"level_hi": 3.3}, 3.3)


@pytest.mark.parametrize("corner_name", ["tt_025C_3v30", "ss_100C_3v00"])
def test_spare_ties_hold_in_every_input_state(corner_name):
    found = json.loads(built(BUILD / "char" / corner_name / "elkora__spare_1" / "result.json").read_text())
    assert len(found["leakage"]) == 2 ** len(SPARE.inputs)


# DIODE PIN, AGAINST THE MODEL'S JUNCTION TERMS

def diode_card(process):
    """ndiode_h's junction parameters at a process, the corner scaling of its capacitance applied."""
    combined = characterise.pdk_root() / characterise.MODELS.parent / "continuous"
    corner = (combined / f"parameters_fet_{process}.spice").read_text()
    shift = re.search(r"^\.param sw_nsd_pw_cj = \{0\.00135\+corner_factor\*(\S+)\}", corner, re.M)
    assert shift, f"parameters_fet_{process}.spice sets no sw_nsd_pw_cj"
    scale = (0.00135 + float(shift.group(1))) / 1.35e-3
    text = (combined / "models_diodes.spice").read_text()
    card = text[text.index(".model ndiode_h d"):]
    card = card[:card.index("\n.", 1)]
    found = {}
    for name, value in re.findall(r"^\+\s*(\w+)\s*=\s*\{?([^}\s]+)\}?", card, re.M):
        found[name] = value
    factor = lambda value: eval(value.replace("sw_func_nsd_pw_cj", repr(scale)), {"__builtins__": {}})
    return {name: factor(found[name]) for name in ("cj", "mj", "pb", "cjsw", "mjsw", "php", "cta", "ctp", "tpb",
                                                   "tphp", "tref")}


def junction(card, area_um2, perim_um, bias, temp):
    """Area and sidewall depletion capacitance in pF, with tlevc = 1 temperature terms."""
    rise = temp - card["tref"]
    area = card["cj"] * (1 + card["cta"] * rise) * area_um2 / (1 + bias / (card["pb"] - card["tpb"] * rise)) ** card["mj"]
    side = card["cjsw"] * (1 + card["ctp"] * rise) * perim_um / (1 + bias / (card["php"] - card["tphp"] * rise)) ** card["mjsw"]
    return (area + side) * 1e12


def wiring(netlist, net):
    """The extracted capacitance of a net to every other node, in pF."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C") and net in words[1:3]:
            total += float(words[3])
    return total * 1e12


@pytest.mark.parametrize("corner_name", ["tt_025C_3v30", "ss_100C_3v00"])
def test_diode_capacitance_against_its_junction(corner_name):
    corner = CORNERS[corner_name]
    netlist = built(BUILD / "extracted" / "elkora__diode_2.spice")
    device = re.search(r"sky130_fd_pr__diode_pw2nd_11v0 perim=(\S+) area=(\S+)", netlist.read_text())
    perim, area = float(device.group(1)), float(device.group(2))
    card = diode_card(corner["process"])
    found = json.loads(built(BUILD / "char" / corner_name / "elkora__diode_2" / "result.json").read_text())
    for level, bias in (("0", 0.0), ("1", corner["vdd"])):
        hand = junction(card, area, perim, bias, corner["temp"]) + wiring(netlist, "DIODE")
        simulated = found["junction"]["DIODE"][level]
        # The two biases differ by a quarter, so 5 percent also catches them swapped.
        assert abs(simulated - hand) <= 0.05 * hand, f"{bias} V: {simulated * 1e3:.4f} fF, hand {hand * 1e3:.4f} fF"
    assert found["junction"]["DIODE"]["0"] > 1.2 * found["junction"]["DIODE"]["1"]


# LARGEST LOAD, AGAINST A SECOND SIMULATION

def output_slews(folder, cell_name, corner, load_pf):
    """Output slews (ns) at the largest input slew and the given load, for every arc, side state and edge, from a
    deck of this test's own."""
    cell = characterise.cell_named(cell_name)
    netlist = built(BUILD / "extracted" / f"{cell_name}.spice")
    vdd, ramp = corner["vdd"], characterise.SLEW_LAST / 0.6
    lines = [f"{cell_name} at a given load", *characterise.model_lines(corner["process"], characterise.pdk_root()),
             f".include {netlist}", f".temp {corner['temp']}", f"vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0"]
    lines += [f"v{pin} {pin} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"cload {pin} 0 {load_pf}p" for pin, _ in cell.outputs]
    ports = characterise.subcircuit_ports(netlist, cell_name)
    lines += [f"xcell {' '.join(characterise.BODIES.get(port, port) for port in ports)} {cell_name}", ".control"]
    runs = 0
    for arc in characterise.arcs(cell):
        for state in arc.states:
            for edge in ("rise", "fall"):
                first, last = (0, vdd) if edge == "rise" else (vdd, 0)
                out = characterise.output_edge(arc, edge)
                low, high = (0.2 * vdd, 0.8 * vdd) if out == "rise" else (0.8 * vdd, 0.2 * vdd)
                lines += [f"alter v{pin} pwl = [ 0 {vdd * level} 1 {vdd * level} ]" for pin, level in state]
                lines += [f"alter v{arc.pin} pwl = [ 0 {first} 1n {first} {1 + ramp}n {last} ]", "tran 1p 40n 0 2p",
                          f"meas tran slew trig v({arc.output}) val={low} {out}=1 "
                          f"targ v({arc.output}) val={high} {out}=1",
                          'echo "slew $&slew"', "destroy all"]
                runs += 1
    log = ngspice(folder, "\n".join(lines + [".endc", ".end"]) + "\n")
    slews = [float(value) * 1e9 for value in re.findall(r"^slew (\S+)$", log, re.M)]
    assert len(slews) == runs, log[-2000:]
    return slews


@pytest.mark.parametrize("cell_name", ["elkora__inv_1", "elkora__nand2_1"])
@pytest.mark.parametrize("corner_name", ["tt_025C_3v30", "ss_100C_3v00"])
def test_largest_load_against_second_simulation(tmp_path, cell_name, corner_name):
    cell = liberty.read(built(BUILD / "views" / "lib" / f"elkora__{corner_name}.lib")).named("cell", cell_name)
    largest = float(cell.named("pin", "Y").value("max_capacitance"))
    worst = {}
    for share in (1.0, 1.05):
        folder = tmp_path / str(share)
        folder.mkdir()
        worst[share] = max(output_slews(folder, cell_name, CORNERS[corner_name], largest * share))
    assert worst[1.0] == pytest.approx(characterise.MAX_TRANSITION, rel=0.005)
    assert worst[1.05] > characterise.MAX_TRANSITION * 1.02


# LIBERTY AND VERILOG

def small_library(path):
    table = [[0.1, 0.2], [0.3, 0.4]]
    arc = {"pin": "A", "sense": "negative_unate", "slews": [0.05, 3.0], "loads": [0.0005, 0.2],
           "cell_rise": table, "rise_transition": table, "cell_fall": table, "fall_transition": table,
           "rise_power": table, "fall_power": table}
    cells = [{"name": "case_tap", "area": 1.9536, "flags": ("dont_touch", "dont_use")},
             {"name": "case_inv", "area": 5.8608, "leakage": [("!A", 2e-11), ("A", 1e-11)],
              "inputs": [{"name": "A", "capacitance": 0.0044, "rise_capacitance": 0.0044,
                          "fall_capacitance": 0.0044, "max_transition": 3.0}],
              "outputs": [{"name": "Y", "function": "!A", "max_capacitance": 0.2, "max_transition": 3.0,
                           "arcs": [arc]}]}]
    liberty.write(path, {"name": "tt_case", "process": "tt", "vdd": 3.3, "temp": 25, "max_transition": 3.0}, cells)
    return path


def test_opensta_reads_the_written_liberty_without_warning(tmp_path):
    assert sta_complaints(small_library(tmp_path / "case.lib"), tmp_path) == []


def test_opensta_reads_the_characterised_liberty_without_warning(tmp_path):
    assert sta_complaints(built(TYPICAL), tmp_path) == []


def test_opensta_complaint_is_seen(tmp_path):
    path = small_library(tmp_path / "case.lib")
    path.write_text(path.read_text().replace("negative_unate", "sideways_unate"))
    assert sta_complaints(path, tmp_path)


def test_liberty_reads_back(tmp_path):
    library = liberty.read(small_library(tmp_path / "case.lib"))
    cell = library.named("cell", "case_inv")
    assert float(cell.value("cell_leakage_power")) == pytest.approx(0.015)
    timing = cell.named("pin", "Y").all("timing")[0]
    rise = next(group for group in timing.groups if group.kind == "cell_rise")
    assert liberty.lookup(rise, 0.05, 0.0005) == pytest.approx(0.1)
    assert liberty.lookup(rise, 3.0, 0.2) == pytest.approx(0.4)
    assert liberty.lookup(rise, 1.525, 0.10025) == pytest.approx(0.25)


def test_lookup_just_past_the_table_is_refused(tmp_path):
    cell = liberty.read(small_library(tmp_path / "case.lib")).named("cell", "case_inv")
    timing = cell.named("pin", "Y").all("timing")[0]
    rise = next(group for group in timing.groups if group.kind == "cell_rise")
    for slew, load in ((3.01, 0.1), (0.04, 0.1), (1.0, 0.2001)):
        with pytest.raises(LibertyError):
            liberty.lookup(rise, slew, load)


@pytest.mark.parametrize("cut", ["truncated", "garbled"])
def test_broken_liberty_is_refused(tmp_path, cut):
    path = small_library(tmp_path / "case.lib")
    text = path.read_text()
    path.write_text(text[: len(text) // 2] if cut == "truncated" else text.replace("area : 5.8608;", "area 5.8608;"))
    with pytest.raises(LibertyError):
        liberty.read(path)


def test_verilog_delays_are_the_tables_at_the_stated_point():
    library = liberty.read(built(TYPICAL))
    for name in ("elkora__inv_1", "elkora__nand2_1"):
        text = built(BUILD / "views" / "verilog" / f"{name}.v").read_text()
        assert text.startswith("// Generated by elkora.characterise from elkora__tt_025C_3v30.lib")
        for timing in library.named("cell", name).named("pin", "Y").all("timing"):
            pin = timing.value("related_pin")
            rise, fall = (liberty.lookup(next(group for group in timing.groups if group.kind == kind), 0.2, 0.01)
                          for kind in ("cell_rise", "cell_fall"))
            assert f"({pin} -=> Y) = ({rise:.3f}, {fall:.3f});" in text


def test_verilog_expression():
    assert verilog.expression("!(A&B)") == "~(A & B)"
    assert verilog.expression("1") == "1'b1"
    with pytest.raises(LibertyError):
        verilog.expression("A+B")


# CORNERS FROM THE CONFIGURATION

def project(tmp_path, change=None):
    """A copy of the configuration and the files it includes under tmp_path/signoff, one of them changed."""
    folder = tmp_path / "signoff"
    folder.mkdir(exist_ok=True)
    for name in ("elkora.toml", "elkora.limits.toml", "elkora_5v.limits.toml", "elkora.anchors.toml"):
        text = (characterise.ROOT / "signoff" / name).read_text()
        (folder / name).write_text(change(name, text) if change else text)
    return tmp_path


def changed(tmp_path, name, old, new):
    def change(file, text):
        if file != name:
            return text
        assert old in text
        return text.replace(old, new, 1)
    return project(tmp_path, change) / "signoff" / "elkora.toml"


def test_corners_come_from_the_configuration_and_its_includes():
    found = characterise.library_corners()
    assert list(found) == ["tt_025C_3v30", "ss_100C_3v00", "ff_n40C_3v60", "tt_025C_5v00", "ss_100C_4v50",
                           "ff_100C_5v50", "ff_n40C_5v50"]
    assert [(corner["process"], corner["vdd"], corner["temp"]) for corner in found.values()] == [
        ("tt", 3.3, 25), ("ss", 3.0, 100), ("ff", 3.6, -40), ("tt", 5.0, 25), ("ss", 4.5, 100), ("ff", 5.5, 100),
        ("ff", 5.5, -40)]
    assert found["tt_025C_3v30"]["lib"] == ["views/lib/elkora__tt_025C_3v30.lib"]


def test_corner_without_a_lib_is_no_liberty_corner(tmp_path):
    path = changed(tmp_path, "elkora.toml", 'lib = ["views/lib/elkora__ss_100C_3v00.lib"]\n', "")
    assert "ss_100C_3v00" in characterise.corners(path)
    assert list(characterise.library_corners(path)) == ["tt_025C_3v30", "ff_n40C_3v60", "tt_025C_5v00",
                                                        "ss_100C_4v50", "ff_100C_5v50", "ff_n40C_5v50"]


TT = 'name = "tt_025C_3v30"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\n'
LIMITS = "elkora.limits.toml"


@pytest.mark.parametrize("new, says", [
    (TT.replace("vdd = 3.3\n", ""), "corner tt_025C_3v30 has no vdd"),
    (TT.replace("temp = 25\n", ""), "corner tt_025C_3v30 has no temp"),
    (TT.replace('process = "tt"\n', ""), "corner tt_025C_3v30 has no process"),
    (TT.replace('"tt"', '"xx"'), "has process 'xx', not one of tt, ss, ff, sf, fs"),
    (TT.replace('"tt"', '"TT"'), "has process 'TT', not one of"),
    (TT.replace("vdd = 3.3", "vdd = 0"), "has vdd 0, not above 0 and at most 5.5 V"),
    (TT.replace("vdd = 3.3", "vdd = -3.3"), "has vdd -3.3, not above 0"),
    (TT.replace("vdd = 3.3", "vdd = 5.51"), "has vdd 5.51, not above 0 and at most 5.5 V"),
    (TT.replace("vdd = 3.3", 'vdd = "3.3"'), "has vdd '3.3', not above 0"),
    (TT.replace("vdd = 3.3", "vdd = nan"), "has vdd nan, not above 0"),
    (TT.replace("temp = 25", "temp = -40.1"), "has temp -40.1, not from -40 to 150 C"),
    (TT.replace("temp = 25", "temp = 150.1"), "has temp 150.1, not from -40 to 150 C"),
    (TT.replace("temp = 25", 'temp = "hot"'), "has temp 'hot', not from -40 to 150 C"),
    (TT.replace("temp = 25", "temp = true"), "has temp True, not from -40 to 150 C"),
    (TT.replace('"tt_025C_3v30"', '"ss_100C_3v00"'), "corner ss_100C_3v00 is given twice"),
    (TT.replace('name = "tt_025C_3v30"\n', ""), "corner 1 has no name"),
    (TT.replace("vdd = 3.3", "vdd = = 3.3"), "not valid TOML"),
])
def test_corner_past_its_limit_is_refused(tmp_path, new, says):
    path = changed(tmp_path, LIMITS, TT, new)
    with pytest.raises(CharacteriseError, match=re.escape(f"{tmp_path / 'signoff'}/elkora")) as raised:
        characterise.corners(path)
    assert says in str(raised.value)


@pytest.mark.parametrize("vdd, temp", [(5.5, -40), (0.001, 150), (3.3, 150.0)])
def test_corner_at_its_limit_is_accepted(tmp_path, vdd, temp):
    path = changed(tmp_path, LIMITS, TT, TT.replace("vdd = 3.3", f"vdd = {vdd}").replace("temp = 25", f"temp = {temp}"))
    corner = characterise.corners(path)["tt_025C_3v30"]
    assert (corner["vdd"], corner["temp"]) == (vdd, temp)


def test_corner_given_differently_in_two_files_is_refused(tmp_path):
    path = changed(tmp_path, "elkora.toml", "vdd = 3.6", "vdd = 3.5")
    path.write_text(path.read_text().replace('include = ["signoff/elkora.limits.toml"',
                                             'include = ["signoff/elkora_corners.limits.toml", '
                                             '"signoff/elkora.limits.toml"'))
    shutil.copy(characterise.ROOT / "signoff" / "elkora_corners.limits.toml", tmp_path / "signoff")
    with pytest.raises(CharacteriseError, match="corner ff_n40C_3v60 has vdd 3.6, but .* gives 3.5"):
        characterise.corners(path)


def test_included_file_that_is_missing_or_garbled_is_refused(tmp_path):
    path = changed(tmp_path, "elkora.toml", "signoff/elkora.anchors.toml", "signoff/absent.toml")
    with pytest.raises(CharacteriseError, match="absent.toml: no such configuration"):
        characterise.corners(path)
    path = changed(tmp_path, "elkora.toml", 'include = ["signoff/elkora.limits.toml", "signoff/elkora_5v.limits.toml", '
                   '"signoff/elkora.anchors.toml"]', 'include = 3')
    with pytest.raises(CharacteriseError, match="include is not a path or a list of paths"):
        characterise.corners(path)


def test_configuration_without_corners_is_refused(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "empty.toml").write_text('kind = "cells"\n')
    with pytest.raises(CharacteriseError, match="name no corner"):
        characterise.corners(tmp_path / "signoff" / "empty.toml")
    with pytest.raises(CharacteriseError, match="no such configuration"):
        characterise.corners(tmp_path / "signoff" / "absent.toml")


@pytest.mark.parametrize("new, says", [
    (TT.replace("vdd = 3.3\n", ""), "corner tt_025C_3v30 has no vdd"),
    (TT.replace("temp = 25", "temp = 151"), "has temp 151, not from -40 to 150 C"),
    (TT.replace("vdd = 3.3", "vdd = = 3.3"), "not valid TOML"),
])
def test_main_refuses_a_bad_corner_in_one_line(tmp_path, monkeypatch, capsys, new, says):
    monkeypatch.setattr(characterise, "CONFIGURATION", changed(tmp_path, LIMITS, TT, new))
    assert characterise.main([]) == 1
    assert says in refusal(capsys)


@pytest.mark.parametrize("arguments, says", [
    (["--corner", "nowhere"], "no corner nowhere among"),
    (["--corner", "sf_025C_3v30"], "no corner sf_025C_3v30 among"),
    (["elkora__nowhere", "--corner", "tt_025C_3v30"], "elkora__nowhere is no cell with pins to characterise"),
    (["elkora__fill_1", "--corner", "tt_025C_3v30"], "elkora__fill_1 is no cell with pins to characterise"),
])
def test_main_refuses_an_unknown_corner_or_cell_in_one_line(capsys, arguments, says):
    assert characterise.main(arguments) == 1
    assert says in refusal(capsys)
