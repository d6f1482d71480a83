import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from elkora import characterise, liberty, verilog
from elkora.characterise import Cell, CharacteriseError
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
    nand, nor = (characterise.arcs(characterise.BY_NAME[name]) for name in ("elkora__nand2_1", "elkora__nor2_1"))
    assert [(arc.pin, arc.states, arc.sense) for arc in nand] == [
        ("A", ((("B", 1),),), "negative_unate"), ("B", ((("A", 1),),), "negative_unate")]
    assert [arc.states for arc in nor] == [((("B", 0),),), ((("A", 0),),)]
    assert characterise.arcs(characterise.BY_NAME["elkora__tiehilo_1"]) == []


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


# GRID

def test_index_points_go_where_the_curve_bends():
    axis = list(range(13))
    knee = [0.1 + 0.2 * max(0, x - 4) for x in axis]
    assert characterise.bend_points(axis, [knee], 3) == [0, 4, 12]
    chosen = characterise.bend_points(axis, [knee, [0.05 * x * x for x in axis]])
    assert len(chosen) == 7 and chosen[0] == 0 and chosen[-1] == 12 and 4 in chosen


def test_index_points_on_a_straight_line_take_the_lower_indices():
    axis = [0.5, 1, 2, 4, 8]
    assert characterise.bend_points(axis, [[2 * x for x in axis]], 4) == [0, 1, 2, 4]


def test_index_points_refuse_a_short_axis_or_curve():
    with pytest.raises(CharacteriseError):
        characterise.bend_points([1, 2, 3], [[1, 2, 3]], 4)
    with pytest.raises(CharacteriseError):
        characterise.bend_points([1, 2, 3], [[1, 2]], 3)


def test_candidate_slews_span_the_index():
    slews = characterise.slew_candidates()
    assert slews[0] == 0.05 and slews[-1] == 3.0 and slews == sorted(slews)


def test_point_just_past_the_grid_is_refused():
    characterise.check_point(3.0, 0.2, 0.2)
    characterise.check_point(0.05, 0.0005, 0.2)
    for slew, load in ((3.01, 0.1), (0.049, 0.1), (1.0, 0.201), (1.0, 0.0004)):
        with pytest.raises(CharacteriseError):
            characterise.check_point(slew, load, 0.2)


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


@pytest.fixture(scope="module")
def inverter_run():
    cell, corner = characterise.BY_NAME["elkora__inv_1"], CORNERS["tt_025C_3v30"]
    _, runs = characterise.deck_text(cell, corner, built(BUILD / "extracted" / "elkora__inv_1.spice"),
                                     characterise.pdk_root())
    log = built(BUILD / "char" / "tt_025C_3v30" / "elkora__inv_1" / "run.log").read_text()
    return log, runs


def test_whole_output_is_read(inverter_run):
    log, runs = inverter_run
    assert len(characterise.parse(log, runs)) == len(runs)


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
    cell = characterise.BY_NAME["elkora__inv_1"]
    arc = characterise.arcs(cell)[0]
    characterise.settled(cell, arc, (), "rise", 0.02, 3.3)
    with pytest.raises(CharacteriseError, match="ends at"):
        characterise.settled(cell, arc, (), "rise", 0.05, 3.3)


# CONSTANT OUTPUTS

SPARE = characterise.BY_NAME["elkora__spare_1"]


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
    cell = characterise.BY_NAME[cell_name]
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


# LIMITS FILE

def limits_with(tmp_path, old, new):
    text = characterise.LIMITS.read_text()
    assert old in text
    path = tmp_path / "elkora.limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


TT = 'name = "tt_025C_3v30"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\n'


