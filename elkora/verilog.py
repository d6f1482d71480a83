import re

from .liberty import LibertyError, lookup, lookup_line

OPERATORS = {"!": "~", "&": " & ", "|": " | ", "^": " ^ ", "(": "(", ")": ")", "1": "1'b1", "0": "1'b0"}


def expression(function, inputs=None):
    """A Liberty function as a Verilog expression, of the given inputs when they are given."""
    words = []
    for token in re.findall(r"[A-Za-z_]\w*|\S", function):
        if token in OPERATORS:
            words.append(OPERATORS[token])
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            if inputs is not None and token not in inputs:
                raise LibertyError(f"function {function!r}: {token} is no input of the cell")
            words.append(token)
        else:
            raise LibertyError(f"function {function!r}: can't write {token} in Verilog")
    return "".join(words)


def delay(timing, kind, slew, load):
    tables = [group for group in timing.groups if group.kind == kind]
    if len(tables) != 1:
        raise LibertyError(f"timing of {timing.attributes.get('related_pin')}: {len(tables)} {kind} tables")
    return lookup(tables[0], slew, load)


def constraint(pin, kind, related, slew):
    """The worst of a constraint group's rise and fall tables at one slew of both pins (ns)."""
    groups = [timing for timing in pin.all("timing")
              if timing.attributes.get("timing_type") == kind and timing.attributes.get("related_pin") == related]
    if len(groups) != 1:
        raise LibertyError(f"pin {pin.arguments[0]}: {len(groups)} {kind} groups related to {related}")
    tables = [group for group in groups[0].groups if group.kind in ("rise_constraint", "fall_constraint")]
    if not tables:
        raise LibertyError(f"pin {pin.arguments[0]}: {kind} has no constraint table")
    return max(lookup(table, slew, slew) for table in tables)


def pulse(pin, kind, slew):
    groups = [timing for timing in pin.all("timing") if timing.attributes.get("timing_type") == "min_pulse_width"]
    tables = [group for timing in groups for group in timing.groups if group.kind == kind]
    if len(tables) != 1:
        raise LibertyError(f"pin {pin.arguments[0]}: {len(tables)} min_pulse_width {kind} tables")
    return lookup_line(tables[0], slew)


def register_lines(cell, outputs, slew, load):
    """A register's state, its output and the specify entries of its arcs and checks, from the ff group."""
    flop = cell.all("ff")
    if len(flop) != 1:
        raise LibertyError(f"cell {cell.arguments[0]}: {len(flop)} ff groups")
    flop = flop[0]
    clock, data = flop.value("clocked_on"), flop.value("next_state")
    clear = flop.attributes.get("clear", "")
    if not re.fullmatch(r"[A-Za-z_]\w*", clock) or not re.fullmatch(r"[A-Za-z_]\w*", data) \
            or (clear and not re.fullmatch(r"![A-Za-z_]\w*", clear)):
        raise LibertyError(f"cell {cell.arguments[0]}: can't write a register clocked on {clock!r}, storing "
                           f"{data!r}, cleared by {clear!r}")
    clear = clear[1:]
    if len(outputs) != 1 or outputs[0].value("function") != flop.arguments[0]:
        raise LibertyError(f"cell {cell.arguments[0]}: the output is not the state {flop.arguments[0]}")
    output = outputs[0]
    state = flop.arguments[0]
    body = [f"    reg {state};", ""]
    if clear:
        body += [f"    always @(posedge {clock} or negedge {clear})", f"        if (!{clear})",
                 f"            {state} <= 1'b0;", "        else", f"            {state} <= {data};"]
    else:
        body += [f"    always @(posedge {clock})", f"        {state} <= {data};"]
    body.append(f"    assign {output.arguments[0]} = {state};")

    out = output.arguments[0]
    paths, checks = [], []
    for timing in output.all("timing"):
        related, kind = timing.value("related_pin"), timing.value("timing_type")
        if kind == "rising_edge":
            rise, fall = (delay(timing, table, slew, load) for table in ("cell_rise", "cell_fall"))
            paths.append(f"        (posedge {related} => ({out} +: {data})) = ({rise:.3f}, {fall:.3f});")
        elif kind == "clear":
            fall = delay(timing, "cell_fall", slew, load)
            paths.append(f"        (negedge {related} => ({out} +: {related})) = ({fall:.3f}, {fall:.3f});")
        else:
            raise LibertyError(f"pin {out}: can't write a {kind} arc in Verilog")
    pins = {pin.arguments[0]: pin for pin in cell.all("pin")}
    setup, hold = (constraint(pins[data], kind, clock, slew) for kind in ("setup_rising", "hold_rising"))
    checks.append(f"        $setuphold(posedge {clock}, {data}, {setup:.3f}, {hold:.3f});")
    if clear:
        recovery, removal = (constraint(pins[clear], kind, clock, slew) for kind in ("recovery_rising",
                                                                                     "removal_rising"))
        checks.append(f"        $recrem(posedge {clear}, posedge {clock}, {recovery:.3f}, {removal:.3f});")
    checks += [f"        $width(posedge {clock}, {pulse(pins[clock], 'rise_constraint', slew):.3f});",
               f"        $width(negedge {clock}, {pulse(pins[clock], 'fall_constraint', slew):.3f});"]
    if clear:
        checks.append(f"        $width(negedge {clear}, {pulse(pins[clear], 'fall_constraint', slew):.3f});")
    return body, paths + checks


