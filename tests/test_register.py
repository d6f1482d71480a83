import os
import re
import subprocess
from pathlib import Path

import pytest

from elkora import characterise, liberty, register, verilog
from elkora.characterise import CharacteriseError, Circuit, Register
from elkora.cut import read_netlist
from elkora.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BUILD = ROOT / "build"
TYPICAL = ROOT / "views" / "lib" / "elkora__tt_025C_3v30.lib"
FLOP = characterise.cell_named("elkora__dfxtp_1")
CLEARED = characterise.cell_named("elkora__dfrtp_1")
VDD = 3.3


def built(path):
    assert path.exists(), f"{path} is missing: run make characterise first"
    return path


# DESCRIPTIONS

def test_register_descriptions_are_read():
    assert FLOP.register == Register("CLK", "D") and FLOP.outputs == (("Q", "IQ"),)
    assert CLEARED.register == Register("CLK", "D", "RESET_B") and CLEARED.inputs == ("CLK", "D", "RESET_B")
    for cell in (FLOP, CLEARED):
        assert [len(axis) for axis in cell.constraint] == [3, 3] and characterise.arcs(cell) == []


REGISTER = ('name = "elkora__case_1"\ninputs = ["CLK", "D", "RESET_B"]\n\n[register]\nclock = "CLK"\nedge = "rise"\n'
            'next_state = "D"\nclear = "!RESET_B"\n\n[[output]]\npin = "Q"\nfunction = "IQ"\n\n[constraint]\n'
            'data_slews = [0.05, 0.5, 3.0]\nclock_slews = [0.05, 0.5, 3.0]\n')


def description(tmp_path, text):
    path = tmp_path / "cells" / "case_1" / "case_1.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_register_description_is_read(tmp_path):
    cell = characterise.read_cell(description(tmp_path, REGISTER))
    assert cell.register == Register("CLK", "D", "RESET_B") and cell.constraint[0] == (0.05, 0.5, 3.0)


@pytest.mark.parametrize("old, new, says", [
    ('edge = "rise"', 'edge = "fall"', "register edge 'fall' is not rise"),
    ('edge = "rise"\n', "", "register is not a table of clock, edge, next_state and clear"),
    ('edge = "rise"', 'edge = "rise"\nreset = "!RESET_B"', "register is not a table"),
    ('clock = "CLK"', 'clock = "CK"', "are not two inputs"),
    ('next_state = "D"', 'next_state = "CLK"', "are not two inputs"),
    ('clear = "!RESET_B"', 'clear = "RESET_B"', "is not !PIN of another input"),
    ('clear = "!RESET_B"', 'clear = "!D"', "is not !PIN of another input"),
    ('clear = "!RESET_B"\n', "", "register inputs are not its clock, next state and clear"),
    ('function = "IQ"', 'function = "!IQ"', "a register has one output, whose function is IQ"),
    ('function = "IQ"', 'function = "IQ"\n\n[[output]]\npin = "Q_N"\nfunction = "IQ"', "a register has one output"),
    ("[constraint]\ndata_slews = [0.05, 0.5, 3.0]\nclock_slews = [0.05, 0.5, 3.0]\n", "",
     "a register needs a constraint grid"),
])
def test_malformed_register_is_refused(tmp_path, old, new, says):
    assert old in REGISTER
    path = description(tmp_path, REGISTER.replace(old, new, 1))
    with pytest.raises(CharacteriseError, match=re.escape(f"{path}: ")) as raised:
        characterise.read_cell(path)
    assert says in str(raised.value)


def test_state_outside_a_register_is_refused(tmp_path):
    text = 'name = "elkora__case_1"\ninputs = ["A"]\n\n[[output]]\npin = "Y"\nfunction = "IQ"\n'
    with pytest.raises(CharacteriseError, match="unexpected IQ"):
        characterise.read_cell(description(tmp_path, text))


# STATES

