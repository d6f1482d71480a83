import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from . import files, liberty, verilog
from .tech import is_number

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "elkora.limits.toml"
MORE_LIMITS = ROOT / "signoff" / "elkora_corners.limits.toml"
LIBERTY_CORNERS = ("tt_025C_3v30", "ss_100C_3v00", "ff_n40C_3v60")
MODELS = Path("sky130A/libs.tech/combined/sky130.lib.spice")
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")

SLEW_FIRST, SLEW_LAST = 0.05, 3.0       # ns, 20 to 80 percent
LOAD_FIRST = 0.0005                     # pF
MAX_TRANSITION = 3.0                    # ns, the top of the slew index
TABLE_POINTS = liberty.TABLE_POINTS
CANDIDATES = 13                         # simulated along each axis; the table keeps seven of them
ALLOWANCE = (0.05, 0.002)               # signoff's arcs bar: 5 percent or 2 ps
SIZING_STEPS = 8
SIZING_TOLERANCE = 0.002                # of max_transition
CAPACITANCE_SLEW, CAPACITANCE_LOAD = 0.2, 0.01  # ns, pF
JUNCTION_STEP = 0.01                    # V
SPECIFY_SLEW, SPECIFY_LOAD = 0.2, 0.01  # ns, pF, inside every table
SETTLED = 0.01                          # of vdd, at the end of each run
START = 0.1                             # ns before the input ramp
STEP = (1e-12, 2e-12)                   # s, tran step and least of the largest internal steps
# The largest internal step is a run's length over RUN_STEPS. Against a fixed 2 ps, this moved no table delay by
# more than 0.15 ps on inv_1 and nand2_1 at tt and nor2_1 and buf_2 at ss, and runs 2.5 times as fast.
RUN_STEPS = 2000
REACHED = 1e-18                         # s, how near its stop a tran must end
GMIN, LEAKAGE_GMIN = 1e-12, 1e-15       # S, ngspice's default and the one for leakage
VERILOG_CORNER = "tt_025C_3v30"


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple = ()
    outputs: tuple = ()                 # (pin, Liberty function)
    flags: tuple = ()
    bodies: bool = True                 # VPB and VNB pins, tied in the row by the taps


@dataclass(frozen=True)
class Arc:
    output: str
    pin: str
    sense: str
    states: tuple                       # side inputs that let the pin through, as ((name, level), ...)


# Tap, fill, decap and diode cells carry no logic and are kept out of synthesis and resizing. diode_2 is not
# dont_use, because repair_antennas takes only an antenna cell that may be used; with no output, no mapper or
# resizer can pick it. spare_1 is instantiated in a block's RTL and kept by set_dont_touch, so synthesis must not
# pick it. The tie cell stays usable, because hilomap places it and repair_tie_fanout copies it.
CELLS = (
    Cell("elkora__tap_1", flags=("dont_touch", "dont_use"), bodies=False),
    Cell("elkora__fill_1", flags=("dont_touch", "dont_use"), bodies=False),
    Cell("elkora__fill_2", flags=("dont_touch", "dont_use"), bodies=False),
    Cell("elkora__fill_4", flags=("dont_touch", "dont_use"), bodies=False),
    Cell("elkora__decap_4", flags=("dont_touch", "dont_use")),
    Cell("elkora__diode_2", ("DIODE",), flags=("dont_touch",)),
    Cell("elkora__tiehilo_1", outputs=(("HI", "1"), ("LO", "0"))),
    Cell("elkora__inv_1", ("A",), (("Y", "!A"),)),
    Cell("elkora__buf_2", ("A",), (("X", "A"),)),
    Cell("elkora__nand2_1", ("A", "B"), (("Y", "!(A&B)"),)),
    Cell("elkora__nor2_1", ("A", "B"), (("Y", "!(A|B)"),)),
    Cell("elkora__spare_1", ("INV_A", "NOR_A", "NOR_B", "NAND_A", "NAND_B"),
         (("INV_Y", "!INV_A"), ("NOR_Y", "!(NOR_A|NOR_B)"), ("NAND_Y", "!(NAND_A&NAND_B)"), ("HI", "1"), ("LO", "0")),
         flags=("dont_use",)),
)
BY_NAME = {cell.name: cell for cell in CELLS}


# LOGIC

