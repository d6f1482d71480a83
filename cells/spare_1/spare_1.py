from elkora.geometry import Rect, um
from elkora.primitives import (Rules, contacts_along_y, gate_pad, lanes, pin_access, poly_gate, strap_over)

# Gate columns, left to right, and the nets of the regions around them. A pair is a break in the diffusion: the
# left net ends one segment and the right net starts the next; None is an uncontacted series node.
COLUMNS = ["INV_A", "NOR_A", "NOR_B", "NAND_A", "NAND_B", "ng", "pg"]
N_REGIONS = ["INV_Y", "VGND", "NOR_Y", "VGND", None, ("NAND_Y", "ng"), "VGND", "LO"]
P_REGIONS = ["INV_Y", "VPWR", None, ("NOR_Y", "VPWR"), "NAND_Y", ("VPWR", "HI"), "VPWR", "pg"]


def build(tech, template, name="elkora__spare_1", sites=16, wn=0.75, wp=1.5):
    """Spare gates for a metal change: an inverter, a nand2, a nor2 and a tie of their own, every pin brought out.

    The block ties each input to LO of the same instance, so the outputs sit at 1 until a metal change reroutes it.
    The nor2 joins its n and p drains over a bar on the lane above the n diffusion, with its inputs on the lane
    below the p diffusion; the nand2 the other way round, as in nor2_1 and nand2_1. The tie is tiehilo_1's.
    """
    rules = Rules(tech)
    cell = template.new_cell(name, sites, tech)
    template.body_pins(cell, tech)
    n_bottom, _ = template.n_band()
    _, p_top = template.p_band()
    length = tech.device("nch_hv").min_length
    end = rules.diff_licon_end + rules.licon + rules.licon_gate
    shared = 2 * rules.licon_gate + rules.licon
    split = 2 * end + rules.diff_space

    # COLUMNS
    broken = [isinstance(n, tuple) or isinstance(p, tuple) for n, p in zip(N_REGIONS, P_REGIONS)]
    widths = [end] + [split if cut else shared for cut in broken[1:-1]] + [end]
    total = sum(widths) + length * len(COLUMNS)
    x = (cell.width - total) // 100 * 50
    regions, gates = [], []
    for index, width in enumerate(widths):
        regions.append((x, x + width))
        x += width
        if index < len(COLUMNS):
            gates.append((x, x + length))
            x += length

    # DEVICES
    cuts = {}
    for kind, nets, y0, y1 in (("NDIFF", N_REGIONS, n_bottom, n_bottom + um(wn)), ("PDIFF", P_REGIONS, p_top - um(wp), p_top)):
        start = regions[0][0]
        for index, ((left, right), net) in enumerate(zip(regions, nets)):
            if isinstance(net, tuple):
                cell.add(kind, Rect(start, y0, left + end, y1))
                start = right - end
                sides = [(net[0], left + rules.licon_gate), (net[1], right - end + rules.diff_licon_end)]
            elif net is None:
                sides = []
            elif index == 0:
                sides = [(net, left + rules.diff_licon_end)]
            else:
                sides = [(net, left + rules.licon_gate)]
            for side_net, cut_x in sides:
                cuts[kind, index, side_net] = contacts_along_y(cell, rules, cut_x, y0 + rules.diff_licon_end,
                                                               y1 - rules.diff_licon_end, side_net)
        cell.add(kind, Rect(start, y0, regions[-1][1], y1))
    n_gates = [Rect(x0, n_bottom, x1, n_bottom + um(wn)) for x0, x1 in gates]
    p_gates = [Rect(x0, p_top - um(wp), x1, p_top) for x0, x1 in gates]
    for net, n_gate, p_gate in zip(COLUMNS, n_gates, p_gates):
        poly_gate(cell, rules, n_gate, p_gate, net)

    # SUPPLY STRAPS, flush with their end cuts to leave the lanes free
    for (kind, _, net), column in cuts.items():
        if net == "VGND":
            strap_over(cell, rules, column, y0=0, net=net, sideways=True)
        elif net == "VPWR":
            strap_over(cell, rules, column, y1=cell.height, net=net, sideways=True)

    low, high = lanes(rules, n_gates[0].y1, p_gates[0].y0)
    pads = {}

    # INVERTER
    inv_y = strap_over(cell, rules, cuts["NDIFF", 0, "INV_Y"] + cuts["PDIFF", 0, "INV_Y"], net="INV_Y")
    pads["INV_A"] = gate_pad(cell, rules, n_gates[0], low, "INV_A")

    # NOR2, inputs on the high lane, drains joined on the low one
    for column in (1, 2):
        pads[COLUMNS[column]] = gate_pad(cell, rules, n_gates[column], high, COLUMNS[column])
    bar_top = min(pads["NOR_A"].y0, pads["NOR_B"].y0) - rules.li_space
    n_drain, p_drain = cuts["NDIFF", 2, "NOR_Y"], cuts["PDIFF", 3, "NOR_Y"]
    bar = cell.add("M1", Rect(n_drain[0].x0, bar_top - rules.li, p_drain[0].x1, bar_top), "NOR_Y")
    strap_over(cell, rules, n_drain, y1=bar.y1, net="NOR_Y")
    nor_y = strap_over(cell, rules, p_drain, y0=bar.y0, net="NOR_Y")

    # NAND2, inputs on the low lane, drains joined on the high one
    for column in (3, 4):
        pads[COLUMNS[column]] = gate_pad(cell, rules, n_gates[column], low, COLUMNS[column])
    bar_y = max(pads["NAND_A"].y1, pads["NAND_B"].y1) + rules.li_space
    p_drain, n_drain = cuts["PDIFF", 4, "NAND_Y"], cuts["NDIFF", 5, "NAND_Y"]
    bar = cell.add("M1", Rect(p_drain[0].x0, bar_y, n_drain[0].x1, bar_y + rules.li), "NAND_Y")
    strap_over(cell, rules, p_drain, y0=bar.y0, net="NAND_Y")
    nand_y = strap_over(cell, rules, n_drain, y1=bar.y1, net="NAND_Y")

    # TIE, as tiehilo_1
    for net, column, diode, y in (("ng", 5, cuts["NDIFF", 5, "ng"], low), ("pg", 6, cuts["PDIFF", 7, "pg"], high)):
        pad = gate_pad(cell, rules, n_gates[column], y, net)
        strap = strap_over(cell, rules, diode, net=net)
        cell.add("M1", Rect(strap.x0, min(strap.y0, pad.y0), strap.x1, max(strap.y1, pad.y1)), net)
        cell.add("M1", Rect(min(strap.x0, pad.x0), pad.y0, max(strap.x1, pad.x1), pad.y1), net)
    high_out = strap_over(cell, rules, cuts["PDIFF", 5, "HI"], net="HI")
    low_out = strap_over(cell, rules, cuts["NDIFF", 7, "LO"], net="LO")

    # PINS
    for net in ("INV_A", "NOR_A", "NOR_B", "NAND_A", "NAND_B"):
        pin_access(cell, rules, template, pads[net], net, "INPUT")
    for net, base in (("INV_Y", inv_y), ("NOR_Y", nor_y), ("NAND_Y", nand_y), ("HI", high_out), ("LO", low_out)):
        pin_access(cell, rules, template, base, net, "OUTPUT")
    return cell
