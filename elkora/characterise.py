import argparse
import csv
import hashlib
import json
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from . import files, liberty, verilog
from .cut import Cut, CutError, cut_to, read_netlist
from .tech import is_number

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "elkora.toml"
MODELS = Path("sky130A/libs.tech/combined/sky130.lib.spice")
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")

SLEW_FIRST, SLEW_LAST = 0.05, 3.0       # ns, 20 to 80 percent
LOAD_FIRST = 0.0005                     # pF
MAX_TRANSITION = 3.0                    # ns, the top of the slew index
TABLE_POINTS = liberty.TABLE_POINTS
CONSTRAINT_POINTS = liberty.CONSTRAINT_POINTS  # along each axis of a setup, hold or removal table
CANDIDATES = 13                         # probed along each axis; the kept grid takes seven of them
ALLOWANCE = (0.05, 0.002)               # signoff's arcs bar: 5 percent or 2 ps
SIZING_STEPS = 8
SIZING_TOLERANCE = 0.002                # of max_transition
CAPACITANCE_SLEW, CAPACITANCE_LOAD = 0.2, 0.01  # ns, pF
JUNCTION_STEP = 0.01                    # V
SPECIFY_SLEW, SPECIFY_LOAD = 0.2, 0.01  # ns, pF, inside every table
SETTLED = 0.01                          # of vdd, at the end of each run
START = 0.1                             # ns before the input ramp
STEP = (1e-12, 2e-12)                   # s, tran step and least of the largest internal steps
# The largest internal step is a run's length over RUN_STEPS. Against 2000 steps, 1000 moved no table point of
# buf_8 and spare_1 at tt, nor2_1 at ss or inv_1 at ff_n40C_5v50 by more than a tenth of signoff's allowance (delay,
# transition and energy, 2026-12-21), and halves the time.
RUN_STEPS = 1000
REACHED = 1e-18                         # s, how near its stop a tran must end
GMIN, LEAKAGE_GMIN = 1e-12, 1e-15       # S, ngspice's default and the one for leakage
VERILOG_CORNER = "tt_025C_3v30"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
VDD_MOST = 5.5                          # V, the rating of the g5v0d10v5 devices
TEMP_RANGE = (-40, 150)                 # C
FLAGS = ("dont_touch", "dont_use")
PREFIX = "elkora__"


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple = ()
    outputs: tuple = ()                 # (pin, Liberty function)
    flags: tuple = ()
    bodies: bool = True                 # VPB and VNB pins, tied in the row by the taps
    slews: tuple = ()                   # ns, the kept grid; none takes the library's default
    loads: tuple = ()                   # exponents t of load = LOAD_FIRST * (largest / LOAD_FIRST) ** t
    constraint: tuple = ()              # (data slews, clock slews) in ns, for a sequential cell's checks
    register: "Register | None" = None

    def grid(self):
        return (list(self.slews), list(self.loads)) if self.slews else default_grid()


@dataclass(frozen=True)
class Register:
    clock: str                          # stores at its rising edge
    next_state: str
    clear: str = ""                     # clears the state while low


@dataclass(frozen=True)
class Arc:
    output: str
    pin: str
    sense: str
    states: tuple                       # side inputs that let the pin through, as ((name, level), ...)


# CELL DESCRIPTIONS

DESCRIPTION_KEYS = ("name", "inputs", "output", "flags", "bodies", "grid", "constraint", "register",
                    "datasheet")
REGISTER_KEYS = ("clock", "edge", "next_state", "clear")
STATE = "IQ"                            # a register's state in its output functions
IDENTIFIER = re.compile(r"[A-Za-z_]\w*")


def description_path(name, root=ROOT):
    short = name.removeprefix(PREFIX)
    return root / "cells" / short / f"{short}.toml"


def axis(path, table, key, count, first=None, last=None, low=None, high=None):
    values = table.get(key)
    if not isinstance(values, list) or len(values) != count or not all(is_number(value) for value in values):
        raise CharacteriseError(f"{path}: {key} is not a list of {count} numbers")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise CharacteriseError(f"{path}: {key} does not rise")
    if first is not None and (values[0] != first or values[-1] != last):
        raise CharacteriseError(f"{path}: {key} does not run from {first} to {last}")
    if low is not None and not (low <= values[0] and values[-1] <= high):
        raise CharacteriseError(f"{path}: {key} lies outside {low} to {high}")
    return tuple(values)