def evaluate(function, levels):
    """0 or 1: a Liberty function of ! ^ & | (in that precedence), parentheses, 0 and 1 at the given levels."""
    tokens = re.findall(r"[A-Za-z_]\w*|\S", function)
    position = 0

    def take(expected=None):
        nonlocal position
        token = tokens[position] if position < len(tokens) else None
        if expected is not None and token != expected:
            raise CharacteriseError(f"function {function!r}: {expected} expected, found {token}")
        position += 1
        return token

    def primary():
        token = take()
        if token == "!":
            return 1 - primary()
        if token == "(":
            value = either()
            take(")")
            return value
        if token in ("0", "1"):
            return int(token)
        if token in levels:
            return levels[token]
        raise CharacteriseError(f"function {function!r}: unexpected {token}")

    def chain(operator, inner, combine):
        value = inner()
        while position < len(tokens) and tokens[position] == operator:
            take()
            value = combine(value, inner())
        return value

    def exclusive():
        return chain("^", primary, lambda a, b: a ^ b)

    def both():
        return chain("&", exclusive, lambda a, b: a & b)

    def either():
        return chain("|", both, lambda a, b: a | b)

    value = either()
    if position != len(tokens):
        raise CharacteriseError(f"function {function!r}: unexpected {tokens[position]}")
    return value


def arcs(cell):
    """An arc for each input that an output depends on, with the side states that let it through."""
    found = []
    for output, function in cell.outputs:
        named = set(re.findall(r"[A-Za-z_]\w*", function))
        for pin in cell.inputs:
            others = [name for name in cell.inputs if name != pin and name in named]
            # Inputs of other gates in the cell sit low, as the block ties them.
            idle = {name: 0 for name in cell.inputs if name != pin and name not in named}
            states, senses = [], set()
            for levels in product((0, 1), repeat=len(others)):
                side = {**dict(zip(others, levels)), **idle}
                low, high = evaluate(function, {**side, pin: 0}), evaluate(function, {**side, pin: 1})
                if low != high:
                    states.append(tuple(sorted(side.items(), key=lambda item: cell.inputs.index(item[0]))))
                    senses.add(high - low)
            if not states:
                continue
            if len(senses) > 1:
                raise CharacteriseError(f"{cell.name}: {output} is not unate in {pin}")
            sense = "positive_unate" if senses == {1} else "negative_unate"
            found.append(Arc(output, pin, sense, tuple(states)))
    return found


def output_edge(arc, input_edge):
    return input_edge if arc.sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[input_edge]


def constants(cell):
    """Outputs whose function is a constant, as (pin, level)."""
    return [(pin, int(function)) for pin, function in cell.outputs if function in ("0", "1")]


def held_levels(cell, vector, value, vdd):
    """Refuses a constant output that strays from its rail in an input state."""
    for pin, level in constants(cell):
        found = value[f"level_{node(pin)}"]
        if abs(found - vdd * level) > SETTLED * vdd:
            raise CharacteriseError(f"{cell.name}: {pin} sits at {found:.4g} V with {vector or 'no input'}, "
                                    f"not at {vdd * level:.4g} V")


def vectors(cell):
    return [dict(zip(cell.inputs, levels)) for levels in product((0, 1), repeat=len(cell.inputs))]


def when(cell, vector):
    return "&".join(name if vector[name] else f"!{name}" for name in cell.inputs)


# GRID

def slew_candidates():
    ratio = SLEW_LAST / SLEW_FIRST
    return [round(SLEW_FIRST * ratio ** (index / (CANDIDATES - 1)), 4) for index in range(CANDIDATES)]


def check_point(slew, load, largest):
    """Refuses a simulation point outside the table's range: slews from 0.05 to 3.0 ns, loads to the largest."""
    if not SLEW_FIRST <= slew <= SLEW_LAST:
        raise CharacteriseError(f"input slew {slew} ns lies outside {SLEW_FIRST} to {SLEW_LAST} ns")
    if not LOAD_FIRST <= load <= largest:
        raise CharacteriseError(f"load {load} pF lies outside {LOAD_FIRST} to {largest} pF")


def bend_points(axis, curves, count=TABLE_POINTS):
    """Indices of count points of axis, both ends included.

    Each inner point goes in turn where straight lines between the points chosen so far miss a curve by most,
    measured in signoff's allowance (5 percent or 2 ps). A tie goes to the lower index.
    """
    if count > len(axis) or count < 2:
        raise CharacteriseError(f"{count} points can't be chosen from {len(axis)}")
    for curve in curves:
        if len(curve) != len(axis):
            raise CharacteriseError(f"a curve of {len(curve)} values along an axis of {len(axis)}")
    chosen = [0, len(axis) - 1]
    while len(chosen) < count:
        best, best_miss = None, -1.0
        for index in range(len(axis)):
            if index in chosen:
                continue
            left = max(point for point in chosen if point < index)
            right = min(point for point in chosen if point > index)
            share = (axis[index] - axis[left]) / (axis[right] - axis[left])
            miss = max((miss_of(curve, left, right, index, share) for curve in curves), default=0.0)
            if miss > best_miss:
                best, best_miss = index, miss
        chosen = sorted(chosen + [best])
    return chosen