def replay(cell, moves):
    """Levels of every input and the stored bit after each read of a walk, from a model of the register."""
    register_pins = cell.register
    clock, data, clear = (characterise.node(pin) for pin in (register_pins.clock, register_pins.next_state,
                                                              register_pins.clear))
    levels, stored, reads = {clock: 0, data: 0, clear: 1}, None, []
    for pin, level in moves:
        if pin is None:
            reads.append({**{key: value for key, value in levels.items() if key}, "q": stored})
            continue
        if pin == clock and level and not levels[clock] and levels[clear]:
            stored = levels[data]
        levels[pin] = level
        if clear and not levels[clear]:
            stored = 0
    return reads


@pytest.mark.parametrize("cell, count", [(FLOP, 8), (CLEARED, 12)])
def test_walk_reaches_every_state_with_its_stored_bit(cell, count):
    states = register.leakage_states(cell)
    names = [characterise.node(pin) for pin in cell.inputs]
    assert len(states) == count and len({register.when(cell, state) for state in states}) == count
    reads = replay(cell, register.walk(states, *names[:2], names[2] if len(names) > 2 else ""))
    assert [{key: state[key] for key in [*names, "q"]} for state in states] == reads


def test_when_names_the_stored_bit_last():
    state = {"clk": 1, "d": 0, "reset_b": 1, "q": 1}
    assert register.when(CLEARED, state) == "CLK&!D&RESET_B&Q"
    assert register.when(FLOP, {"clk": 0, "d": 1, "q": 0}) == "!CLK&D&!Q"


def test_internal_nodes_are_the_nets_that_are_no_port():
    nodes = register.internal_nodes(built(BUILD / "extracted" / "elkora__dfxtp_1.spice"), "elkora__dfxtp_1")
    assert nodes and not set(nodes) & {"CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"}


# RESULTS AND THEIR LIMITS

def search(hi, lo, phase=3, miss=0.0):
    return {"hi": hi, "lo": lo, "tries": 9, "phase": phase, "heldmiss": miss}


@pytest.mark.parametrize("width, fails", [(1.0e-12, False), (1.002e-12, True)])
def test_search_bracket_just_past_its_resolution_fails(width, fails):
    value = search(1.2e-10, 1.2e-10 - width)
    if fails:
        with pytest.raises(CharacteriseError, match="did not close"):
            register.constraint_value(FLOP, ("setup", "rise", 0, 0), value, VDD)
    else:
        assert register.constraint_value(FLOP, ("setup", "rise", 0, 0), value, VDD) == pytest.approx(0.12)


def test_search_that_ran_out_of_tries_fails():
    with pytest.raises(CharacteriseError, match="did not close in 9 tries"):
        register.constraint_value(FLOP, ("hold", "fall", 1, 2), search(1.2e-10, 1.195e-10, phase=4), VDD)


@pytest.mark.parametrize("miss, fails", [(0.0329, False), (0.0331, True)])
def test_state_off_its_rail_before_a_trial_fails(miss, fails):
    value = search(1.2e-10, 1.195e-10, miss=miss)
    if fails:
        with pytest.raises(CharacteriseError, match="off its rail before a trial"):
            register.constraint_value(FLOP, ("setup", "rise", 0, 0), value, VDD)
    else:
        register.constraint_value(FLOP, ("setup", "rise", 0, 0), value, VDD)


@pytest.mark.parametrize("level, fails", [(0.0329, False), (0.0331, True), (3.2671, False), (3.2669, True)])
def test_q_off_its_rail_in_a_named_state_fails(level, fails):
    rail = 1 if level > 1 else 0
    if fails:
        with pytest.raises(CharacteriseError, match="Q sits at"):
            register.held(FLOP, "with D at 0", level, rail, VDD)
    else:
        register.held(FLOP, "with D at 0", level, rail, VDD)


def test_slowest_state_in_either_order():
    slow, fast = (0.5, 0.2, 1.0), (0.4, 0.3, 2.0)
    assert register.slowest_state([slow, fast]) == slow and register.slowest_state([fast, slow]) == slow
    assert register.worst([0.3, 0.2]) == register.worst([0.2, 0.3]) == 0.3
    with pytest.raises(CharacteriseError):
        register.slowest_state([])
    with pytest.raises(CharacteriseError):
        register.worst([])