def read_cell(path):
    """A cell from its description: pins, Liberty functions, flags, body pins and the kept grid."""
    data = files.toml(path, CharacteriseError, "cell description")
    unknown = [key for key in data if key not in DESCRIPTION_KEYS]
    if unknown:
        raise CharacteriseError(f"{path}: unknown key {unknown[0]}")
    name = data.get("name")
    if not isinstance(name, str) or name.removeprefix(PREFIX) != path.stem:
        raise CharacteriseError(f"{path}: name {name!r} is not {PREFIX}{path.stem}")
    inputs = data.get("inputs", [])
    if not isinstance(inputs, list) or not all(isinstance(pin, str) and IDENTIFIER.fullmatch(pin) for pin in inputs):
        raise CharacteriseError(f"{path}: inputs is not a list of pin names")
    register = read_register(path, data["register"], inputs) if "register" in data else None
    outputs = data.get("output", [])
    if not isinstance(outputs, list) or not all(isinstance(entry, dict) for entry in outputs):
        raise CharacteriseError(f"{path}: output is not an array of tables")
    if register and [entry.get("function") for entry in outputs] != [STATE]:
        raise CharacteriseError(f"{path}: a register has one output, whose function is {STATE}")
    pairs = []
    for index, entry in enumerate(outputs, 1):
        pin, function = entry.get("pin"), entry.get("function")
        if set(entry) != {"pin", "function"} or not isinstance(pin, str) or not IDENTIFIER.fullmatch(pin) \
                or not isinstance(function, str):
            raise CharacteriseError(f"{path}: output {index} is not a pin and a function")
        try:
            evaluate(function, {**dict.fromkeys(inputs, 0), **({STATE: 0} if register else {})})
        except CharacteriseError as error:
            raise CharacteriseError(f"{path}: output {pin}: {error}") from None
        pairs.append((pin, function))
    pins = inputs + [pin for pin, _ in pairs]
    if len(set(pins)) != len(pins):
        raise CharacteriseError(f"{path}: a pin is named twice")
    flags = data.get("flags", [])
    if not isinstance(flags, list) or not all(flag in FLAGS for flag in flags):
        raise CharacteriseError(f"{path}: flags are not among {', '.join(FLAGS)}")
    bodies = data.get("bodies", True)
    if not isinstance(bodies, bool):
        raise CharacteriseError(f"{path}: bodies is not true or false")
    slews, loads, constraint = (), (), ()
    if "grid" in data:
        grid = data["grid"]
        if not isinstance(grid, dict) or set(grid) != {"slews", "loads"}:
            raise CharacteriseError(f"{path}: grid is not a table of slews and loads")
        slews = axis(path, grid, "slews", TABLE_POINTS, SLEW_FIRST, SLEW_LAST)
        loads = axis(path, grid, "loads", TABLE_POINTS, 0, 1)
    if "constraint" in data:
        table = data["constraint"]
        if not isinstance(table, dict) or set(table) != {"data_slews", "clock_slews"}:
            raise CharacteriseError(f"{path}: constraint is not a table of data_slews and clock_slews")
        constraint = tuple(axis(path, table, key, CONSTRAINT_POINTS, low=SLEW_FIRST, high=SLEW_LAST)
                           for key in ("data_slews", "clock_slews"))
    if register and not constraint:
        raise CharacteriseError(f"{path}: a register needs a constraint grid")
    return Cell(name, tuple(inputs), tuple(pairs), tuple(flags), bodies, slews, loads, constraint, register)


def read_register(path, table, inputs):
    """A register's clock, next state and clear from its description. Only rising-edge registers whose next state
    is one input, with an active-low clear or none, are characterised."""
    if not isinstance(table, dict) or not {"clock", "edge", "next_state"} <= set(table) \
            or not set(table) <= set(REGISTER_KEYS):
        raise CharacteriseError(f"{path}: register is not a table of clock, edge, next_state and clear")
    clock, edge, data, clear = (table.get(key, "") for key in REGISTER_KEYS)
    if edge != "rise":
        raise CharacteriseError(f"{path}: register edge {edge!r} is not rise")
    if clock not in inputs or data not in inputs or clock == data:
        raise CharacteriseError(f"{path}: register clock {clock!r} and next_state {data!r} are not two inputs")
    pin = clear.removeprefix("!") if isinstance(clear, str) else None
    if clear and (not clear.startswith("!") or pin not in inputs or pin in (clock, data)):
        raise CharacteriseError(f"{path}: register clear {clear!r} is not !PIN of another input")
    if set(inputs) != {clock, data} | ({pin} if clear else set()):
        raise CharacteriseError(f"{path}: register inputs are not its clock, next state and clear")
    return Register(clock, data, pin or "")