def miss_of(curve, left, right, index, share):
    line = curve[left] + share * (curve[right] - curve[left])
    return abs(line - curve[index]) / max(ALLOWANCE[0] * abs(curve[index]), ALLOWANCE[1])


def worst(by_state):
    """Per table point, the (delay, transition, energy) of the side state with the greatest delay; a tie keeps
    the first state."""
    if not by_state:
        raise CharacteriseError("no side state was simulated")
    rows, columns = len(by_state[0]), len(by_state[0][0])
    if any(len(table) != rows or any(len(line) != columns for line in table) for table in by_state):
        raise CharacteriseError("side states were simulated on different grids")
    picked = []
    for i in range(rows):
        line = []
        for j in range(columns):
            candidates = [table[i][j] for table in by_state]
            line.append(max(candidates, key=lambda point: point[0]))
        picked.append(line)
    return picked


# DECK

def corners(path=None):
    """The corners of the limits file by name, each with a process, a temperature in C and a supply in V."""
    path = Path(path or LIMITS)
    data = files.toml(path, CharacteriseError, "limits file")
    entries = data.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CharacteriseError(f"{path}: corner is not an array of tables")
    found = {}
    for index, corner in enumerate(entries, 1):
        name = corner.get("name")
        if not isinstance(name, str) or not name:
            raise CharacteriseError(f"{path}: corner {index} has no name")
        if name in found:
            raise CharacteriseError(f"{path}: corner {name} is given twice")
        for key in ("process", "temp", "vdd"):
            if key not in corner:
                raise CharacteriseError(f"{path}: corner {name} has no {key}")
        process, temp, vdd = corner["process"], corner["temp"], corner["vdd"]
        if not isinstance(process, str) or not process:
            raise CharacteriseError(f"{path}: corner {name} has process {process!r}, not a name")
        if not is_number(temp):
            raise CharacteriseError(f"{path}: corner {name} has temp {temp!r}, not a number")
        if not is_number(vdd) or vdd <= 0:
            raise CharacteriseError(f"{path}: corner {name} has vdd {vdd!r}, not a positive voltage")
        found[name] = corner
    if not found:
        raise CharacteriseError(f"{path} names no corner")
    return found


def library_corners(paths=None):
    """The corners that the Liberty is written at, from the locked limits files."""
    known = {}
    for path in paths or (LIMITS, MORE_LIMITS):
        for name, corner in corners(path).items():
            if name in known:
                raise CharacteriseError(f"{path}: corner {name} is given in another limits file too")
            known[name] = corner
    missing = [name for name in LIBERTY_CORNERS if name not in known]
    if missing:
        raise CharacteriseError(f"no corner {', '.join(missing)} in the limits files")
    return {name: known[name] for name in LIBERTY_CORNERS}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    return Path(root)


def model_lines(process, root):
    """The combined library's .lib section for a process, its includes written with whole paths."""
    path = root / MODELS
    if not path.exists():
        raise CharacteriseError(f"no model library {path}")
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
        elif inside and words[:1] == [".endl"]:
            return lines
        elif inside and words and not words[0].startswith("*"):
            if words[0] == ".include":
                lines.append(f".include {path.parent / words[1].strip(chr(34))}")
            elif words[0] == ".lib":
                lines.append(f".lib {path.parent / words[1].strip(chr(34))} {words[2]}")
            else:
                lines.append(line.strip())
    raise CharacteriseError(f"{path} has no complete section .lib {process}")


def subcircuit_ports(path, name):
    if not path.exists():
        raise CharacteriseError(f"{path} is missing: run `signoff extract signoff/elkora.toml` first")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharacteriseError(f"{path} holds no subcircuit {name}")


# The taps tie the n-well to VPWR and the substrate to VGND.
BODIES = {"VPB": "vpwr", "VNB": "vgnd"}


def node(pin):
    return pin.lower()