@pytest.mark.parametrize("other, kept", [(0.901, (1, 0)), (0.899, (0,))])
def test_clear_level_just_past_a_tenth_below_the_slowest_is_dropped(other, kept):
    reference = {"clear": {0: {1: other, 0: 1.0}, 1: {1: 0.5 * other, 0: 0.5}}}
    assert register.clear_levels(reference) == kept
    swapped = {"clear": {0: {1: 1.0, 0: other}, 1: {1: 0.5, 0: 0.5 * other}}}
    assert register.clear_levels(swapped) == ((1, 0) if other > 0.9 else (1,))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_load_is_the_least_of_both_edges(order):
    searches = [{"load": 2.8e-13, "transition": 3.0e-9}, {"load": 3.5e-13, "transition": 3.001e-9}]
    assert register.largest_load(FLOP, [searches[index] for index in order]) == pytest.approx(0.28)


@pytest.mark.parametrize("transition, fails", [(3.0059e-9, False), (3.0061e-9, True), (2.9939e-9, True)])
def test_largest_load_search_off_max_transition_fails(transition, fails):
    searches = [{"load": 2.8e-13, "transition": transition}]
    if fails:
        with pytest.raises(CharacteriseError, match="largest load ended at"):
            register.largest_load(FLOP, searches)
    else:
        assert register.largest_load(FLOP, searches) == pytest.approx(0.28)
    with pytest.raises(CharacteriseError, match="no search"):
        register.largest_load(FLOP, [])


def test_plan_spans_max_transition_from_the_lightest_load():
    plan = register.Plan(0.4, 0.06, 0.28)
    assert plan.expected(characterise.LOAD_FIRST) == pytest.approx(0.06)
    assert plan.expected(0.28) == pytest.approx(characterise.MAX_TRANSITION)
    assert plan.expected(1.0) == pytest.approx(characterise.MAX_TRANSITION)
    assert plan.step(characterise.LOAD_FIRST) == pytest.approx(0.06e-9 / register.STEPS_PER_TRANSITION)
    assert register.Plan(0.4, 0.001, 0.28).step(characterise.LOAD_FIRST) == characterise.STEP[1]


@pytest.mark.parametrize("transition, step", [(0.199, 0.199e-9 / 8), (0.201, 25e-12)])
def test_table_step_is_capped_by_the_search_step(transition, step):
    # an eighth of Q's transition just under and just past the searches' 25 ps
    assert register.Plan(0.4, transition, 0.28).step(characterise.LOAD_FIRST) == pytest.approx(step)


def test_table_step_at_the_largest_load_is_the_search_step():
    assert register.Plan(0.4, 0.06, 0.28).step(0.28) == register.SEARCH_STEP


# SEARCH IN NGSPICE

def search_deck(threshold, predicted, half, floor=None, passes=True):
    """A deck whose trial passes from a threshold offset on, with no simulation, around one copy of dfxtp_1."""
    corner = characterise.library_corners()["tt_025C_3v30"]
    netlist = built(BUILD / "extracted" / "elkora__dfxtp_1.spice")
    deck = register.RegisterDeck(Circuit(FLOP, corner, netlist))

    def trial():
        verdict = f"offset >= {threshold}" if passes else "offset < -1"
        deck.lines += [f"if {verdict}", "let ok = 1", "else", "let ok = 0", "end"]

    # ngspice in batch mode fails a deck that runs no analysis
    deck.lines += ["op", "destroy all"]
    deck.search(("setup", "rise", 0, 0), trial, predicted, half, floor)
    return deck


def run_deck(tmp_path, deck):
    output, _, _ = characterise.simulate(tmp_path, "search", deck.text(characterise.pdk_root()),
                                         deck.circuit.netlist)
    return characterise.parse(output, deck.runs)[0]


@pytest.mark.parametrize("threshold, predicted, half, floor", [
    (123.4e-12, 120e-12, 10e-12, None),        # inside the bracket
    (523.4e-12, 100e-12, 10e-12, None),        # far above: widened upward
    (-323.4e-12, 100e-12, 10e-12, None),       # far below: widened downward
    (3.4e-12, 100e-12, 128e-12, 1e-12),        # near a floor
])
def test_search_closes_on_the_threshold(tmp_path, threshold, predicted, half, floor):
    value = run_deck(tmp_path, search_deck(threshold, predicted, half, floor))
    found = register.constraint_value(FLOP, ("setup", "rise", 0, 0), value, VDD) * 1e-9
    assert threshold <= found <= threshold + 1.0001e-12


