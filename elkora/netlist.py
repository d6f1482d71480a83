import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from . import files
from . import tech as technology

DEFAULTS = {"nf": 1}


class NetlistError(Exception):
    pass


class Size(NamedTuple):
    name: str
    generic: str
    nets: dict
    w: float | None
    l: float | None
    nf: int | None


@dataclass(frozen=True)
class Instance:
    name: str
    generic: str
    nets: dict  # port -> net
    parameters: dict  # generic parameter -> value in um

    @property
    def w(self):
        return self.parameters.get("w")

    @property
    def l(self):
        return self.parameters.get("l")

    @property
    def nf(self):
        value = self.parameters.get("nf")
        return None if value is None else int(value)


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    source: str = ""

    def sizes(self):
        """Each device as (name, generic, nets by port, w, l, nf) in um; a diode has no w, l or nf."""
        return [Size(device.name, device.generic, dict(device.nets), device.w, device.l, device.nf)
                for device in self.devices]


def logical_lines(text):
    lines = []
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {line_number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:]}")
        else:
            lines.append((line_number, stripped))
    return lines


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def read_device(tokens, where, tech):
    positional = [token for token in tokens if "=" not in token]
    assignments = [token for token in tokens if "=" in token]
    if len(positional) < 2 or tokens != positional + assignments:
        raise NetlistError(f"{where}: cannot read device line")
    name, *nets, generic = positional
    try:
        device = tech.device(generic)
    except technology.TechError:
        raise NetlistError(f"{where}: {name} is an unknown device {generic} "
                           f"(known: {', '.join(sorted(tech.devices))})") from None
    if len(nets) != len(device.ports):
        raise NetlistError(f"{where}: {name} has {len(nets)} nets, {generic} takes {len(device.ports)} "
                           f"({' '.join(device.ports)})")

    parameters = {}
    for assignment in assignments:
        key, _, value = assignment.partition("=")
        key = key.lower()
        if key not in device.properties:
            raise NetlistError(f"{where}: {name} has parameter {key}, {generic} takes only "
                               f"{', '.join(device.properties)}")
        if number(value) is None or number(value) <= 0:
            raise NetlistError(f"{where}: {name} has {key}={value}, not a positive number in um")
        if key == "nf" and not number(value).is_integer():
            raise NetlistError(f"{where}: {name} has nf={value}, not a whole number of fingers")
        parameters[key] = number(value)
    for key in device.properties:
        if key not in parameters:
            if key not in DEFAULTS:
                raise NetlistError(f"{where}: {name} has no {key}")
            parameters[key] = DEFAULTS[key]
    return Instance(name, generic, dict(zip(device.ports, nets)), parameters)


# SCHEMATIC FORM
#
# cells/NAME/NAME.sp holds one subcircuit. Each device is a subcircuit call of a generic name from the device map,
# with its nets in the order of that device's ports and its parameters in um:
#
#   .SUBCKT elkora__inv_1 A Y VGND VNB VPB VPWR
#   XM1 Y A VGND VNB nch_hv w=0.75 l=0.5 nf=1
#   XM2 Y A VPWR VPB pch_hv w=1.5 l=0.5 nf=1
#   .ENDS elkora__inv_1
#
# FET ports are D G S B, and the diode (ndio_hv) takes anode cathode and area (um2) and perim (um). The parameters
# are the keys of the device's propertymap, each one required except nf, which defaults to 1. Lines starting with *
# are comments and lines starting with + continue the line above. The CDL keeps this form and puts the kit's
# subcircuit in place of the generic name. The kit's models read w and l in um under their own .option scale=1.0u,
# and Magic extracts the same form, so netgen and ngspice both take the file.

