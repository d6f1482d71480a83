import math
import re
from bisect import bisect_right
from dataclasses import dataclass, field


TABLE_POINTS = 7
CONSTRAINT_POINTS = 3


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def named(self, kind, name):
        found = [group for group in self.all(kind) if group.arguments[:1] == [name]]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.arguments}: {len(found)} {kind} groups named {name}")
        return found[0]

    def value(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} {self.arguments}: no {name}")
        return self.attributes[name]


# WRITER

def number(value):
    """Six significant digits. A value that prints as zero is written 0, without the sign that -0.0 keeps."""
    if not math.isfinite(value):
        raise LibertyError(f"{value} cannot be written to a Liberty file")
    text = f"{value:.6g}"
    return "0" if float(text) == 0 else text


def row(values):
    return ", ".join(number(value) for value in values)


def table(kind, template, slews, loads, values, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}    index_1 ("{row(slews)}");',
             f'{pad}    index_2 ("{row(loads)}");',
             f"{pad}    values ( \\"]
    lines += [f'{pad}        "{row(line)}"' + (", \\" if index < len(values) - 1 else " \\")
              for index, line in enumerate(values)]
    lines += [f"{pad}    );", f"{pad}}}"]
    return lines


def line_table(kind, template, slews, values, indent):
    pad = " " * indent
    return [f"{pad}{kind} ({template}) {{", f'{pad}    index_1 ("{row(slews)}");',
            f'{pad}    values ("{row(values)}");', f"{pad}}}"]


def constraint_lines(constraint):
    """A setup, hold, recovery, removal or pulse-width group of an input pin: constrained pin's slew by the related
    pin's, or the related pin's slew alone for a pulse width."""
    lines = ["            timing () {", f'                related_pin : "{constraint["related"]}";',
             f"                timing_type : {constraint['type']};"]
    for edge in ("rise", "fall"):
        if edge not in constraint:
            continue
        if constraint["type"] == "min_pulse_width":
            lines += line_table(f"{edge}_constraint", "pulse_template", constraint["slews"], constraint[edge], 16)
        else:
            lines += table(f"{edge}_constraint", "constraint_template", constraint["slews"],
                           constraint["related_slews"], constraint[edge], 16)
    lines.append("            }")
    return lines


def pg_pins(bodies):
    """The rails, and the n-well and substrate of a cell that takes its bodies from the row's taps."""
    rails = [("VPWR", "primary_power", "VPB"), ("VGND", "primary_ground", "VNB")]
    lines = []
    for name, kind, bias in rails:
        lines += [f"        pg_pin ({name}) {{", f"            voltage_name : {name};", f"            pg_type : {kind};"]
        if bodies:
            lines.append(f"            related_bias_pin : {bias};")
        lines.append("        }")
    if bodies:
        for name, kind in (("VPB", "nwell"), ("VNB", "pwell")):
            lines += [f"        pg_pin ({name}) {{", f"            voltage_name : {name};", f"            pg_type : {kind};",
                      "            physical_connection : device_layer;", "        }"]
    return lines