def test_search_that_never_passes_fails_at_its_span(tmp_path):
    value = run_deck(tmp_path, search_deck(0, 100e-12, 10e-12, passes=False))
    assert register.SEARCH_SPAN < value["hi"] < 2 * register.SEARCH_SPAN and value["phase"] == 4
    with pytest.raises(CharacteriseError, match="did not close"):
        register.constraint_value(FLOP, ("setup", "rise", 0, 0), value, VDD)


def test_garbled_search_result_fails():
    runs = [("search", ("setup", "rise", 0, 0), ["hi", "lo", "tries", "phase", "heldmiss"])]
    with pytest.raises(CharacteriseError, match="4 values for hi, lo"):
        characterise.parse("result 0 1e-10 9e-11 9 3\nresult end\n", runs)
    with pytest.raises(CharacteriseError, match="runs missing"):
        characterise.parse("result end\n", runs)
    with pytest.raises(CharacteriseError, match="unreadable value"):
        characterise.parse("result 0 1e-10 9e-11 nine 3 0\nresult end\n", runs)


# LIBERTY

def flop_cell():
    return {"name": "elkora__case_1", "area": 1.0, "leakage": [("!CLK&!D&!Q", 1e-11), ("CLK&D&Q", 2e-11)],
            "register": {"clocked_on": "CLK", "next_state": "D", "clear": ""},
            "inputs": [{"name": "CLK", "clock": True, "capacitance": 0.004, "rise_capacitance": 0.004,
                        "fall_capacitance": 0.004, "max_transition": 3.0,
                        "energy": {"slews": [0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.0], "rise": [0.1] * 7, "fall": [0.1] * 7},
                        "constraints": [{"type": "min_pulse_width", "related": "CLK", "slews": [0.05, 0.5, 3.0],
                                         "rise": [0.2, 0.3, 0.4], "fall": [0.3, 0.5, 1.4]}]},
                       {"name": "D", "capacitance": 0.008, "rise_capacitance": 0.008, "fall_capacitance": 0.008,
                        "max_transition": 3.0,
                        "constraints": [{"type": kind, "related": "CLK", "slews": [0.05, 0.5, 3.0],
                                         "related_slews": [0.05, 0.5, 3.0], "rise": [[0.1, 0.2, 0.3]] * 3,
                                         "fall": [[-0.1, 0.0, 0.1]] * 3} for kind in ("setup_rising", "hold_rising")]}],
            "outputs": [{"name": "Q", "function": "IQ", "max_capacitance": 0.28, "max_transition": 3.0,
                         "arcs": [{"pin": "CLK", "sense": "non_unate", "type": "rising_edge",
                                   "slews": [0.05, 3.0], "loads": [0.0005, 0.28],
                                   **{kind: [[0.4, 2.0], [0.5, 2.1]] for kind in
                                      ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                       "rise_power", "fall_power")}}]}]}


def test_register_liberty_reads_back(tmp_path):
    path = tmp_path / "case.lib"
    liberty.write(path, {"name": "tt_case", "vdd": VDD, "temp": 25, "max_transition": 3.0}, [flop_cell()])
    cell = liberty.read(path).named("cell", "elkora__case_1")
    flop = cell.all("ff")[0]
    assert flop.arguments == ["IQ", "IQ_N"] and flop.value("clocked_on") == "CLK" and "clear" not in flop.attributes
    clock = cell.named("pin", "CLK")
    assert clock.value("clock") == "true" and clock.all("timing")[0].value("timing_type") == "min_pulse_width"
    kinds = [timing.value("timing_type") for timing in cell.named("pin", "D").all("timing")]
    assert kinds == ["setup_rising", "hold_rising"]
    arc = cell.named("pin", "Q").all("timing")[0]
    assert arc.value("timing_type") == "rising_edge" and arc.value("timing_sense") == "non_unate"


def test_opensta_reads_a_register_without_warning(tmp_path):
    path = tmp_path / "case.lib"
    liberty.write(path, {"name": "tt_case", "vdd": VDD, "temp": 25, "max_transition": 3.0}, [flop_cell()])
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert done.returncode == 0 and not re.search(r"warning|error", done.stdout + done.stderr, re.I)


