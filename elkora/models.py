import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import tech
from .netlist import NetlistError, logical_lines
from .characterise import MODELS, CharacteriseError, corners, model_lines, pdk_root

SWITCH = "mc_mm_switch"
UNIT_GEOMETRY = {"w": 1.0, "l": 1.0, "nf": 1.0, "mult": 1.0}   # um: one sigma here is the Pelgrom constant
SCALES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
          ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))
COMMENT = re.compile(r";.*$|\s\$.*$")
NAME = re.compile(r"[a-z_][\w.]*")
TOKEN = re.compile(r"\s*(?:((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)|([a-z_][\w.]*)|(\*\*|[-+*/^(),]))")
PAIRS = {"{": "}", "(": ")"}


class ModelError(RuntimeError):
    pass


@dataclass
class Definition:
    name: str
    kind: str                           # subckt or model
    where: str
    header: str
    body: list = field(default_factory=list)    # (where, statement)


# READING

@lru_cache(maxsize=None)
def read_file(path):
    """A model file's statements, each checked for balanced braces, parentheses and quotes."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"model file {path} is missing") from None
    except UnicodeDecodeError:
        raise ModelError(f"model file {path} is not text") from None
    except OSError as error:
        raise ModelError(f"model file {path} can't be read ({error.strerror})") from None
    return join(text.splitlines(), path)


def join(lines, path):
    """Logical lines as (line number, text): continuations joined, comments dropped."""
    try:
        found = logical_lines("\n".join(COMMENT.sub("", line) for line in lines))
    except NetlistError as error:
        raise ModelError(f"{path}: {error}") from None
    for number, text in found:
        assignments(text, f"{path}:{number}")
    return tuple(found)


def words(text, where):
    """Splits at blanks and '=' outside braces, parentheses and quotes; each '=' is a word of its own."""
    if not any(character in text for character in "{}()'\""):
        return text.replace("=", " = ").split()
    found, current, opened, quote = [], "", [], None
    for character in text:
        if quote:
            current += character
            if character == quote:
                quote = None
        elif character in "'\"":
            quote = character
            current += character
        elif character in PAIRS:
            opened.append(character)
            current += character
        elif character in "})":
            if not opened or PAIRS[opened.pop()] != character:
                raise ModelError(f"{where}: unbalanced {character}")
            current += character
        elif not opened and (character.isspace() or character == "="):
            if current:
                found.append(current)
                current = ""
            if character == "=":
                found.append("=")
        else:
            current += character
    if quote or opened:
        raise ModelError(f"{where}: {quote or opened[-1]} is never closed")
    if current:
        found.append(current)
    return found


def assignments(text, where):
    """The name = value pairs of a statement, in order, names in lower case."""
    parts = words(text, where)
    pairs = []
    for index, part in enumerate(parts):
        if part != "=":
            continue
        if index == 0 or index + 1 == len(parts) or "=" in (parts[index - 1], parts[index + 1]):
            raise ModelError(f"{where}: a stray '=' in {text[:60]!r}")
        pairs.append((parts[index - 1].lower(), parts[index + 1]))
    return pairs


def section(statements, name, path):
    start = None
    for index, (number, text) in enumerate(statements):
        parts = text.lower().split()
        if start is None and parts[:2] == [".lib", name.lower()] and len(parts) == 2:
            start = index + 1
        elif start is not None and parts[:1] == [".endl"]:
            return statements[start:index]
    if start is None:
        raise ModelError(f"{path} has no section .lib {name}")
    raise ModelError(f"{path}: section .lib {name} is not closed by .endl")


def target(path, text, where):
    parts = text.split()
    if len(parts) < 2:
        raise ModelError(f"{where}: {parts[0]} names no file")
    return path.parent / parts[1].strip("'\"")


# EXPRESSIONS

def identifiers(expression):
    return set(NAME.findall(re.sub(r"(?<![\w.])(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*", " ", expression.lower())))


def number(digits, suffix):
    value = float(digits)
    for prefix, scale in SCALES:
        if suffix.startswith(prefix):
            return value * scale
    return value


class Scope:
    """Parameter values in layers, the first that defines a name winning; each is evaluated once, on demand."""

    def __init__(self, *layers):
        self.layers, self.values, self.busy = layers, {}, set()

    def value(self, name, where):
        if name in self.values:
            return self.values[name]
        for layer in self.layers:
            if name in layer:
                if name in self.busy:
                    raise ModelError(f"{where}: parameter {name} depends on itself")
                self.busy.add(name)
                entry = layer[name]
                value = float(entry) if isinstance(entry, (int, float)) else evaluate(entry, self, where)
                self.busy.discard(name)
                self.values[name] = value
                return value
        raise ModelError(f"{where}: parameter {name} is not defined")


FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "exp": math.exp, "log": math.log, "ln": math.log,
             "log10": math.log10, "pow": math.pow, "min": min, "max": max,
             # A random call stands at one sigma above its mean.
             "agauss": lambda mean, deviation, sigmas: mean + deviation / sigmas,
             "gauss": lambda mean, deviation, sigmas: mean * (1 + deviation / sigmas)}


def evaluate(expression, scope, where):
    """The value of a SPICE parameter expression: numbers with scale suffixes, + - * / ** ^, parentheses and the
    functions above."""
    text = expression.strip()
    if len(text) > 1 and (text[0], text[-1]) in (("{", "}"), ("'", "'"), ('"', '"')):
        text = text[1:-1]
    text = text.lower()
    tokens, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if not text[position:].strip():
                break
            raise ModelError(f"{where}: can't evaluate {expression!r}")
        tokens.append(match.groups())
        position = match.end()
    index = 0

    def peek():
        return tokens[index][3] if index < len(tokens) else None

    def take(symbol=None):
        nonlocal index
        if index >= len(tokens) or (symbol is not None and tokens[index][3] != symbol):
            raise ModelError(f"{where}: can't evaluate {expression!r}")
        index += 1
        return tokens[index - 1]

    def primary():
        digits, suffix, name, symbol = take()
        if digits is not None:
            return number(digits, suffix)
        if symbol == "(":
            value = total()
            take(")")
            return value
        if name is None:
            raise ModelError(f"{where}: can't evaluate {expression!r}")
        if peek() != "(":
            return scope.value(name, where)
        if name not in FUNCTIONS:
            raise ModelError(f"{where}: unknown function {name} in {expression!r}")
        take("(")
        arguments = [total()]
        while peek() == ",":
            take(",")
            arguments.append(total())
        take(")")
        try:
            return float(FUNCTIONS[name](*arguments))
        except (TypeError, ValueError, ZeroDivisionError, OverflowError):
            raise ModelError(f"{where}: {name} can't take {arguments} in {expression!r}") from None

    def power():
        base = primary()
        if peek() in ("**", "^"):
            take()
            exponent = unary()
            try:
                return float(base ** exponent)
            except (ZeroDivisionError, OverflowError, TypeError):
                raise ModelError(f"{where}: {base} ** {exponent} in {expression!r}") from None
        return base

    def unary():
        if peek() in ("-", "+"):
            sign = -1.0 if take()[3] == "-" else 1.0
            return sign * unary()
        return power()

    def product():
        value = unary()
        while peek() in ("*", "/"):
            operator, right = take()[3], unary()
            if operator == "/" and right == 0:
                raise ModelError(f"{where}: division by zero in {expression!r}")
            value = value * right if operator == "*" else value / right
        return value

    def total():
        value = product()
        while peek() in ("+", "-"):
            operator, right = take()[3], product()
            value = value + right if operator == "+" else value - right
        return value

    value = total()
    if index != len(tokens):
        raise ModelError(f"{where}: can't evaluate {expression!r}")
    return value


# LIBRARY

class Library:
    """The global parameters, subcircuits and models that one process section of the kit's combined library
    reads, through all its includes."""

    def __init__(self, process, root=None):
        root = root or pdk_root()
        self.process, self.path = process, root / MODELS
        self.parameters, self.subcircuits, self.models, self.scale = {}, {}, {}, 1.0
        try:
            lines = model_lines(process, root)
        except CharacteriseError as error:
            raise ModelError(str(error)) from None
        self.read(join(lines, self.path), self.path, ())
        self.switched = following(self.parameters, {SWITCH})

    def read(self, statements, path, chain):
        if path in chain:
            raise ModelError(f"{path} includes itself")
        chain = chain + (path,)
        stack, skipping = [], False
        for number, text in statements:
            where = f"{path}:{number}"
            keyword = text.split(None, 1)[0].lower()
            if skipping:
                skipping = keyword != ".endl"
            elif keyword in (".include", ".inc"):
                included = target(path, text, where)
                self.read(read_file(included), included, chain)
            elif keyword == ".lib":
                parts = text.split()
                if len(parts) == 2:
                    skipping = True
                elif len(parts) == 3:
                    included = target(path, text, where)
                    self.read(section(read_file(included), parts[2], included), included, chain)
                else:
                    raise ModelError(f"{where}: unreadable {text[:60]!r}")
            elif keyword == ".endl":
                raise ModelError(f"{where}: .endl outside a section")
            elif keyword == ".subckt":
                parts = text.split()
                if len(parts) < 2:
                    raise ModelError(f"{where}: .subckt has no name")
                stack.append(Definition(parts[1].lower(), "subckt", where, text))
            elif keyword == ".ends":
                if not stack:
                    raise ModelError(f"{where}: .ends with no .subckt open")
                definition = stack.pop()
                closing = text.split()[1:2]
                if closing and closing[0].lower() != definition.name:
                    raise ModelError(f"{where}: .ends {closing[0]} closes .subckt {definition.name}")
                self.subcircuits.setdefault(definition.name, []).append(definition)
            elif stack:
                stack[-1].body.append((where, text))
            elif keyword == ".param":
                self.parameters.update(assignments(text[len(keyword):], where))
            elif keyword in (".option", ".options"):
                for name, value in assignments(text, where):
                    if name == "scale":
                        self.scale = evaluate(value, Scope(), where)
            elif keyword == ".model":
                parts = text.split()
                if len(parts) < 3:
                    raise ModelError(f"{where}: .model needs a name and a type")
                name = parts[1].lower()
                self.models.setdefault(name, []).append(Definition(name, "model", where, text))
        if skipping:
            raise ModelError(f"{path}: a .lib section is not closed by .endl")
        if stack:
            raise ModelError(f"{stack[-1].where}: .subckt {stack[-1].name} is not closed by .ends")

    def definitions(self, device):
        """The subcircuits that define an instance of the device map (prefix X), or else its model cards."""
        name = device.model.lower()
        if device.prefix.upper().startswith("X"):
            found = self.subcircuits.get(name)
        else:
            found = [card for key, cards in self.models.items() if key == name or key.startswith(name + ".")
                     for card in cards]
        if not found:
            kind = "subcircuit" if device.prefix.upper().startswith("X") else "model"
            raise ModelError(f"{device.name}: section {self.process} defines no {kind} {device.model}")
        return found

    def local(self, definition):
        """A subcircuit's own parameters: those of its header and its .param lines."""
        if definition.kind != "subckt":
            return {}
        found = dict(assignments(definition.header, definition.where))
        for where, text in definition.body:
            if text.split(None, 1)[0].lower() == ".param":
                found.update(assignments(text[len(".param"):], where))
        return found

    def statements(self, definition):
        if definition.kind == "model":
            return [(definition.where, model_card(definition.header))]
        return [(where, model_card(text) if text.lower().startswith(".model") else text)
                for where, text in definition.body]

    def kind(self, device):
        """mos when the device's definitions hold a MOSFET, else diode when they hold a diode, else other."""
        kinds = set()
        for definition in self.definitions(device):
            lines = [definition.header] if definition.kind == "model" else [text for _, text in definition.body]
            for text in lines:
                parts = text.lower().split()
                if parts[0] == ".model" and len(parts) > 2:
                    kinds.add({"nmos": "mos", "pmos": "mos", "d": "diode"}.get(parts[2].strip("("), "other"))
                elif parts[0][0] in "md":
                    kinds.add({"m": "mos", "d": "diode"}[parts[0][0]])
        return "mos" if "mos" in kinds else "diode" if "diode" in kinds else "other"

    def mismatch(self, device, geometry=UNIT_GEOMETRY):
        """{parameter: one-sigma change} for each parameter of the device's definitions that MC_MM_SWITCH moves,
        with the instance at the given geometry."""
        found = {}
        for definition in self.definitions(device):
            local = self.local(definition)
            follows = following(local, self.switched)
            for where, text in self.statements(definition):
                if text.split(None, 1)[0].lower() == ".param":
                    continue
                for name, expression in assignments(text, where):
                    if not identifiers(expression) & follows:
                        continue
                    on, off = (evaluate(expression, Scope({SWITCH: switch, **geometry}, local, self.parameters),
                                        where) for switch in (1.0, 0.0))
                    found[name] = max(found.get(name, 0.0), abs(on - off))
        return found

    def model_parameter(self, device, parameter, geometry):
        """A parameter of the model card (bin) that an instance of the given w and l in um uses."""
        cards = []
        for definition in self.definitions(device):
            local = self.local(definition)
            for where, text in self.statements(definition):
                if text.lower().startswith(".model"):
                    cards.append((where, dict(assignments(text, where)), local))
        chosen = []
        for where, values, local in cards:
            scope = Scope(geometry, values, local, self.parameters)
            bounds = [scope.value(name, where) if name in values else None
                      for name in ("lmin", "lmax", "wmin", "wmax")]
            length, width = geometry["l"] * self.scale, geometry["w"] / geometry.get("nf", 1.0) * self.scale
            inside = ((bounds[0] is None or bounds[0] <= length) and (bounds[1] is None or length < bounds[1])
                      and (bounds[2] is None or bounds[2] <= width) and (bounds[3] is None or width < bounds[3]))
            if inside:
                chosen.append((where, values, scope))
        if len(chosen) != 1:
            raise ModelError(f"{device.name}: {len(chosen)} model bins hold w = {geometry['w']}, l = {geometry['l']}")
        where, values, scope = chosen[0]
        if parameter not in values:
            raise ModelError(f"{where}: the model card sets no {parameter}")
        return scope.value(parameter, where)