def cell_lines(cell):
    """A cell from a dict: name, area, flags, bodies, leakage [(when, watts)], inputs, outputs."""
    lines = [f"    cell ({cell['name']}) {{", f"        area : {number(cell['area'])};"]
    lines += [f"        {flag} : true;" for flag in cell.get("flags", ())]
    leakage = cell.get("leakage", [])
    if leakage:
        average = sum(power for _, power in leakage) / len(leakage)
        lines.append(f"        cell_leakage_power : {number(average * 1e9)};")
    for when, power in leakage:
        lines += ["        leakage_power () {", "            related_pg_pin : VPWR;"]
        if when:
            lines.append(f'            when : "{when}";')
        lines += [f"            value : {number(power * 1e9)};", "        }"]
    if "register" in cell:
        register = cell["register"]
        lines += ["        ff (IQ, IQ_N) {", f'            clocked_on : "{register["clocked_on"]}";',
                  f'            next_state : "{register["next_state"]}";']
        if register.get("clear"):
            lines.append(f'            clear : "{register["clear"]}";')
        lines.append("        }")
    lines += pg_pins(cell.get("bodies", False))
    for pin in cell.get("inputs", []):
        lines += [f"        pin ({pin['name']}) {{", "            direction : input;"]
        if pin.get("clock"):
            lines.append("            clock : true;")
        lines += ["            related_power_pin : VPWR;", "            related_ground_pin : VGND;",
                  f"            capacitance : {number(pin['capacitance'])};",
                  f"            rise_capacitance : {number(pin['rise_capacitance'])};",
                  f"            fall_capacitance : {number(pin['fall_capacitance'])};",
                  f"            max_transition : {number(pin['max_transition'])};"]
        if "energy" in pin:
            energy = pin["energy"]
            lines.append("            internal_power () {")
            for edge in ("rise", "fall"):
                lines += line_table(f"{edge}_power", "pin_energy_template", energy["slews"], energy[edge], 16)
            lines.append("            }")
        for constraint in pin.get("constraints", []):
            lines += constraint_lines(constraint)
        lines.append("        }")
    for pin in cell.get("outputs", []):
        lines += [f"        pin ({pin['name']}) {{", "            direction : output;",
                  f'            function : "{pin["function"]}";',
                  "            related_power_pin : VPWR;", "            related_ground_pin : VGND;"]
        if "max_capacitance" in pin:
            lines += [f"            max_capacitance : {number(pin['max_capacitance'])};",
                      f"            max_transition : {number(pin['max_transition'])};"]
        for arc in pin.get("arcs", []):
            slews, loads = arc["slews"], arc["loads"]
            lines += ["            timing () {", f'                related_pin : "{arc["pin"]}";',
                      f"                timing_sense : {arc['sense']};",
                      f"                timing_type : {arc.get('type', 'combinational')};"]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if kind in arc:
                    lines += table(kind, "delay_template", slews, loads, arc[kind], 16)
            lines += ["            }", "            internal_power () {",
                      f'                related_pin : "{arc["pin"]}";']
            for kind in ("rise_power", "fall_power"):
                if kind in arc:
                    lines += table(kind, "energy_template", slews, loads, arc[kind], 16)
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


def write(path, corner, cells):
    """A library for one corner (name, process, vdd, temp) with times in ns, loads in pF and energies in pJ."""
    vdd = corner["vdd"]
    lines = [f"library (elkora__{corner['name']}) {{",
             "    delay_model : table_lookup;",
             '    time_unit : "1ns";', '    voltage_unit : "1V";', '    current_unit : "1mA";',
             '    pulling_resistance_unit : "1kohm";', '    leakage_power_unit : "1nW";',
             "    capacitive_load_unit (1, pf);", ""]
    lines += ["    /* THRESHOLDS */"]
    for edge in ("rise", "fall"):
        lines += [f"    input_threshold_pct_{edge} : 50;", f"    output_threshold_pct_{edge} : 50;",
                  f"    slew_lower_threshold_pct_{edge} : 20;", f"    slew_upper_threshold_pct_{edge} : 80;"]
    lines += ["    slew_derate_from_library : 1;", ""]
    lines += ["    /* CONDITIONS */",
              "    nom_process : 1;", f"    nom_voltage : {number(vdd)};",
              f"    nom_temperature : {number(corner['temp'])};",
              f"    operating_conditions ({corner['name']}) {{", "        process : 1;",
              f"        voltage : {number(vdd)};", f"        temperature : {number(corner['temp'])};",
              "        tree_type : balanced_tree;", "    }",
              f"    default_operating_conditions : {corner['name']};",
              f"    voltage_map (VPWR, {number(vdd)});", "    voltage_map (VGND, 0);",
              f"    voltage_map (VPB, {number(vdd)});", "    voltage_map (VNB, 0);",
              f"    default_max_transition : {number(corner['max_transition'])};",
              "    default_cell_leakage_power : 0;", "    default_inout_pin_cap : 0;",
              "    default_input_pin_cap : 0;", "    default_output_pin_cap : 0;", "    default_fanout_load : 1;",
              "    default_leakage_power_density : 0;", ""]
    lines += ["    /* TEMPLATES */"]
    # Every table states its own indices; the templates hold as many placeholder points, which ABC insists on.
    placeholder = ", ".join(str(point) for point in range(1, TABLE_POINTS + 1))
    for kind, name, slew in (("lu_table_template", "delay_template", "input_net_transition"),
                             ("power_lut_template", "energy_template", "input_transition_time")):
        lines += [f"    {kind} ({name}) {{", f"        variable_1 : {slew};",
                  "        variable_2 : total_output_net_capacitance;", f'        index_1 ("{placeholder}");',
                  f'        index_2 ("{placeholder}");', "    }"]
    constraint = ", ".join(str(point) for point in range(1, CONSTRAINT_POINTS + 1))
    lines += ["    lu_table_template (constraint_template) {", "        variable_1 : constrained_pin_transition;",
              "        variable_2 : related_pin_transition;", f'        index_1 ("{constraint}");',
              f'        index_2 ("{constraint}");', "    }",
              "    lu_table_template (pulse_template) {", "        variable_1 : related_pin_transition;",
              f'        index_1 ("{constraint}");', "    }",
              "    power_lut_template (pin_energy_template) {", "        variable_1 : input_transition_time;",
              f'        index_1 ("{placeholder}");', "    }"]
    for cell in cells:
        lines.append("")
        lines += cell_lines(cell)
    lines.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# READER

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def tokens(text):
    position = 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            raise LibertyError(f"unreadable text at character {position}")
        position = match.end()
        token = match.group()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        yield token
    if position != len(text):
        raise LibertyError(f"unreadable text at character {position}")


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse_body(stream, kind, arguments):
    group = Group(kind, arguments)
    for token in stream:
        if token == "}":
            return group
        name = token
        mark = next(stream, None)
        if mark == ":":
            value = next(stream, None)
            if next(stream, None) != ";" or value is None:
                raise LibertyError(f"{kind} {arguments}: attribute {name} is not ended by ;")
            group.attributes[name] = unquote(value)
        elif mark == "(":
            values = []
            for item in stream:
                if item == ")":
                    break
                if item != ",":
                    values.append(unquote(item))
            else:
                raise LibertyError(f"{kind} {arguments}: {name} ( is not closed")
            after = next(stream, None)
            if after == "{":
                group.groups.append(parse_body(stream, name, values))
            elif after == ";":
                group.attributes.setdefault(name, []).append(values)
            else:
                raise LibertyError(f"{kind} {arguments}: {name} (...) is followed by {after!r}")
        else:
            raise LibertyError(f"{kind} {arguments}: {name} is followed by {mark!r}")
    raise LibertyError(f"{kind} {arguments}: the file ends inside the group")