# VERILOG

@pytest.fixture(scope="module")
def library():
    return liberty.read(built(TYPICAL))


def table_range(pin, kind, related):
    values = []
    for timing in pin.all("timing"):
        if timing.value("timing_type") == kind and timing.value("related_pin") == related:
            for group in timing.groups:
                values += [float(value) for line in group.value("values")[0] for value in line.split(",")]
    assert values, f"no {kind} table on {pin.arguments[0]}"
    return min(values), max(values)


@pytest.mark.parametrize("name", ["elkora__dfxtp_1", "elkora__dfrtp_1"])
def test_register_specify_values_lie_within_their_tables(library, name):
    cell = library.named("cell", name)
    text = verilog.module(cell, TYPICAL.name, characterise.SPECIFY_SLEW, characterise.SPECIFY_LOAD)
    setup, hold = map(float, re.search(r"\$setuphold\(posedge CLK, D, (\S+), (\S+)\);", text).groups())
    data = cell.named("pin", "D")
    for value, kind in ((setup, "setup_rising"), (hold, "hold_rising")):
        low, high = table_range(data, kind, "CLK")
        assert low - 5e-4 <= value <= high + 5e-4, (kind, value, low, high)
    widths = re.findall(r"\$width\((\w+) (\w+), (\S+)\);", text)
    for edge, pin, value in widths:
        low, high = table_range(cell.named("pin", pin), "min_pulse_width", pin)
        assert low - 5e-4 <= float(value) <= high + 5e-4, (edge, pin, value)
    paths = re.findall(r"\(\w+ (\w+) => \(Q \+: \w+\)\) = \((\S+), (\S+)\);", text)
    assert len(paths) == (2 if name.endswith("dfrtp_1") else 1)
    if name.endswith("dfrtp_1"):
        recovery, removal = map(float, re.search(r"\$recrem\(posedge RESET_B, posedge CLK, (\S+), (\S+)\);",
                                                 text).groups())
        clear = cell.named("pin", "RESET_B")
        for value, kind in ((recovery, "recovery_rising"), (removal, "removal_rising")):
            low, high = table_range(clear, kind, "CLK")
            assert low - 5e-4 <= value <= high + 5e-4, (kind, value, low, high)


@pytest.mark.parametrize("rise, fall", [(0.2, 0.1), (0.1, 0.2)])
def test_specify_check_is_the_worse_of_rise_and_fall(tmp_path, rise, fall):
    cell = flop_cell()
    data = cell["inputs"][1]
    data["constraints"][0]["rise"] = [[rise] * 3] * 3
    data["constraints"][0]["fall"] = [[fall] * 3] * 3
    path = tmp_path / "case.lib"
    liberty.write(path, {"name": "tt_case", "vdd": VDD, "temp": 25, "max_transition": 3.0}, [cell])
    pin = liberty.read(path).named("cell", "elkora__case_1").named("pin", "D")
    assert verilog.constraint(pin, "setup_rising", "CLK", 0.2) == pytest.approx(0.2)


def test_register_model_without_its_hold_fails(library):
    cell = liberty.read(built(TYPICAL)).named("cell", "elkora__dfxtp_1")
    data = cell.named("pin", "D")
    data.groups = [group for group in data.groups if group.attributes.get("timing_type") != "hold_rising"]
    with pytest.raises(LibertyError, match="0 hold_rising groups"):
        verilog.module(cell, TYPICAL.name, characterise.SPECIFY_SLEW, characterise.SPECIFY_LOAD)


def test_register_model_without_its_ff_group_is_no_register(library):
    cell = liberty.read(built(TYPICAL)).named("cell", "elkora__dfxtp_1")
    cell.groups = [group for group in cell.groups if group.kind != "ff"]
    with pytest.raises(LibertyError, match="IQ is no input of the cell"):
        verilog.module(cell, TYPICAL.name, characterise.SPECIFY_SLEW, characterise.SPECIFY_LOAD)


def test_register_check_point_outside_its_tables_fails(library):
    with pytest.raises(LibertyError, match="lies outside"):
        verilog.module(library.named("cell", "elkora__dfxtp_1"), TYPICAL.name, 0.01, characterise.SPECIFY_LOAD)