class Deck:
    """The control block of one cell at one corner, and the result line that each run must print."""

    def __init__(self, cell, corner):
        self.cell, self.corner, self.vdd = cell, corner, corner["vdd"]
        self.lines, self.runs = [], []

    def expect(self, kind, key, fields):
        self.runs.append((kind, key, fields))
        return len(self.runs) - 1

    def echo(self, number, names):
        self.lines.append(f'echo "result {number} ' + " ".join(f"$&{name}" for name in names) + '"')

    def levels(self, state):
        for pin, level in state.items():
            self.lines.append(f"alter v_{node(pin)} pwl = [ 0 {self.vdd * level} 1 {self.vdd * level} ]")

    def ramp(self, pin, edge, slew):
        start, end = START * 1e-9, (START + slew / 0.6) * 1e-9
        first, last = (0, self.vdd) if edge == "rise" else (self.vdd, 0)
        self.lines.append(f"alter v_{node(pin)} pwl = [ 0 {first} {start:.6g} {first} {end:.6g} {last} ]")
        return end

    def transient(self, arc, state, input_edge, slew, load, stop, measures):
        self.levels(dict(state))
        end = self.ramp(arc.pin, input_edge, slew)
        edge = output_edge(arc, input_edge)
        out, vdd = node(arc.output), self.vdd
        self.lines.append(f"alter cload_{out} = {load}")
        self.tran(f"{end:.6g} + {stop}")
        low, high = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
        if "delay" in measures:
            self.lines.append(f"meas tran delay trig v({node(arc.pin)}) val={vdd / 2:.6g} {input_edge}=1 "
                              f"targ v({out}) val={vdd / 2:.6g} {edge}=1")
        self.lines.append(f"meas tran transition trig v({out}) val={low:.6g} {edge}=1 "
                          f"targ v({out}) val={high:.6g} {edge}=1")
        if "supply" in measures:
            self.lines.append("meas tran supply integ i(vpwr) from=0")
        if "input" in measures:
            self.lines.append(f"meas tran input integ i(v_{node(arc.pin)}) from=0")
        self.lines += ["let out = v(" + out + ")", "let final = out[length(out) - 1]",
                       "let finish = time[length(time) - 1]"]

    def tran(self, stop):
        """A transient to the stop that ngspice evaluates from an expression, and the line that shows it got there."""
        self.lines += [f"let stop = {stop}",
                       "let stop = $&stop",
                       f"let largest = stop / {RUN_STEPS}",
                       f"if largest < {STEP[1]}", f"let largest = {STEP[1]}", "end",
                       f"tran {STEP[0]} $&stop 0 $&largest",
                       "let shortfall = stop - time[length(time) - 1]",
                       'echo "reached $&shortfall"']

    def leakage(self):
        """Power from every source, the inputs' too, in each input state. ngspice's default gmin of 1e-12 S would
        add about 3 pW a node at 3.3 V, more than the devices leak at 25 C, so these runs take 1e-15 S."""
        self.lines.append(f"option gmin={LEAKAGE_GMIN}")
        held = [f"level_{node(pin)}" for pin, _ in constants(self.cell)]
        for vector in vectors(self.cell):
            self.levels(vector)
            power = " + ".join([f"{self.vdd} * i(vpwr)"] + [f"{self.vdd * vector[pin]} * i(v_{node(pin)})"
                                                               for pin in self.cell.inputs])
            number = self.expect("leakage", when(self.cell, vector), ["supply", *held])
            self.lines += ["op", f"let supply = -({power})"]
            self.lines += [f"let {name} = v({name.removeprefix('level_')})" for name in held]
            self.echo(number, ["supply", *held])
            self.lines.append("destroy all")
        self.lines.append(f"option gmin={GMIN}")

    def sizing(self, output, cell_arcs):
        """The load at which the output slew at the largest input slew reaches max_transition, least over the
        arcs, side states and edges, by a secant search of a fixed number of steps from 10 and 100 fF."""
        out = node(output)
        target = MAX_TRANSITION * 1e-9
        self.lines.append(f"let cmax_{out} = 1")
        for arc in cell_arcs:
            for index, state in enumerate(arc.states):
                for input_edge in ("rise", "fall"):
                    key = (arc.output, arc.pin, index, input_edge)
                    for name, load in (("0", 1e-14), ("1", 1e-13)):
                        self.lines.append(f"let c{name} = {load}")
                        self.sized_run(arc, state, input_edge, f"c{name}", f"s{name}")
                    self.lines += ["let step = 0", f"while step < {SIZING_STEPS}",
                                   f"if abs(s1 - {target}) > 1e-13", "if abs(s1 - s0) > 1e-16",
                                   f"let c2 = c1 + ({target} - s1) * (c1 - c0) / (s1 - s0)",
                                   "if c2 < 1e-16", "let c2 = c1 / 2", "end",
                                   "let c0 = c1", "let s0 = s1", "let c1 = c2"]
                    self.sized_run(arc, state, input_edge, "c1", "s1")
                    self.lines += ["end", "end", "let step = step + 1", "end"]
                    number = self.expect("sizing", key, ["load", "transition"])
                    self.lines += ["let load = c1", "let transition = s1"]
                    self.echo(number, ["load", "transition"])
                    self.lines += [f"if c1 < cmax_{out}", f"let cmax_{out} = c1", "end"]
        for j in range(CANDIDATES):
            self.lines.append(f"let load_{out}_{j} = {LOAD_FIRST * 1e-12} * (cmax_{out} / {LOAD_FIRST * 1e-12}) "
                              f"^ ({j} / {CANDIDATES - 1})")

    def sized_run(self, arc, state, input_edge, load, result):
        self.transient(arc, state, input_edge, SLEW_LAST, f"$&{load}", "4e-9 + 1e5 * " + load, ())
        self.lines += ['set found = "$&transition"', "destroy all", f"let {result} = $found"]

    def grid(self, arc, arc_index):
        out = node(arc.output)
        for index, state in enumerate(arc.states):
            for input_edge in ("rise", "fall"):
                for i, slew in enumerate(slew_candidates()):
                    for j in range(CANDIDATES):
                        load = f"load_{out}_{j}"
                        self.transient(arc, state, input_edge, slew, f"$&{load}",
                                       f"2e-9 + 14e-9 * {load} / cmax_{out}", ("delay", "supply"))
                        self.lines.append(f"let load = {load}")
                        number = self.expect("grid", (arc_index, index, input_edge, i, j),
                                         ["load", "delay", "transition", "supply", "final", "finish"])
                        self.echo(number, ["load", "delay", "transition", "supply", "final", "finish"])
                        self.lines.append("destroy all")


    def swing(self, pin):
        """Charge into a pin that drives no output, over a full swing each way."""
        for input_edge in ("rise", "fall"):
            self.levels({pin: 0 if input_edge == "rise" else 1})
            end = self.ramp(pin, input_edge, CAPACITANCE_SLEW)
            self.tran(f"{end + 6e-9:.6g}")
            self.lines.append(f"meas tran input integ i(v_{node(pin)}) from=0")
            number = self.expect("capacitance", (pin, input_edge), ["input"])
            self.echo(number, ["input"])
            self.lines.append("destroy all")

    def junction(self, pin):
        """Small-signal capacitance of a pin at VGND and at vdd, from the charge of a step of JUNCTION_STEP."""
        for level in (0, 1):
            first = self.vdd * level
            last = first + JUNCTION_STEP if level == 0 else first - JUNCTION_STEP
            start, end = START * 1e-9, (START + 1) * 1e-9
            self.lines.append(f"alter v_{node(pin)} pwl = [ 0 {first} {start:.6g} {first} {end:.6g} {last:.6g} ]")
            self.tran(f"{end + 2e-9:.6g}")
            self.lines.append(f"meas tran input integ i(v_{node(pin)}) from=0")
            number = self.expect("junction", (pin, level), ["input"])
            self.echo(number, ["input"])
            self.lines.append("destroy all")

    def capacitance(self, arc):
        for input_edge in ("rise", "fall"):
            self.transient(arc, arc.states[0], input_edge, CAPACITANCE_SLEW, CAPACITANCE_LOAD * 1e-12, "6e-9",
                           ("input",))
            number = self.expect("capacitance", (arc.pin, input_edge), ["input", "final"])
            self.echo(number, ["input", "final"])
            self.lines.append("destroy all")