def read(path):
    stream = tokens(path.read_text())
    if next(stream, None) != "library" or next(stream, None) != "(":
        raise LibertyError(f"{path}: no library group")
    name = next(stream, None)
    if next(stream, None) != ")" or next(stream, None) != "{":
        raise LibertyError(f"{path}: the library group is not opened")
    library = parse_body(stream, "library", [unquote(name)])
    if next(stream, None) is not None:
        raise LibertyError(f"{path}: text after the library group")
    return library


def floats(text):
    return [float(value) for value in text.split(",")]


def lookup(group, slew, load):
    """A table's value at an input slew and a load inside its index, by bilinear interpolation as STA does."""
    slews, loads = floats(group.value("index_1")[0][0]), floats(group.value("index_2")[0][0])
    values = [floats(line) for line in group.value("values")[0]]
    if len(values) != len(slews) or any(len(line) != len(loads) for line in values):
        raise LibertyError(f"{group.kind}: values are not {len(slews)} by {len(loads)}")
    if not slews[0] <= slew <= slews[-1]:
        raise LibertyError(f"{group.kind}: slew {slew} lies outside {slews[0]} to {slews[-1]}")
    if not loads[0] <= load <= loads[-1]:
        raise LibertyError(f"{group.kind}: load {load} lies outside {loads[0]} to {loads[-1]}")
    i = min(bisect_right(slews, slew), len(slews) - 1) - 1
    j = min(bisect_right(loads, load), len(loads) - 1) - 1
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def lookup_line(group, slew):
    """A one-dimensional table's value at a slew inside its index, by linear interpolation."""
    slews = floats(group.value("index_1")[0][0])
    values = floats(group.value("values")[0][0])
    if len(values) != len(slews) or len(slews) < 2:
        raise LibertyError(f"{group.kind}: values are not {len(slews)} long")
    if not slews[0] <= slew <= slews[-1]:
        raise LibertyError(f"{group.kind}: slew {slew} lies outside {slews[0]} to {slews[-1]}")
    i = min(bisect_right(slews, slew), len(slews) - 1) - 1
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    return (1 - u) * values[i] + u * values[i + 1]