# SECOND SIMULATION

def ngspice(folder, deck):
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(characterise.SPICEINIT) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=600)
    return done.stdout + done.stderr


def filled(name, values):
    """A deck of tests/cases with each placeholder word replaced by its value."""
    deck = (CASES / name).read_text()
    # the model lines go in last, since their own text may hold a placeholder's word
    for key in sorted(values, key=lambda key: (key == "MODEL_LINES", -len(key))):
        deck = re.sub(rf"\b{key}\b", lambda _: values[key], deck)
    return deck


def swept_setup(folder, edge, data_slew, clock_slew, offsets):
    """CLK to Q at each D offset (ns) from our own deck, with the reference first at 2 ns; a run whose Q never
    crossed gives None."""
    corner = characterise.library_corners()["tt_025C_3v30"]
    old, new = (0, VDD) if edge == "rise" else (VDD, 0)
    values = {"MODEL_LINES": "\n".join(characterise.model_lines("tt", characterise.pdk_root())),
              "NETLIST": str(built(BUILD / "extracted" / "elkora__dfxtp_1.spice")), "TEMP": str(corner["temp"]),
              "VDD": str(VDD), "HALF": str(VDD / 2), "OLD": str(old), "NEW": str(new), "EDGE": edge,
              "DATA_RAMP": f"{data_slew / 0.6 * 1e-9:.6g}", "CLOCK_RAMP": f"{clock_slew / 0.6 * 1e-9:.6g}",
              "LOAD": f"{characterise.LOAD_FIRST * 1e-12:.6g}",
              "OFFSETS": " ".join(f"{offset * 1e-9:.6g}" for offset in [2.0, *offsets])}
    output = ngspice(folder, filled("dfxtp_setup.sp", values))
    lines = re.findall(r"^offset (\S+) delay (\S+)$", output, re.M)
    assert len(lines) == len(offsets) + 1 and "sweep done" in output, output[-2000:]
    delays = [float(delay) for _, delay in lines]
    return delays[0], [delay if delay > 0 else None for delay in delays[1:]]


def setup_from_sweep(reference, offsets, delays):
    """The least offset from which every larger one stores D with CLK to Q within 10 percent of the reference;
    a sweep that passes or fails throughout brackets nothing."""
    passed = [delay is not None and delay <= (1 + register.DEGRADE) * reference for delay in delays]
    assert passed[-1] and not passed[0], f"the sweep {offsets[0]} to {offsets[-1]} ns brackets no setup"
    first = len(passed)
    while first and passed[first - 1]:
        first -= 1
    return offsets[first]


def test_setup_from_sweep_takes_the_last_failure_in_either_order():
    offsets = [0.1, 0.101, 0.102, 0.103, 0.104]
    assert setup_from_sweep(1.0, offsets, [None, 1.2, 1.05, 1.2, 1.0]) == 0.104
    assert setup_from_sweep(1.0, offsets, [None, 1.05, 1.2, 1.0, 1.0]) == 0.103
    with pytest.raises(AssertionError, match="brackets no setup"):
        setup_from_sweep(1.0, offsets, [1.0] * 5)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_against_a_sweep_of_our_own(tmp_path, library, edge):
    data_slew, clock_slew = FLOP.constraint[0][1], FLOP.constraint[1][1]
    data = library.named("cell", "elkora__dfxtp_1").named("pin", "D")
    timing = next(timing for timing in data.all("timing") if timing.value("timing_type") == "setup_rising")
    table = next(group for group in timing.groups if group.kind == f"{edge}_constraint")
    expected = liberty.lookup(table, data_slew, clock_slew)
    offsets = [round(expected + step * 0.001, 6) for step in range(-15, 16)]
    reference, delays = swept_setup(tmp_path, edge, data_slew, clock_slew, offsets)
    found = setup_from_sweep(reference, offsets, delays)
    # signoff's arcs bar: 5 percent or 2 ps
    assert abs(found - expected) <= max(0.05 * abs(expected), 0.002), (found, expected)