def following(parameters, switched):
    """switched, and every parameter whose value follows one of them, directly or through others."""
    uses = {name: identifiers(expression) for name, expression in parameters.items()}
    found, grown = set(switched), True
    while grown:
        grown = False
        for name, used in uses.items():
            if name not in found and used & found:
                found.add(name)
                grown = True
    return found


def model_card(text):
    """A .model line's parameters without the parentheses that may wrap them."""
    parts = text.split(None, 3)
    rest = parts[3].strip() if len(parts) > 3 else ""
    if rest.startswith("(") and rest.endswith(")"):
        rest = rest[1:-1]
    return " ".join(parts[:3] + [rest])


# CHECK

def check(root=None, processes=None):
    """A line for each device of the device map, and the problems that fail the check.

    A MOSFET needs a mismatch term: a parameter of its definition that MC_MM_SWITCH moves by a non-zero amount.
    The kit has none for its diodes, and a diode has no threshold to mismatch, so a diode without one is named
    as such and passes."""
    devices = tech.load().devices
    processes = processes or list(dict.fromkeys(corner["process"] for corner in corners().values()))
    terms, kinds = {name: {} for name in devices}, {name: set() for name in devices}
    for process in processes:
        library = Library(process, root)
        if SWITCH not in library.parameters:
            raise ModelError(f"section {process} of {library.path} sets no MC_MM_SWITCH")
        for name, device in devices.items():
            kinds[name].add(library.kind(device))
            terms[name][process] = library.mismatch(device)

    lines, problems = [], []
    for name, device in devices.items():
        label = f"{name} {device.model}"
        kind = kinds[name].pop() if len(kinds[name]) == 1 else "other"
        found = terms[name]
        if kind == "other":
            problems.append(f"{label}: neither a MOSFET nor a diode in every section, so the check has no rule "
                            f"for it")
            continue
        if kind == "diode":
            lacking = [process for process in processes if not any(found[process].values())]
            if lacking:
                lines.append(f"{label}: no mismatch term in the kit ({sections(lacking)}); not required of a "
                             f"diode, which has no threshold")
        else:
            absent = [process for process in processes if not found[process]]
            zero = [process for process in processes if found[process] and not any(found[process].values())]
            if absent:
                problems.append(f"{label}: no mismatch term in {sections(absent)}; no parameter of the device "
                                f"follows MC_MM_SWITCH, so a Monte Carlo run would show no spread")
            if zero:
                parameters = ", ".join(sorted(found[zero[0]]))
                problems.append(f"{label}: its mismatch term ({parameters}) is zero in {sections(zero)}")
        shown = {}
        for process in processes:
            if any(found[process].values()):
                text = ", ".join(f"{parameter} {value:.3g}" for parameter, value in sorted(found[process].items()))
                shown.setdefault(text, []).append(process)
        for text, having in shown.items():
            lines.append(f"{label}: mismatch on {text}, one sigma at W = L = 1 um ({sections(having)})")
    return lines, problems


def sections(processes):
    return f"section {processes[0]}" if len(processes) == 1 else f"sections {', '.join(processes)}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elkora.models")
    commands = parser.add_subparsers(dest="command", required=True)
    checker = commands.add_parser("check", help="fail when a device of the device map has no mismatch term")
    checker.add_argument("--pdk-root", type=Path, help="default: $PDK_ROOT")
    checker.add_argument("--process", action="append", help="a section of the combined library (default: "
                                                             "each process of the limits' corners)")
    arguments = parser.parse_args(argv)
    try:
        lines, problems = check(arguments.pdk_root, arguments.process)
    except (ModelError, CharacteriseError, tech.TechError) as error:
        print(f"models: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for problem in problems:
        print(f"models: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