def deck_text(cell, corner, netlist, root):
    """The whole deck and its expected runs."""
    ports = subcircuit_ports(netlist, cell.name)
    pins = set(cell.inputs) | {pin for pin, _ in cell.outputs} | {"VGND", "VPWR"} | (set(BODIES) if cell.bodies else set())
    if set(ports) != pins:
        raise CharacteriseError(f"{netlist}: ports {' '.join(ports)} are not the pins {' '.join(sorted(pins))}")
    vdd = corner["vdd"]
    lines = [f"{cell.name} at {corner['name']}", "", "* MODELS", *model_lines(corner["process"], root),
             f".include {netlist.resolve()}", f".temp {corner['temp']}", "", "* SUPPLIES, DRIVERS AND LOADS",
             f"vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0"]
    lines += [f"v_{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"cload_{node(pin)} {node(pin)} 0 1f" for pin, _ in cell.outputs]
    lines.append(f"xcell {' '.join(BODIES.get(port, node(port)) for port in ports)} {cell.name}")

    deck = Deck(cell, corner)
    deck.lines.append("set noaskquit")
    deck.leakage()
    cell_arcs = arcs(cell)
    for output, _ in cell.outputs:
        into = [arc for arc in cell_arcs if arc.output == output]
        if into:
            deck.sizing(output, into)
    for index, arc in enumerate(cell_arcs):
        deck.grid(arc, index)
    for pin in cell.inputs:
        driving = [arc for arc in cell_arcs if arc.pin == pin]
        if driving:
            deck.capacitance(driving[0])
        else:
            deck.swing(pin)
            deck.junction(pin)
    deck.lines.append('echo "result end"')
    lines += ["", ".control", *deck.lines, ".endc", ".end"]
    return "\n".join(lines) + "\n", deck.runs


# RESULTS

RESULT = re.compile(r"^result (\d+) (.*)$")
REACH = re.compile(r"^reached (\S*)$")
FAULT = re.compile(r"error|failed|abort|cannot|can't|not found|no such|too small", re.I)

# ngspice sometimes ends a tran on a refused last step of about 1e-22 s, when its steps of the largest size add up
# to a hair under the stop time. That message is let through, since every tran must show that it reached its stop.
LAST_STEP = re.compile(r"^doAnalyses: TRAN:  Timestep too small; time = \S+, timestep = \S+: trouble with node "
                       r"\S+$|^tran simulation\(s\) aborted$")
# The kit's diode models set IKR to 0, for which ngspice warns once and leaves high injection out.
DIODE_IKR = re.compile(r"^Warning: \S+: IKR too small - model effect disabled!$")


def parse(text, runs):
    """Each run's numbers from ngspice's output; any error, failed measure, garbled or missing line fails."""
    lines = [line.strip() for line in text.splitlines()]
    faults = [line for line in lines if FAULT.search(line) and not LAST_STEP.match(line) and not DIODE_IKR.match(line)]
    if faults:
        more = f" (and {len(faults) - 1} more)" if len(faults) > 1 else ""
        raise CharacteriseError(f"ngspice reported: {faults[0]}{more}")
    for line in lines:
        match = REACH.match(line)
        if match:
            try:
                shortfall = float(match.group(1))
            except ValueError:
                raise CharacteriseError(f"unreadable line: {line}") from None
            if not abs(shortfall) <= REACHED:
                raise CharacteriseError(f"a tran ended {shortfall:.3g} s before its stop")
    values, ended = {}, False
    for line in lines:
        if line == "result end":
            ended = True
            continue
        match = RESULT.match(line)
        if not match:
            if line.startswith("result"):
                raise CharacteriseError(f"unreadable result line: {line}")
            continue
        number, words = int(match.group(1)), match.group(2).split()
        if number >= len(runs) or number in values or ended:
            raise CharacteriseError(f"unexpected result line: {line}")
        kind, key, fields = runs[number]
        if len(words) != len(fields):
            raise CharacteriseError(f"{kind} {key}: {len(words)} values for {', '.join(fields)}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise CharacteriseError(f"{kind} {key}: unreadable value in {line}") from None
        if not all(abs(value) < float("inf") for value in numbers):
            raise CharacteriseError(f"{kind} {key}: {line}")
        values[number] = dict(zip(fields, numbers))
    missing = [runs[number][:2] for number in range(len(runs)) if number not in values]
    if missing or not ended:
        raise CharacteriseError(f"ngspice output ends early: {len(missing)} runs missing, first {missing[:1]}")
    return values


def results(cell, corner, runs, values):
    """Leakage, largest loads, tables by side state and pin capacitance, in W, pF, ns and pJ."""
    vdd = corner["vdd"]
    found = {"cell": cell.name, "corner": corner["name"], "slews": slew_candidates(),
             "leakage": {}, "sizing": [], "largest": {}, "loads": {}, "grid": {}, "capacitance": {}}
    leakage = {}
    grid = {}
    for number, (kind, key, _) in enumerate(runs):
        value = values[number]
        if kind == "leakage":
            held_levels(cell, key, value, vdd)
            leakage[key] = value["supply"]
        elif kind == "sizing":
            output, pin, state, input_edge = key
            if abs(value["transition"] * 1e9 - MAX_TRANSITION) > SIZING_TOLERANCE * MAX_TRANSITION:
                raise CharacteriseError(f"{cell.name} at {corner['name']}: the search for {output}'s largest load "
                                        f"ended at {value['transition'] * 1e9:.4g} ns, not {MAX_TRANSITION} ns")
            found["sizing"].append([output, pin, state, input_edge, value["load"] * 1e12])
        elif kind == "grid":
            grid[key] = value
    found["leakage"] = leakage
    cell_arcs = arcs(cell)
    for output, _ in cell.outputs:
        sized = [load for name, *_, load in found["sizing"] if name == output]
        if sized:
            found["largest"][output] = min(sized)
    for (arc_index, state, input_edge, i, j), value in grid.items():
        arc = cell_arcs[arc_index]
        settled(cell, arc, arc.states[state], input_edge, value["final"], vdd)
        load = value["load"] * 1e12
        loads = found["loads"].setdefault(arc.output, [None] * CANDIDATES)
        if loads[j] is None:
            loads[j] = load
        elif abs(loads[j] - load) > 1e-9 * load:
            raise CharacteriseError(f"{cell.name}: load {j} of {arc.output} differs between runs")
        check_point(found["slews"][i], load, found["largest"][arc.output] * (1 + 1e-6))
        before = {**dict(arc.states[state]), arc.pin: 0 if input_edge == "rise" else 1}
        after = {**before, arc.pin: 1 - before[arc.pin]}
        leak = (leakage[when(cell, before)] + leakage[when(cell, after)]) / 2
        energy = -vdd * value["supply"] - leak * value["finish"]
        if output_edge(arc, input_edge) == "rise":
            energy -= value["load"] * vdd ** 2
        entry = found["grid"].setdefault(f"{arc_index} {state} {input_edge}",
                                         [[None] * CANDIDATES for _ in range(CANDIDATES)])
        entry[i][j] = [value["delay"] * 1e9, value["transition"] * 1e9, energy * 1e12]
    for number, (kind, key, _) in enumerate(runs):
        if kind == "capacitance":
            pin, input_edge = key
            arc = next((arc for arc in cell_arcs if arc.pin == pin), None)
            if arc:
                settled(cell, arc, arc.states[0], input_edge, values[number]["final"], vdd)
            found["capacitance"].setdefault(pin, {})[input_edge] = abs(values[number]["input"]) / vdd * 1e12
        elif kind == "junction":
            pin, level = key
            found.setdefault("junction", {}).setdefault(pin, {})[str(level)] = \
                abs(values[number]["input"]) / JUNCTION_STEP * 1e12
    return found


def settled(cell, arc, state, input_edge, final, vdd):
    level = evaluate(dict(cell.outputs)[arc.output], {**dict(state), arc.pin: 1 if input_edge == "rise" else 0})
    if abs(final - vdd * level) > SETTLED * vdd:
        moved = "rises" if input_edge == "rise" else "falls"
        raise CharacteriseError(f"{cell.name}: {arc.output} ends at {final:.4g} V after {arc.pin} {moved}")


def run(cell_name, corner_name, root=ROOT, folder=None, netlist=None):
    """Characterises one cell at one corner with one ngspice process in its own folder."""
    started = time.monotonic()
    limits = None if root == ROOT else [root / "signoff" / path.name for path in (LIMITS, MORE_LIMITS)]
    cell, corner = BY_NAME[cell_name], library_corners(limits)[corner_name]
    folder = folder or root / "build" / "char" / corner_name / cell_name
    netlist = netlist or root / "build" / "extracted" / f"{cell_name}.spice"
    folder.mkdir(parents=True, exist_ok=True)
    text, runs = deck_text(cell, corner, netlist, pdk_root())
    (folder / "result.json").unlink(missing_ok=True)

    # A finished run of the same deck on the same netlist is read again rather than simulated again.
    stamp, log = folder / "deck.sha256", folder / "run.log"
    key = hashlib.sha256(text.encode() + netlist.read_bytes()).hexdigest()
    if stamp.exists() and stamp.read_text().strip() == key and log.exists():
        output = log.read_text()
    else:
        stamp.unlink(missing_ok=True)
        (folder / "deck.sp").write_text(text)
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        environment = {**os.environ, "OMP_NUM_THREADS": "1"}
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                                 text=True)
        output = process.stdout + process.stderr
        log.write_text(output)
        if process.returncode != 0:
            raise CharacteriseError(f"{cell_name} at {corner_name}: ngspice exited with {process.returncode}, "
                                    f"see {log}")
        stamp.write_text(key + "\n")
    try:
        found = results(cell, corner, runs, parse(output, runs))
    except CharacteriseError as error:
        raise CharacteriseError(f"{cell_name} at {corner_name}: {error} (see {folder / 'run.log'})") from None
    found["seconds"] = round(time.monotonic() - started, 1)
    (folder / "result.json").write_text(json.dumps(found, indent=1) + "\n")
    return found


# LIBERTY

def cell_area(name, root):
    path = root / "build" / "views" / "lef" / f"{name}.lef"
    if not path.exists():
        raise CharacteriseError(f"{path} is missing: build the cells first")
    match = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", path.read_text())
    if not match:
        raise CharacteriseError(f"{path} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def tables(cell, found):
    """Each arc's Liberty tables: the worst side state at each point, on seven slews and seven loads placed
    where the delay and transition bend."""
    slews = found["slews"]
    cell_arcs = arcs(cell)
    picked = {}
    for index, arc in enumerate(cell_arcs):
        for input_edge in ("rise", "fall"):
            by_state = [found["grid"][f"{index} {state} {input_edge}"] for state in range(len(arc.states))]
            picked[index, output_edge(arc, input_edge)] = worst(by_state)
    along_slew = []
    for table in picked.values():
        for j in range(CANDIDATES):
            for kind in (0, 1):
                along_slew.append([table[i][j][kind] for i in range(CANDIDATES)])
    slew_index = bend_points(slews, along_slew)
    load_index = {}
    for output in {arc.output for arc in cell_arcs}:
        along_load = []
        for (index, _), table in picked.items():
            if cell_arcs[index].output == output:
                for i in range(CANDIDATES):
                    for kind in (0, 1):
                        along_load.append([table[i][j][kind] for j in range(CANDIDATES)])
        load_index[output] = bend_points(found["loads"][output], along_load)
    written = {}
    for index, arc in enumerate(cell_arcs):
        loads = found["loads"][arc.output]
        entry = {"pin": arc.pin, "sense": arc.sense, "slews": [slews[i] for i in slew_index],
                 "loads": [loads[j] for j in load_index[arc.output]]}
        for edge in ("rise", "fall"):
            table = picked[index, edge]
            grid = [[table[i][j] for j in load_index[arc.output]] for i in slew_index]
            entry[f"cell_{edge}"] = [[point[0] for point in line] for line in grid]
            entry[f"{edge}_transition"] = [[point[1] for point in line] for line in grid]
            entry[f"{edge}_power"] = [[point[2] for point in line] for line in grid]
        written.setdefault(arc.output, []).append(entry)
    return written


def liberty_cell(cell, found, root):
    entry = {"name": cell.name, "area": cell_area(cell.name, root), "flags": cell.flags, "bodies": cell.bodies}
    if found is None:
        return entry
    entry["leakage"] = [(key, power) for key, power in found["leakage"].items()]
    entry["inputs"] = [{"name": pin, "rise_capacitance": found["capacitance"][pin]["rise"],
                        "fall_capacitance": found["capacitance"][pin]["fall"],
                        "capacitance": (found["capacitance"][pin]["rise"] + found["capacitance"][pin]["fall"]) / 2,
                        "max_transition": MAX_TRANSITION} for pin in cell.inputs]
    arc_tables = tables(cell, found) if cell.inputs else {}
    entry["outputs"] = []
    for pin, function in cell.outputs:
        output = {"name": pin, "function": function, "arcs": arc_tables.get(pin, [])}
        if pin in found["largest"]:
            output["max_capacitance"] = found["largest"][pin]
            output["max_transition"] = MAX_TRANSITION
        entry["outputs"].append(output)
    return entry


def write_library(corner, root, target):
    cells = []
    for cell in CELLS:
        found = None
        if cell.outputs or cell.inputs:
            path = root / "build" / "char" / corner["name"] / cell.name / "result.json"
            if not path.exists():
                raise CharacteriseError(f"{path} is missing: characterise {cell.name} at {corner['name']} first")
            found = json.loads(path.read_text())
        cells.append(liberty_cell(cell, found, root))
    liberty.write(target, {**corner, "max_transition": MAX_TRANSITION}, cells)


# MAIN

def job(arguments):
    cell_name, corner_name = arguments
    return cell_name, corner_name, run(cell_name, corner_name)["seconds"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elkora.characterise")
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: every one with signal pins)")
    parser.add_argument("--corner", action="append", help=f"one of {', '.join(LIBERTY_CORNERS)} (default: every one)")
    args = parser.parse_args(argv)
    try:
        return run_all(args.cells, args.corner)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1


def run_all(cells, corner_names):
    known = library_corners()
    chosen_corners = corner_names or list(known)
    chosen_cells = cells or [cell.name for cell in CELLS if cell.outputs or cell.inputs]
    for name in chosen_corners:
        if name not in known:
            raise CharacteriseError(f"no corner {name} in the Liberty corners {', '.join(LIBERTY_CORNERS)}")
    for name in chosen_cells:
        if name not in BY_NAME or not (BY_NAME[name].outputs or BY_NAME[name].inputs):
            raise CharacteriseError(f"{name} is no cell with pins to characterise")
    for name in chosen_cells:
        subcircuit_ports(ROOT / "build" / "extracted" / f"{name}.spice", name)

    # Cells with the most runs go first so the pool ends together.
    jobs = sorted(product(chosen_cells, chosen_corners), key=lambda pair: -len(BY_NAME[pair[0]].inputs))
    started, finished = time.monotonic(), {}
    usable = len(os.sched_getaffinity(0))
    with ProcessPoolExecutor(max_workers=usable) as pool:
        futures = [pool.submit(job, pair) for pair in jobs]
        try:
            for future in as_completed(futures):
                cell_name, corner_name, seconds = future.result()
                finished[corner_name] = time.monotonic() - started
                print(f"{cell_name} at {corner_name}: {seconds:.1f} s", flush=True)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    for name in chosen_corners:
        print(f"{name}: {len(chosen_cells)} cells done {finished[name]:.1f} s after the start ({usable} workers)")

    views = ROOT / "build" / "views"
    for name in chosen_corners:
        write_library(known[name], ROOT, views / "lib" / f"elkora__{name}.lib")
        print(f"wrote build/views/lib/elkora__{name}.lib")
    typical = views / "lib" / f"elkora__{VERILOG_CORNER}.lib"
    if typical.exists():
        for cell in CELLS:
            verilog.write(views / "verilog" / f"{cell.name}.v", cell.name, liberty.read(typical), typical.name,
                          SPECIFY_SLEW, SPECIFY_LOAD)
        print(f"wrote build/views/verilog from {typical.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