def gate_oxide(model):
    """Oxide permittivity over thickness (F/m2) of a device of the installed models, from its first card."""
    text = (characterise.pdk_root() / "sky130A/libs.tech/combined/continuous/models_fet.spice").read_text()
    start = text.index(f".subckt  {model} ")
    card = text[start:text.index(".ends", start)]
    thickness = float(re.search(r"\btoxe\s*=\s*(\S+)", card, re.I).group(1))
    relative = float(re.search(r"\bepsrox\s*=\s*(\S+)", card, re.I).group(1))
    return relative * 8.854e-12 / thickness


def test_clock_capacitance_against_its_gate_area(library):
    path = built(BUILD / "extracted" / "elkora__dfxtp_1.spice")
    netlist = read_netlist(path.read_text(), "elkora__dfxtp_1")
    gate = 0.0
    for element in netlist.elements:
        if element.gate != "CLK":
            continue
        sizes = dict(re.findall(r"\b([wl])=(\S+)", element.line))
        model = element.line.split()[5]
        gate += gate_oxide(model) * float(sizes["w"]) * float(sizes["l"]) * 1e-12 * 1e12
    assert gate > 0, "no gate on CLK"
    pin = library.named("cell", "elkora__dfxtp_1").named("pin", "CLK")
    ratio = float(pin.value("capacitance")) / gate
    # The charge over a full swing holds the channel charge of the n and the p gate, each Cox W L over the swing
    # less its threshold, plus the overlaps on both sides, the drain side twice for the Miller effect, and the
    # pin's wiring. At these sizes the overlaps and wiring add up to about half of Cox W L, so the ratio lies
    # between 1 and 2; a pin that reaches one gate only, or a third one, falls outside.
    assert 1.0 <= ratio <= 2.0, f"CLK capacitance {float(pin.value('capacitance')) * 1000:.3f} fF is {ratio:.2f} " \
                                f"times Cox W L ({gate * 1000:.3f} fF)"


def simulated_clock_to_q(folder, corner_name, clock_slew, load, step):
    """dfrtp_1's CLK to Q rise in ns from our own deck at a corner, clock slew (ns, 20 to 80 percent) and load (pF),
    with every internal step at most step (s)."""
    corner = characterise.library_corners()[corner_name]
    vdd = corner["vdd"]
    values = {"MODEL_LINES": "\n".join(characterise.model_lines(corner["process"], characterise.pdk_root())),
              "NETLIST": str(built(BUILD / "extracted" / "elkora__dfrtp_1.spice")), "TEMP": str(corner["temp"]),
              "VDD": str(vdd), "HALF": str(vdd / 2), "CLOCK_RAMP": f"{clock_slew / 0.6 * 1e-9:.6g}",
              "LOAD": f"{load * 1e-12:.6g}", "STEP": f"{step:.6g}"}
    output = ngspice(folder, filled("dfrtp_clk_to_q.sp", values))
    found = re.search(r"^before (\S+) delay (\S+)$", output, re.M)
    assert found, output[-2000:]
    before, delay = (float(value) for value in found.groups())
    assert abs(before) <= 0.01 * vdd and delay > 0, f"Q at {before} V before the edge, delay {delay}"
    return delay * 1e9


def test_clock_to_q_at_the_slowest_clock_and_largest_load_against_a_fine_step(tmp_path):
    # dfrtp_1's rise at ff_n40C_5v50, the slowest clock slew and Q's largest load, where the latch nodes flip inside
    # a 5 ns clock ramp, simulated again with steps of at most 5 ps
    library = liberty.read(built(ROOT / "views" / "lib" / "elkora__ff_n40C_5v50.lib"))
    pin = library.named("cell", "elkora__dfrtp_1").named("pin", "Q")
    timing = next(timing for timing in pin.all("timing") if timing.value("related_pin") == "CLK")
    table = next(group for group in timing.groups if group.kind == "cell_rise")
    slew, load = (liberty.floats(table.value(index)[0][0])[-1] for index in ("index_1", "index_2"))
    expected = liberty.lookup(table, slew, load)
    found = simulated_clock_to_q(tmp_path, "ff_n40C_5v50", slew, load, 5e-12)
    # signoff's arcs bar: 5 percent or 2 ps
    assert abs(found - expected) <= max(0.05 * found, 0.002), (found, expected)