def library_cells(path=None):
    """The library's cells in the configuration's order, each from its own description."""
    path = Path(path or CONFIGURATION)
    root = path.resolve().parent.parent
    names = []
    for source, data in configuration(path):
        entries = data.get("cell", [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise CharacteriseError(f"{source}: cell is not an array of tables")
        for index, entry in enumerate(entries, 1):
            if not isinstance(entry.get("name"), str):
                raise CharacteriseError(f"{source}: cell {index} has no name")
            names.append(entry["name"])
    if not names:
        raise CharacteriseError(f"{path} and its includes name no cell")
    return [read_cell(description_path(name, root)) for name in dict.fromkeys(names)]


def cell_named(name, root=ROOT):
    return read_cell(description_path(name, root))


# CORNERS

def configuration(path):
    """The configuration and each file that it includes, followed through their includes, as (path, data).
    Paths in an include are relative to the project's root, the folder above the configuration's."""
    root = path.resolve().parent.parent
    found, waiting = [], [path]
    while waiting:
        current = waiting.pop(0)
        if any(current.resolve() == seen.resolve() for seen, _ in found):
            continue
        data = files.toml(current, CharacteriseError, "configuration")
        found.append((current, data))
        names = data.get("include", [])
        names = [names] if isinstance(names, str) else names
        if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
            raise CharacteriseError(f"{current}: include is not a path or a list of paths")
        waiting += [root / name for name in names]
    return found


def corners(path=None):
    """Every corner of the configuration and its includes by name, with a process, a temperature in C, a supply
    in V and, for a Liberty corner, its lib. An entry of the same name in another file adds keys to the corner."""
    path = Path(path or CONFIGURATION)
    merged, given = {}, {}
    for source, data in configuration(path):
        entries = data.get("corner", [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise CharacteriseError(f"{source}: corner is not an array of tables")
        named = set()
        for index, entry in enumerate(entries, 1):
            name = entry.get("name")
            if not isinstance(name, str) or not name:
                raise CharacteriseError(f"{source}: corner {index} has no name")
            if name in named:
                raise CharacteriseError(f"{source}: corner {name} is given twice")
            named.add(name)
            corner = merged.setdefault(name, {"name": name})
            for key in ("process", "vdd", "temp", "lib"):
                if key not in entry:
                    continue
                if key in corner and corner[key] != entry[key]:
                    raise CharacteriseError(f"{source}: corner {name} has {key} {entry[key]!r}, "
                                            f"but {given[name, key]} gives {corner[key]!r}")
                corner[key] = entry[key]
                given[name, key] = source
    if not merged:
        raise CharacteriseError(f"{path} and its includes name no corner")
    for name, corner in merged.items():
        for key in ("process", "vdd", "temp"):
            if key not in corner:
                raise CharacteriseError(f"{path}: corner {name} has no {key} in it or its includes")
        process, vdd, temp = corner["process"], corner["vdd"], corner["temp"]
        if process not in PROCESSES:
            raise CharacteriseError(f"{given[name, 'process']}: corner {name} has process {process!r}, "
                                    f"not one of {', '.join(PROCESSES)}")
        if not is_number(vdd) or not 0 < vdd <= VDD_MOST:
            raise CharacteriseError(f"{given[name, 'vdd']}: corner {name} has vdd {vdd!r}, "
                                    f"not above 0 and at most {VDD_MOST} V")
        if not is_number(temp) or not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
            raise CharacteriseError(f"{given[name, 'temp']}: corner {name} has temp {temp!r}, "
                                    f"not from {TEMP_RANGE[0]} to {TEMP_RANGE[1]} C")
    return merged


def library_corners(path=None):
    """The corners that the Liberty is written at: those of the configuration that have a lib."""
    found = {name: corner for name, corner in corners(path).items() if "lib" in corner}
    if not found:
        raise CharacteriseError(f"{Path(path or CONFIGURATION)}: no corner has a lib")
    return found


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
    """An arc for each input that an output depends on, with the side states that let it through. A register's
    arcs are its own (elkora.register)."""
    if cell.register:
        return []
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

def geometric(first, last, count):
    return [round(first * (last / first) ** (index / (count - 1)), 4) for index in range(count)]


def slew_candidates():
    return geometric(SLEW_FIRST, SLEW_LAST, CANDIDATES)


def share_candidates():
    return [round(index / (CANDIDATES - 1), 6) for index in range(CANDIDATES)]


def default_grid():
    """Geometric slews and evenly spaced load exponents, for a cell that has not been probed."""
    return geometric(SLEW_FIRST, SLEW_LAST, TABLE_POINTS), [round(index / (TABLE_POINTS - 1), 6)
                                                           for index in range(TABLE_POINTS)]


def grid_loads(shares, largest):
    """Loads in pF on the geometric span from LOAD_FIRST to an output's largest load."""
    return [LOAD_FIRST * (largest / LOAD_FIRST) ** share for share in shares]


def check_point(slew, load, largest):
    """Refuses a simulation point outside the table's range: slews from 0.05 to 3.0 ns, loads to the largest."""
    if not SLEW_FIRST <= slew <= SLEW_LAST:
        raise CharacteriseError(f"input slew {slew} ns lies outside {SLEW_FIRST} to {SLEW_LAST} ns")
    if not LOAD_FIRST <= load <= largest:
        raise CharacteriseError(f"load {load} pF lies outside {LOAD_FIRST} to {largest} pF")


def bend_points(curves, count=TABLE_POINTS):
    """Indices of count points along an axis, both ends included, from curves given as (axis, values) with axes
    of one length.

    Each inner point goes in turn where straight lines between the points chosen so far miss a curve by most,
    measured in signoff's allowance (5 percent or 2 ps). A tie goes to the lower index.
    """
    if not curves:
        raise CharacteriseError("no curve to place points on")
    size = len(curves[0][0])
    if count > size or count < 2:
        raise CharacteriseError(f"{count} points can't be chosen from {size}")
    for points, values in curves:
        if len(points) != size or len(values) != size:
            raise CharacteriseError(f"a curve of {len(values)} values along an axis of {len(points)}, not {size}")
    chosen = [0, size - 1]
    while len(chosen) < count:
        best, best_miss = None, -1.0
        for index in range(size):
            if index in chosen:
                continue
            left = max(point for point in chosen if point < index)
            right = min(point for point in chosen if point > index)
            miss = max(miss_of(values, left, right, index, (points[index] - points[left]) /
                               (points[right] - points[left])) for points, values in curves)
            if miss > best_miss:
                best, best_miss = index, miss
        chosen = sorted(chosen + [best])
    return chosen


def miss_of(curve, left, right, index, share):
    line = curve[left] + share * (curve[right] - curve[left])
    return allowances(line, curve[index])


def allowances(found, expected):
    """How far a value lies from the expected one, in signoff's allowance."""
    return abs(found - expected) / max(ALLOWANCE[0] * abs(expected), ALLOWANCE[1])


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


def checked_ports(cell, netlist):
    ports = subcircuit_ports(netlist, cell.name)
    pins = set(cell.inputs) | {pin for pin, _ in cell.outputs} | {"VGND", "VPWR"} | (set(BODIES) if cell.bodies else set())
    if set(ports) != pins:
        raise CharacteriseError(f"{netlist}: ports {' '.join(ports)} are not the pins {' '.join(sorted(pins))}")
    return ports


# The taps tie the n-well to VPWR and the substrate to VGND.
BODIES = {"VPB": "vpwr", "VNB": "vgnd"}
RAILS = {"VPWR": "vpwr", "VGND": "vgnd", **BODIES}


def node(pin):
    return pin.lower()


@dataclass(frozen=True)
class Circuit:
    """The cell, or its cut for one output, on its supplies, drivers and loads."""
    cell: Cell
    corner: dict
    netlist: Path
    cut: Cut | None = None

    def held(self):
        return self.cut.held if self.cut else ()

    def net(self, port):
        if port in RAILS:
            return RAILS[port]
        if port in self.held():
            return f"hold_{node(port)}"
        return node(port)

    def lines(self, root):
        cell, vdd = self.cell, self.corner["vdd"]
        ports = list(self.cut.ports) if self.cut else subcircuit_ports(self.netlist, cell.name)
        name = self.cut.name if self.cut else cell.name
        lines = [f"{cell.name} at {self.corner['name']}", "", "* MODELS", *model_lines(self.corner["process"], root),
                 f".include {self.netlist.resolve()}", f".temp {self.corner['temp']}"]
        if self.cut:
            lines += ["", "* THE CELL CUT TO ONE OUTPUT", *self.cut.text.splitlines()]
        lines += ["", "* SUPPLIES, DRIVERS AND LOADS", "vgnd vgnd 0 0"]
        lines += [f"v_{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
        lines += [f"v_hold_{node(net)} hold_{node(net)} 0 pwl(0 0 1 0)" for net in self.held()]
        lines.append(f"vpwr vpwr 0 {vdd}")
        lines += [f"cload_{node(pin)} {node(pin)} 0 1f" for pin, _ in cell.outputs if pin not in self.held()]
        lines.append(f"xcell {' '.join(self.net(port) for port in ports)} {name}")
        return lines


class Deck:
    """The control block of one ngspice process, and the result line that each run must print."""

    def __init__(self, circuit, holds=None):
        self.circuit, self.cell, self.vdd = circuit, circuit.cell, circuit.corner["vdd"]
        self.holds = holds or {}        # (output, pin, state) -> {net: V}, for a cut
        self.lines, self.runs = [], []

    def text(self, root):
        lines = self.circuit.lines(root) + ["", ".control", "set noaskquit", *self.lines, 'echo "result end"',
                                             ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def expect(self, kind, key, fields):
        self.runs.append((kind, key, fields))
        return len(self.runs) - 1

    def echo(self, number, names):
        self.lines.append(f'echo "result {number} ' + " ".join(f"$&{name}" for name in names) + '"')

    def levels(self, state, held=None):
        for pin, level in state.items():
            self.lines.append(f"alter v_{node(pin)} pwl = [ 0 {self.vdd * level} 1 {self.vdd * level} ]")
        for net, volts in (held or {}).items():
            self.lines.append(f"alter v_hold_{node(net)} pwl = [ 0 {volts:.6g} 1 {volts:.6g} ]")

    def held(self, arc, state):
        if not self.circuit.cut:
            return {}
        return self.holds[arc.output, arc.pin, arc.states.index(state)]

    def ramp(self, pin, edge, slew):
        start, end = START * 1e-9, (START + slew / 0.6) * 1e-9
        first, last = (0, self.vdd) if edge == "rise" else (self.vdd, 0)
        self.lines.append(f"alter v_{node(pin)} pwl = [ 0 {first} {start:.6g} {first} {end:.6g} {last} ]")
        return end

    def transient(self, arc, state, input_edge, slew, load, stop, measures):
        self.levels(dict(state), self.held(arc, state))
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
        self.lines += [f"let out = v({out})", "let final = out[length(out) - 1]"]
        if "input" in measures:
            self.lines.append(f"meas tran input integ i(v_{node(arc.pin)}) from=0")
        self.lines.append("let finish = time[length(time) - 1]")

    def tran(self, stop):
        """A transient to the stop that ngspice evaluates from an expression, and the line that shows it got there."""
        self.lines += [f"let stop = {stop}",
                       "let stop = $&stop",
                       f"let largest = stop / {RUN_STEPS}",
                       f"if largest < {STEP[1]}", f"let largest = {STEP[1]}", "end",
                       f"tran {STEP[0]} $&stop 0 $&largest",
                       "let shortfall = stop - time[length(time) - 1]",
                       'echo "reached $&shortfall"']

    def leakage(self, observed):
        """Power from every source, the inputs' too, and the levels of the observed nets in each input state.
        ngspice's default gmin of 1e-12 S would add about 3 pW a node at 3.3 V, more than the devices leak at
        25 C, so these runs take 1e-15 S."""
        self.lines.append(f"option gmin={LEAKAGE_GMIN}")
        outputs = dict(self.cell.outputs)
        probes = {f"level_{node(net)}": f"v({node(net)})" if net in outputs else f"v(xcell.{node(net)})"
                  for net in observed}
        for vector in vectors(self.cell):
            self.levels(vector)
            power = " + ".join([f"{self.vdd} * i(vpwr)"] + [f"{self.vdd * vector[pin]} * i(v_{node(pin)})"
                                                              for pin in self.cell.inputs])
            number = self.expect("leakage", when(self.cell, vector), ["supply", *probes])
            self.lines += ["op", f"let supply = -({power})"]
            self.lines += [f"let {name} = {probe}" for name, probe in probes.items()]
            self.echo(number, ["supply", *probes])
            self.lines.append("destroy all")
        self.lines.append(f"option gmin={GMIN}")

    def sizing(self, output, cell_arcs):
        """The load at which the output slew at the largest input slew reaches max_transition, least over the
        arcs, side states and edges, by a secant search of a fixed number of steps from 10 and 100 fF."""
        target = MAX_TRANSITION * 1e-9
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

    def sized_run(self, arc, state, input_edge, load, result):
        self.transient(arc, state, input_edge, SLEW_LAST, f"$&{load}", "4e-9 + 1e5 * " + load, ())
        self.lines += ['set found = "$&transition"', "destroy all", f"let {result} = $found"]

    def grid(self, arc, arc_index, slews, loads, largest):
        fields = ["load", "delay", "transition", "supply", "final", "finish"]
        for index, state in enumerate(arc.states):
            for input_edge in ("rise", "fall"):
                for i, slew in enumerate(slews):
                    for j, load in enumerate(loads):
                        self.transient(arc, state, input_edge, slew, f"{load * 1e-12:.6g}",
                                       f"{(2 + 14 * load / largest) * 1e-9:.6g}", ("delay", "supply"))
                        self.lines.append(f"let load = {load * 1e-12:.6g}")
                        number = self.expect("grid", (arc_index, index, input_edge, i, j), fields)
                        self.echo(number, fields)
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


def results(cell, corner, runs, values, slews, shares):
    """Leakage, largest loads, tables by side state and pin capacitance, in W, pF, ns and pJ."""
    vdd = corner["vdd"]
    found = {"cell": cell.name, "corner": corner["name"], "slews": list(slews), "shares": list(shares),
             "leakage": {}, "sizing": [], "largest": {}, "loads": {}, "grid": {}, "capacitance": {}}
    leakage, grid = {}, {}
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
        loads = found["loads"].setdefault(arc.output, [None] * len(shares))
        if loads[j] is None:
            loads[j] = load
        elif abs(loads[j] - load) > 1e-9 * load:
            raise CharacteriseError(f"{cell.name}: load {j} of {arc.output} differs between runs")
        check_point(slews[i], load, found["largest"][arc.output] * (1 + 1e-5))
        before = {**dict(arc.states[state]), arc.pin: 0 if input_edge == "rise" else 1}
        after = {**before, arc.pin: 1 - before[arc.pin]}
        leak = (leakage[when(cell, before)] + leakage[when(cell, after)]) / 2
        energy = -vdd * value["supply"] - leak * value["finish"]
        if output_edge(arc, input_edge) == "rise":
            energy -= value["load"] * vdd ** 2
        entry = found["grid"].setdefault(f"{arc_index} {state} {input_edge}",
                                         [[None] * len(shares) for _ in slews])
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


def hold_levels(cell, chosen, into, levels, vdd):
    """The level of every net that a cut holds, in each side state of the output's arcs, from the whole cell's
    operating points. None when a held net moves as the arc's pin switches, since the cut then can't stand in."""
    holds = {}
    for arc in into:
        for index, state in enumerate(arc.states):
            before, after = (levels[when(cell, {**dict(state), arc.pin: level})] for level in (0, 1))
            named = {net: f"level_{node(net)}" for net in chosen.held}
            if any(abs(before[name] - after[name]) > SETTLED * vdd for name in named.values()):
                return None
            holds[arc.output, arc.pin, index] = {net: (before[name] + after[name]) / 2 for net, name in named.items()}
    return holds


# RUNS

def simulate(folder, part, text, netlist):
    """ngspice's output for one deck in the cell's folder, and the CPU time (user and system) that it took. A
    finished run of the same deck on the same netlist is read again, with the time recorded when it was made."""
    stamp, log = folder / f"{part}.json", folder / f"{part}.log"
    key = hashlib.sha256(text.encode() + netlist.read_bytes()).hexdigest()
    if stamp.exists() and log.exists():
        try:
            recorded = json.loads(stamp.read_text())
        except json.JSONDecodeError:
            recorded = {}
        if recorded.get("key") == key and is_number(recorded.get("core_seconds")):
            return log.read_text(), recorded["core_seconds"], False
    stamp.unlink(missing_ok=True)
    (folder / f"{part}.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    process = subprocess.run(["ngspice", "-b", f"{part}.sp"], cwd=folder, env=environment, capture_output=True,
                             text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = round(after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime, 3)
    output = process.stdout + process.stderr
    log.write_text(output)
    if process.returncode != 0:
        raise CharacteriseError(f"ngspice exited with {process.returncode}, see {log}")
    stamp.write_text(json.dumps({"key": key, "core_seconds": seconds}) + "\n")
    return output, seconds, True


class Runs:
    """The decks of one cell at one corner, their results in one numbering, and what they cost."""

    def __init__(self, folder, netlist, pdk):
        self.folder, self.netlist, self.pdk = folder, netlist, pdk
        self.runs, self.values, self.core_seconds, self.count = [], {}, 0.0, 0

    def simulate(self, part, deck):
        output, seconds, _ = simulate(self.folder, part, deck.text(self.pdk), self.netlist)
        self.core_seconds += seconds
        self.count += 1
        try:
            values = parse(output, deck.runs)
        except CharacteriseError as error:
            raise CharacteriseError(f"{error} (see {self.folder / (part + '.log')})") from None
        offset = len(self.runs)
        self.runs += deck.runs
        self.values.update({offset + number: value for number, value in values.items()})
        return values


def run(cell_name, corner_name, root=ROOT, folder=None, netlist=None, grid=None):
    """Characterises one cell at one corner in its own folder: the whole cell's operating points, then each
    output's largest load and its table grid, on the cell cut to that output where its other gates can be held."""
    started = time.monotonic()
    cell = cell_named(cell_name, root)
    corner = library_corners(CONFIGURATION if root == ROOT else root / "signoff" / "elkora.toml")[corner_name]
    folder = folder or root / "build" / "char" / corner_name / cell_name
    netlist = netlist or root / "build" / "extracted" / f"{cell_name}.spice"
    slews, shares = grid or cell.grid()
    checked_ports(cell, netlist)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").unlink(missing_ok=True)
    vdd, pdk = corner["vdd"], pdk_root()
    cell_arcs = arcs(cell)
    into = {output: [arc for arc in cell_arcs if arc.output == output] for output, _ in cell.outputs}
    into = {output: found for output, found in into.items() if found}
    cuts = {}
    if into:
        try:
            parsed = read_netlist(netlist.read_text(), cell.name)
            cuts = {output: cut_to(parsed, output, cell.inputs) for output in into}
        except CutError as error:
            raise CharacteriseError(f"{cell_name}: {netlist}: {error}") from None
    first = {pin: next((arc for arc in cell_arcs if arc.pin == pin), None) for pin in cell.inputs}
    runs = Runs(folder, netlist, pdk)
    if cell.register:
        from . import register
        try:
            found = register.run(cell, corner, netlist, runs, slews, shares)
        except CharacteriseError as error:
            raise CharacteriseError(f"{cell_name} at {corner_name}: {error}") from None
        return finish(folder, found, started, runs)

    try:
        # Whole cell
        deck = Deck(Circuit(cell, corner, netlist))
        observed = [pin for pin, _ in constants(cell)]
        observed += [net for chosen in cuts.values() if chosen for net in chosen.held if net not in observed]
        deck.leakage(list(dict.fromkeys(observed)))
        for output, found in into.items():
            if cuts[output] is None:
                deck.sizing(output, found)
        for pin, arc in first.items():
            if arc is None:
                deck.swing(pin)
                deck.junction(pin)
            elif cuts[arc.output] is None:
                deck.capacitance(arc)
        values = runs.simulate("cell", deck)
        levels = {deck.runs[number][1]: value for number, value in values.items()
                  if deck.runs[number][0] == "leakage"}
        largest = {}
        for number, value in values.items():
            kind, key, _ = deck.runs[number]
            if kind == "sizing":
                largest[key[0]] = min(largest.get(key[0], value["load"] * 1e12), value["load"] * 1e12)

        # Each output alone
        for output, found in into.items():
            chosen, holds = cuts[output], None
            if chosen:
                holds = hold_levels(cell, chosen, found, levels, vdd)
                if holds is None:
                    chosen = None
                deck = Deck(Circuit(cell, corner, netlist, cut=chosen), holds)
                deck.sizing(output, found)
                for arc in first.values():
                    if arc is not None and arc.output == output:
                        deck.capacitance(arc)
                for number, value in runs.simulate(f"{node(output)}_sizing", deck).items():
                    if deck.runs[number][0] == "sizing":
                        load = value["load"] * 1e12
                        largest[output] = min(largest.get(output, load), load)
            deck = Deck(Circuit(cell, corner, netlist, cut=chosen), holds)
            for index, arc in enumerate(cell_arcs):
                if arc.output == output:
                    deck.grid(arc, index, slews, grid_loads(shares, largest[output]), largest[output])
            runs.simulate(f"{node(output)}_grid", deck)
        found = results(cell, corner, runs.runs, runs.values, slews, shares)
    except CharacteriseError as error:
        raise CharacteriseError(f"{cell_name} at {corner_name}: {error}") from None
    return finish(folder, found, started, runs)


def finish(folder, found, started, runs):
    found["seconds"] = round(time.monotonic() - started, 1)
    found["core_seconds"] = round(runs.core_seconds, 3)
    found["runs"] = runs.count
    (folder / "result.json").write_text(json.dumps(found, indent=1) + "\n")
    return found


# PROBE

def picked_tables(cell, found):
    """Each arc's tables at the worst side state, by output edge."""
    picked = {}
    for index, arc in enumerate(arcs(cell)):
        for input_edge in ("rise", "fall"):
            by_state = [found["grid"][f"{index} {state} {input_edge}"] for state in range(len(arc.states))]
            picked[index, output_edge(arc, input_edge)] = worst(by_state)
    return picked


def choose(cell, founds, count=TABLE_POINTS):
    """Indices of the probe's slews and loads where the delays and transitions bend, over every arc and output at
    every corner probed."""
    cell_arcs, along_slew, along_load = arcs(cell), [], []
    for found in founds:
        slews, shares = found["slews"], found["shares"]
        for (index, _), table in picked_tables(cell, found).items():
            loads = found["loads"][cell_arcs[index].output]
            for kind in (0, 1):
                along_slew += [(slews, [line[j][kind] for line in table]) for j in range(len(shares))]
                along_load += [(loads, [point[kind] for point in line]) for line in table]
    return bend_points(along_slew, count), bend_points(along_load, count)


def bilinear(table, slews, loads, rows, columns, i, j):
    """A probe point's value from the chosen rows and columns only, as STA interpolates a table."""
    def bracket(chosen, index, points):
        right = min(point for point in chosen if point >= index)
        left = max(point for point in chosen if point <= index)
        share = 0.0 if left == right else (points[index] - points[left]) / (points[right] - points[left])
        return left, right, share

    top, bottom, u = bracket(rows, i, slews)
    near, far, v = bracket(columns, j, loads)
    return ((1 - u) * (1 - v) * table[top][near] + u * (1 - v) * table[bottom][near]
            + (1 - u) * v * table[top][far] + u * v * table[bottom][far])


def worst_miss(cell, found, rows, columns):
    """The probe point that bilinear interpolation between the chosen points misses by most, in signoff's
    allowance, as (miss, arc, output edge, kind, slew, load, simulated, interpolated)."""
    cell_arcs, worst_found = arcs(cell), None
    for (index, edge), table in picked_tables(cell, found).items():
        arc = cell_arcs[index]
        loads = found["loads"][arc.output]
        for kind, label in ((0, "delay"), (1, "transition")):
            values = [[point[kind] for point in line] for line in table]
            for i, j in product(range(len(values)), range(len(values[0]))):
                guess = bilinear(values, found["slews"], loads, rows, columns, i, j)
                miss = allowances(guess, values[i][j])
                if worst_found is None or miss > worst_found[0]:
                    worst_found = (miss, arc, edge, label, found["slews"][i], loads[j], values[i][j], guess)
    if worst_found is None:
        raise CharacteriseError(f"{cell.name} has no arc to probe")
    return worst_found


GRID_SECTION = re.compile(r"^\[grid\]\n(?:(?!\[).*\n?)*", re.M)


def keep_grid(path, slews, shares):
    """Writes the grid into the cell's description in place of the one it held."""
    text = files.text(path, CharacteriseError, "cell description")
    section = (f"[grid]\nslews = [{', '.join(f'{slew:g}' for slew in slews)}]\n"
               f"loads = [{', '.join(f'{share:g}' for share in shares)}]\n")
    if GRID_SECTION.search(text):
        text = GRID_SECTION.sub(section, text, count=1)
    else:
        text = text.rstrip("\n") + "\n\n" + section
    path.write_text(text)
    read_cell(path)


def probe(cell_name, corner_names, root=ROOT):
    """Simulates the dense candidate grid at each corner, keeps seven slews and load exponents in the cell's
    description and says how far interpolation between them strays from the probe's own points at each corner."""
    cell = cell_named(cell_name, root)
    if not arcs(cell):
        raise CharacteriseError(f"{cell_name} has no arc to probe")
    founds = [run(cell_name, corner_name, root, folder=root / "build" / "probe" / corner_name / cell_name,
                  grid=(slew_candidates(), share_candidates())) for corner_name in corner_names]
    rows, columns = choose(cell, founds)
    slews, shares = [founds[0]["slews"][i] for i in rows], [founds[0]["shares"][j] for j in columns]
    keep_grid(description_path(cell_name, root), slews, shares)
    print(f"{cell_name}: kept slews {', '.join(f'{slew:g}' for slew in slews)} ns and load exponents "
          f"{', '.join(f'{share:g}' for share in shares)} "
          f"({sum(found['core_seconds'] for found in founds):.1f} core-seconds)")
    misses = []
    for corner_name, found in zip(corner_names, founds):
        miss, arc, edge, kind, slew, load, simulated, guess = worst_miss(cell, found, rows, columns)
        print(f"{cell_name} at {corner_name}: worst miss {miss:.2f} times the allowance, {arc.pin} to {arc.output} "
              f"{edge} {kind} at {slew:.4g} ns and {load * 1000:.4g} fF ({simulated * 1000:.1f} ps simulated, "
              f"{guess * 1000:.1f} ps interpolated)")
        misses.append(miss)
    return max(misses)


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
    """Each arc's Liberty tables: the worst side state at each point of the cell's grid."""
    cell_arcs = arcs(cell)
    written = {}
    for (index, edge), table in picked_tables(cell, found).items():
        arc = cell_arcs[index]
        entry = next((entry for entry in written.get(arc.output, []) if entry["pin"] == arc.pin), None)
        if entry is None:
            entry = {"pin": arc.pin, "sense": arc.sense, "slews": found["slews"], "loads": found["loads"][arc.output]}
            written.setdefault(arc.output, []).append(entry)
        entry[f"cell_{edge}"] = [[point[0] for point in line] for line in table]
        entry[f"{edge}_transition"] = [[point[1] for point in line] for line in table]
        entry[f"{edge}_power"] = [[point[2] for point in line] for line in table]
    return written


def liberty_cell(cell, found, root):
    entry = {"name": cell.name, "area": cell_area(cell.name, root), "flags": cell.flags, "bodies": cell.bodies}
    if found is None:
        return entry
    if cell.register:
        from . import register
        return register.liberty_entry(cell, found, entry)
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


def write_library(corner, root, target, cells):
    written = []
    for cell in cells:
        found = None
        if cell.outputs or cell.inputs:
            path = root / "build" / "char" / corner["name"] / cell.name / "result.json"
            if not path.exists():
                raise CharacteriseError(f"{path} is missing: characterise {cell.name} at {corner['name']} first")
            found = json.loads(path.read_text())
        written.append(liberty_cell(cell, found, root))
    liberty.write(target, {**corner, "max_transition": MAX_TRANSITION}, written)


# BUDGET

def budget(root=ROOT):
    """The cost of every result in build/char, written to build/char/budget.csv, as rows of (cell, corner,
    core-seconds, ngspice runs)."""
    folder = root / "build" / "char"
    rows = []
    for path in sorted(folder.glob("*/*/result.json")):
        try:
            found = json.loads(path.read_text())
            rows.append((found["cell"], found["corner"], float(found["core_seconds"]), int(found["runs"])))
        except (json.JSONDecodeError, KeyError, TypeError, ValueError):
            raise CharacteriseError(f"{path} holds no cost: characterise {path.parent.name} again") from None
    with open(folder / "budget.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cell", "corner", "core_seconds", "runs"])
        writer.writerows((cell, corner, f"{seconds:.1f}", runs) for cell, corner, seconds, runs in rows)
    return rows


def totals(rows):
    """Lines of core-seconds and runs by corner, by cell and in all."""
    lines = []
    for column, what in ((1, "corner"), (0, "cell")):
        for name in dict.fromkeys(row[column] for row in rows):
            mine = [row for row in rows if row[column] == name]
            lines.append(f"budget: {what} {name}: {sum(row[2] for row in mine):.1f} core-seconds in "
                         f"{sum(row[3] for row in mine)} runs")
    lines.append(f"budget: total {sum(row[2] for row in rows):.1f} core-seconds in {sum(row[3] for row in rows)} "
                 f"runs")
    return lines


# MAIN

def job(arguments):
    cell_name, corner_name = arguments
    found = run(cell_name, corner_name)
    return cell_name, corner_name, found["seconds"], found["core_seconds"]


def workers(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} workers can't run anything")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elkora.characterise")
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: every one with signal pins)")
    parser.add_argument("--corner", action="append", help="a corner of the configuration with a lib (default: "
                                                          "every one)")
    parser.add_argument("--workers", type=workers, default=len(os.sched_getaffinity(0)),
                        help="ngspice processes at once (default: the cores this process may use)")
    parser.add_argument("--probe", metavar="CELL", help="probe the dense grid of one cell at the corners given and "
                                                        "keep its seven points an axis in the cell's description")
    args = parser.parse_args(argv)
    try:
        if args.probe:
            if args.cells:
                raise CharacteriseError("--probe takes one cell")
            known = library_corners()
            for name in args.corner or ():
                if name not in known:
                    raise CharacteriseError(f"no corner {name} among {', '.join(known)}")
            probe(args.probe, args.corner or list(known))
            return 0
        return run_all(args.cells, args.corner, args.workers)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1


def run_all(cells, corner_names, count):
    known = library_corners()
    library = library_cells()
    by_name = {cell.name: cell for cell in library}
    chosen_corners = corner_names or list(known)
    chosen_cells = cells or [cell.name for cell in library if cell.outputs or cell.inputs]
    for name in chosen_corners:
        if name not in known:
            raise CharacteriseError(f"no corner {name} among the Liberty corners {', '.join(known)}")
    for name in chosen_cells:
        if name not in by_name or not (by_name[name].outputs or by_name[name].inputs):
            raise CharacteriseError(f"{name} is no cell with pins to characterise")
    for name in chosen_cells:
        subcircuit_ports(ROOT / "build" / "extracted" / f"{name}.spice", name)

    # Cells with the most runs go first so the pool ends together.
    jobs = sorted(product(chosen_cells, chosen_corners), key=lambda pair: -len(by_name[pair[0]].inputs))
    started, finished = time.monotonic(), {}
    with ProcessPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(job, pair) for pair in jobs]
        try:
            for future in as_completed(futures):
                cell_name, corner_name, seconds, core_seconds = future.result()
                finished[corner_name] = time.monotonic() - started
                print(f"{cell_name} at {corner_name}: {seconds:.1f} s, {core_seconds:.1f} core-seconds", flush=True)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    for name in chosen_corners:
        print(f"{name}: {len(chosen_cells)} cells done {finished[name]:.1f} s after the start ({count} workers)")

    views = ROOT / "build" / "views"
    for name in chosen_corners:
        write_library(known[name], ROOT, views / "lib" / f"elkora__{name}.lib", library)
        print(f"wrote build/views/lib/elkora__{name}.lib")
    typical = views / "lib" / f"elkora__{VERILOG_CORNER}.lib"
    if typical.exists():
        for cell in library:
            verilog.write(views / "verilog" / f"{cell.name}.v", cell.name, liberty.read(typical), typical.name,
                          SPECIFY_SLEW, SPECIFY_LOAD)
        print(f"wrote build/views/verilog from {typical.name}")
    for line in totals(budget()):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