@pytest.mark.parametrize("new, says", [
    ('name = "tt_025C_3v30"\nprocess = "tt"\ntemp = 25\n', "corner tt_025C_3v30 has no vdd"),
    (TT.replace("vdd = 3.3", "vdd = 0"), "corner tt_025C_3v30 has vdd 0, not a positive voltage"),
    (TT.replace("vdd = 3.3", "vdd = -3.3"), "has vdd -3.3, not a positive voltage"),
    (TT.replace("vdd = 3.3", 'vdd = "3.3"'), "has vdd '3.3', not a positive voltage"),
    (TT.replace("vdd = 3.3", "vdd = nan"), "has vdd nan, not a positive voltage"),
    (TT.replace("temp = 25", 'temp = "hot"'), "corner tt_025C_3v30 has temp 'hot', not a number"),
    (TT.replace('process = "tt"\n', ""), "corner tt_025C_3v30 has no process"),
    (TT.replace('"tt_025C_3v30"', '"ss_100C_3v00"'), "corner ss_100C_3v00 is given twice"),
    (TT.replace('name = "tt_025C_3v30"\n', ""), "corner 1 has no name"),
    (TT.replace("vdd = 3.3", "vdd = = 3.3"), "not valid TOML"),
])
def test_corner_past_its_limit_is_refused(tmp_path, new, says):
    path = limits_with(tmp_path, TT, new)
    with pytest.raises(CharacteriseError, match=re.escape(f"{path}: ")) as raised:
        characterise.corners(path)
    assert says in str(raised.value)


def test_corner_at_its_limit_is_accepted(tmp_path):
    path = limits_with(tmp_path, TT, TT.replace("vdd = 3.3", "vdd = 0.001").replace("temp = 25", "temp = -40"))
    corner = characterise.corners(path)["tt_025C_3v30"]
    assert (corner["vdd"], corner["temp"]) == (0.001, -40)


def test_missing_or_empty_limits_file_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="no such limits file"):
        characterise.corners(tmp_path / "absent.toml")
    (tmp_path / "empty.toml").write_text('kind = "cells"\n')
    with pytest.raises(CharacteriseError, match="names no corner"):
        characterise.corners(tmp_path / "empty.toml")


@pytest.mark.parametrize("new, says", [
    ('name = "tt_025C_3v30"\nprocess = "tt"\ntemp = 25\n', "corner tt_025C_3v30 has no vdd"),
    (TT.replace("vdd = 3.3", "vdd = = 3.3"), "not valid TOML"),
])
def test_main_refuses_bad_limits_in_one_line(tmp_path, monkeypatch, capsys, new, says):
    monkeypatch.setattr(characterise, "LIMITS", limits_with(tmp_path, TT, new))
    assert characterise.main([]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("characterise: ") and says in lines[0]


@pytest.mark.parametrize("arguments, says", [
    (["--corner", "nowhere"], "no corner nowhere in"),
    (["elkora__nowhere", "--corner", "tt_025C_3v30"], "elkora__nowhere is no cell with pins to characterise"),
    (["elkora__fill_1", "--corner", "tt_025C_3v30"], "elkora__fill_1 is no cell with pins to characterise"),
])
def test_main_refuses_an_unknown_corner_or_cell_in_one_line(capsys, arguments, says):
    assert characterise.main(arguments) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("characterise: ") and says in lines[0]


# LIBERTY CORNERS

def limits_copies(tmp_path, change=None):
    copies = []
    for path in (characterise.LIMITS, characterise.MORE_LIMITS):
        text = path.read_text()
        copies.append(tmp_path / path.name)
        copies[-1].write_text(change(path.name, text) if change else text)
    return copies


def test_liberty_corners_come_from_both_limits_files(tmp_path):
    found = characterise.library_corners(limits_copies(tmp_path))
    assert list(found) == ["tt_025C_3v30", "ss_100C_3v00", "ff_n40C_3v60"]
    assert (found["ff_n40C_3v60"]["process"], found["ff_n40C_3v60"]["vdd"], found["ff_n40C_3v60"]["temp"]) == \
        ("ff", 3.6, -40)


def test_corner_in_both_limits_files_is_refused(tmp_path):
    ff = '[[corner]]\nname = "ff_n40C_3v60"\nprocess = "ff"\nvdd = 3.6\ntemp = -40\n'
    copies = limits_copies(tmp_path, lambda name, text: text + "\n" + ff if name == "elkora.limits.toml" else text)
    with pytest.raises(CharacteriseError, match="corner ff_n40C_3v60 is given in another limits file too"):
        characterise.library_corners(copies)


def test_missing_liberty_corner_is_refused(tmp_path):
    copies = limits_copies(tmp_path, lambda name, text: text.replace('"ff_n40C_3v60"', '"ff_n40C_3v50"'))
    with pytest.raises(CharacteriseError, match="no corner ff_n40C_3v60 in the limits files"):
        characterise.library_corners(copies)