def module(cell, source, slew, load):
    """A functional model with a specify block of the delays at one slew (ns) and load (pF), if the cell has arcs,
    and of a register's checks at that slew of both pins."""
    name = cell.arguments[0]
    pins = cell.all("pin")
    inputs = [pin.arguments[0] for pin in pins if pin.value("direction") == "input"]
    outputs = [pin for pin in pins if pin.value("direction") == "output"]
    guard = f"{name.upper()}_V"
    paths, body = [], []
    if cell.all("ff"):
        body, paths = register_lines(cell, outputs, slew, load)
    else:
        for pin in outputs:
            body.append(f"    assign {pin.arguments[0]} = {expression(pin.value('function'), inputs)};")
            for timing in pin.all("timing"):
                related = timing.value("related_pin")
                polarity = {"positive_unate": "+", "negative_unate": "-"}.get(timing.value("timing_sense"), "")
                rise, fall = (delay(timing, kind, slew, load) for kind in ("cell_rise", "cell_fall"))
                paths.append(f"        ({related} {polarity}=> {pin.arguments[0]}) = ({rise:.3f}, {fall:.3f});")
    timing_note = f"specify delays at {slew:g} ns and {load * 1000:g} fF" if paths else "no timing arcs"
    if cell.all("ff"):
        timing_note += f", checks at {slew:g} ns on both pins"

    lines = [f"// Generated by elkora.characterise from {source}, {timing_note}",
             f"`ifndef {guard}", f"`define {guard}", "",
             "`timescale 1ns / 1ps", "`default_nettype none", "", "`celldefine"]
    ports = inputs + [pin.arguments[0] for pin in outputs]
    supplies = [group.arguments[0] for group in cell.all("pg_pin")]
    lines += [f"module {name} ({', '.join(ports)}", "`ifdef USE_POWER_PINS",
              f"    {', ' if ports else ''}{', '.join(supplies)}", "`endif", ");"]
    lines += [f"    input {pin};" for pin in inputs]
    lines += [f"    output {pin.arguments[0]};" for pin in outputs]
    lines += ["`ifdef USE_POWER_PINS", *(f"    inout {supply};" for supply in supplies), "`endif"]
    if body:
        lines += ["", *body]
    if paths:
        lines += ["", "    specify", *paths, "    endspecify"]
    lines += ["endmodule", "`endcelldefine", "", "`default_nettype wire", f"`endif  // {guard}"]
    return "\n".join(lines) + "\n"


def write(path, name, library, source, slew, load):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(module(library.named("cell", name), source, slew, load))