def read_schematic(path, tech=None):
    """The one subcircuit of a generic schematic; tech defaults to the project's technology file."""
    path = Path(path)
    text = files.text(path, NetlistError, "schematic")
    if tech is None:
        tech = technology.load()

    subckt, found = None, []
    for line_number, line in logical_lines(text):
        where = f"{path}:{line_number}"
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        head = tokens[0].lower()
        if head == ".subckt":
            if subckt is not None:
                raise NetlistError(f"{where}: .SUBCKT inside {subckt.name}")
            if len(tokens) < 2 or "=" in line:
                raise NetlistError(f"{where}: cannot read .SUBCKT line")
            if len(set(tokens[2:])) != len(tokens[2:]):
                raise NetlistError(f"{where}: a port is listed twice")
            subckt = Subckt(tokens[1], tokens[2:], source=str(path))
        elif head == ".ends":
            if subckt is None:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            found.append(subckt)
            subckt = None
        elif head == ".end":
            break
        elif head.startswith("x") and subckt is not None:
            device = read_device(tokens, where, tech)
            if any(other.name == device.name for other in subckt.devices):
                raise NetlistError(f"{where}: device {device.name} is listed twice")
            subckt.devices.append(device)
        else:
            raise NetlistError(f"{where}: cannot read line: {line}")
    if subckt is not None:
        raise NetlistError(f"{path}: {subckt.name} has no .ENDS")
    if len(found) != 1:
        raise NetlistError(f"{path}: holds {len(found)} subcircuits, not one")
    return found[0]


def value_text(value):
    return f"{value:g}"


def render(subckt, tech):
    """CDL of the subcircuit with the kit's device names; refuses a FET shorter than its device's least length."""
    origin = f"from {subckt.source} " if subckt.source else ""
    lines = [f"* Generated {origin}by elkora.netlist, do not edit", f".SUBCKT {subckt.name} {' '.join(subckt.ports)}"]
    for instance in subckt.devices:
        try:
            device = tech.device(instance.generic)
        except technology.TechError as error:
            raise NetlistError(f"{subckt.name}: {error}") from None
        if device.min_length is not None and technology.um(instance.l) < device.min_length:
            raise NetlistError(f"{subckt.name}: {instance.name} has l={value_text(instance.l)} um, under the "
                               f"least length of {instance.generic} ({technology.to_um(device.min_length):g} um)")
        nets = [instance.nets[port] for port in device.ports]
        parameters = [f"{device.properties[key]}={value_text(instance.parameters[key])}"
                      for key in device.properties if key in instance.parameters]
        lines.append(" ".join([instance.name, *nets, device.model, *parameters]))
    lines.append(f".ENDS {subckt.name}")
    return "\n".join(lines) + "\n"


def rendered(cell_name, tech, root="."):
    """The CDL view's path, named after the subcircuit as the build names it, and its text."""
    root = Path(root)
    source = Path("cells") / cell_name / f"{cell_name}.sp"
    subckt = read_schematic(root / source, tech)
    subckt.source = source.as_posix()
    return root / "views" / "cdl" / f"{subckt.name}.cdl", render(subckt, tech)


def write(target, text):
    """Writes beside the target and renames, so a failed write leaves no partial view."""
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(f".{target.name}.partial")
    try:
        partial.write_text(text)
        os.replace(partial, target)
    finally:
        partial.unlink(missing_ok=True)
    return target


def render_file(cell_name, tech, root="."):
    return write(*rendered(cell_name, tech, root))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elkora.netlist",
                                     description="render cells/NAME/NAME.sp into views/cdl as its subcircuit's CDL")
    parser.add_argument("cells", nargs="+", metavar="NAME")
    parser.add_argument("--root", default=".", help="repository root (default: the current folder)")
    parser.add_argument("--tech", default=None, help="technology file (default: tech/sky130A.json)")
    arguments = parser.parse_args(argv)

    # Every cell is rendered before any is written, so a failing cell leaves views/cdl as it was.
    try:
        tech = technology.load(arguments.tech)
        views = [rendered(name, tech, arguments.root) for name in arguments.cells]
        for target, text in views:
            print(write(target, text))
    except (NetlistError, technology.TechError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"netlist: {error.filename}: cannot be written ({error.strerror})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
