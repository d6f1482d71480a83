import re
from dataclasses import dataclass, field

from .netlist import NetlistError, logical_lines

RAILS = ("VPWR", "VGND", "VPB", "VNB")


class CutError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    name: str
    nets: tuple
    line: str
    channel: tuple = ()                 # nets joined through the element
    gate: str | None = None


@dataclass
class Netlist:
    name: str
    ports: list
    elements: list = field(default_factory=list)

    def nets(self):
        found = dict.fromkeys(self.ports)
        for element in self.elements:
            found.update(dict.fromkeys(element.nets))
        return list(found)


def element(line):
    """A device, resistor or capacitor of an extracted netlist, with the nets that conduct through it."""
    words = line.split()
    kind = words[0][0].upper()
    if kind == "C":
        if len(words) < 4:
            raise CutError(f"capacitor without two nets and a value: {line}")
        return Element(words[0], tuple(words[1:3]), line)
    if kind == "R":
        if len(words) < 4:
            raise CutError(f"resistor without two nets and a value: {line}")
        return Element(words[0], tuple(words[1:3]), line, channel=tuple(words[1:3]))
    if kind == "X":
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise CutError(f"instance without nets: {line}")
        nets, model = tuple(positional[:-1]), positional[-1]
        if re.search(r"[np]fet", model) and len(nets) == 4:
            return Element(words[0], nets, line, channel=(nets[0], nets[2]), gate=nets[1])
        if "diode" in model and len(nets) == 2:
            return Element(words[0], nets, line, channel=nets)
    raise CutError(f"no rule to cut through {line}")


def read_netlist(text, name):
    """The subcircuit of that name in an extracted netlist."""
    found, inside = None, False
    try:
        lines = logical_lines(text)
    except NetlistError as error:
        raise CutError(str(error)) from None
    for _, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            found, inside = Netlist(name, words[2:]), True
        elif keyword == ".ends" and inside:
            return found
        elif inside and not keyword.startswith("."):
            found.elements.append(element(line))
    raise CutError(f"no complete subcircuit {name}")


def stage(netlist, start, rails):
    """The elements whose channels reach a net, followed through their channels and stopping at the rails."""
    kept, nets, waiting = set(), {start}, [start]
    while waiting:
        net = waiting.pop()
        for item in netlist.elements:
            if item.name in kept or net not in item.channel:
                continue
            kept.add(item.name)
            for other in item.channel:
                if other not in nets and other not in rails:
                    nets.add(other)
                    waiting.append(other)
    return kept


def cone(netlist, output, inputs, rails=RAILS):
    """Names of the elements that make an output: its own stage and, through the gates, the stages that drive it
    back to the inputs."""
    kept, driven, waiting = set(), set(), [output]
    while waiting:
        net = waiting.pop()
        if net in driven:
            continue
        driven.add(net)
        found = stage(netlist, net, rails)
        kept |= found
        for item in netlist.elements:
            if item.name in found and item.gate and item.gate not in inputs and item.gate not in rails:
                waiting.append(item.gate)
    if not kept:
        raise CutError(f"{netlist.name}: nothing drives {output}")
    return kept


@dataclass(frozen=True)
class Cut:
    name: str
    ports: tuple                        # the cell's ports, then the held nets inside it
    held: tuple                         # nets held at their operating point, ports among them
    text: str


def cut_to(netlist, output, inputs, rails=RAILS):
    """The cell with only the elements that make one output, or None when that is every element. Capacitors that
    touch a kept net stay, and every other net that they or the ports reach is left to be held by a source."""
    kept = cone(netlist, output, inputs, rails)
    devices = [item for item in netlist.elements if item.channel]
    if all(item.name in kept for item in devices):
        return None
    live = {net for item in netlist.elements if item.name in kept for net in item.nets} - set(rails)
    lines = [item.line for item in netlist.elements if item.name in kept]
    touched = set()
    for item in netlist.elements:
        if not item.channel and any(net in live for net in item.nets):
            lines.append(item.line)
            touched.update(item.nets)
    others = [net for net in netlist.nets() if net in touched or net in netlist.ports]
    held = tuple(net for net in others if net not in live and net not in rails and net not in inputs)
    inner = tuple(net for net in held if net not in netlist.ports)
    name = f"{netlist.name}__{output}"
    text = "\n".join([f".subckt {name} {' '.join(netlist.ports + list(inner))}", *lines, f".ends {name}"])
    return Cut(name, tuple(netlist.ports) + inner, held, text + "\n")
