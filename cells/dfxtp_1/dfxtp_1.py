from elkora.primitives import Rules, device_columns, gate_pad, lanes, pin_access, strap_over, track_wire

# Gate columns, (n, p) nets, left to right: the clock pair, the master's gate and keeper, the slave's, and the
# output inverter. A pair of nets is a break in the diffusion; None is an uncontacted series node.
COLUMNS = [("CLK", "CLK"), ("ckb", "ckb"),
           ("ckb", "ckd"), ("ckd", "ckb"), ("mb", "mb"), ("m", "m"),
           ("ckd", "ckb"), ("ckb", "ckd"), ("sb", "sb"), ("s", "s"),
           ("s", "s")]
N_REGIONS = ["ckb", "VGND", ("ckd", "D"), "m", None, "VGND", "mb", "s", None, "VGND", ("sb", "VGND"), "Q"]
P_REGIONS = ["ckb", "VPWR", ("ckd", "D"), "m", None, "VPWR", "mb", "s", None, "VPWR", ("sb", "VPWR"), "Q"]

# WIRES, each a met1 track and the gate pads it takes: "n" and "p" are the two halves of a split column and "gate"
# a whole one. Every wire takes all of its net's straps.
WIRES = {
    "ckd": [(2, "n"), (8, "p")],
    "ckb": [(3, "n gate"), (7, "p")],
    "mb": [(4, "gate")],
    "m": [(5, "gate")],
    "sb": [(5, "gate")],
    "s": [(6, "gate")],
}


def build(tech, template, name="elkora__dfxtp_1", sites=22, clock=(0.75, 1.0), latch=(0.42, 0.6), output=(0.75, 1.5)):
    """Q takes D at the rising edge of CLK: a static master-slave flip-flop of transmission gates and clocked keepers.

    CLK drives one inverter pair (ckb, ckd). The master passes D while CLK is low and the slave while it is high; each
    keeper is on while its gate is off, so both latches are static in either clock phase. Q is an inverter on the
    slave's node s, so the load never reaches the latch.
    """
    rules = Rules(tech)
    cell = template.new_cell(name, sites, tech)
    template.body_pins(cell, tech)

    # DEVICES
    widths = [clock] * 2 + [latch] * 8 + [output]
    n_row, p_row = device_columns(cell, rules, template, COLUMNS, N_REGIONS, P_REGIONS,
                                  [n for n, _ in widths], [p for _, p in widths])

    # STRAPS, each region's li, joined across the rows where both carry the net
    straps = {}
    for n_pieces, p_pieces in zip(n_row["sd"], p_row["sd"]):
        for (n_net, _, _, n_cuts), (p_net, _, _, p_cuts) in zip(n_pieces, p_pieces):
            if n_net is None:
                continue
            if n_net == p_net:
                straps.setdefault(n_net, []).append(strap_over(cell, rules, n_cuts + p_cuts, net=n_net))
            else:
                strap_over(cell, rules, n_cuts, y0=0, net=n_net)
                strap_over(cell, rules, p_cuts, y1=cell.height, net=p_net)

    # GATE PADS, (x, li, kind) of each gate net
    pads = {}
    for column, ((n_net, n_gate), (p_net, p_gate)) in enumerate(zip(n_row["gates"], p_row["gates"])):
        middle = (n_gate.x0 + n_gate.x1) // 2
        if column in n_row["pads"]:
            pads.setdefault(n_net, []).append((middle, n_row["pads"][column], "n"))
            pads.setdefault(p_net, []).append((middle, p_row["pads"][column], "p"))
        else:
            low, _ = lanes(rules, n_gate.y1, p_gate.y0)
            pads.setdefault(n_net, []).append((middle, gate_pad(cell, rules, n_gate, low, n_net), "gate"))

    # WIRES
    for net, wires in WIRES.items():
        for track, kinds in wires:
            terminals = [((strap.x0 + strap.x1) // 2, strap) for strap in straps.get(net, [])]
            terminals += [(x, pad) for x, pad, kind in pads.get(net, []) if kind in kinds.split()]
            track_wire(cell, rules, net, template.track_y(track), terminals)

    # PINS
    pin_access(cell, rules, template, pads["CLK"][0][1], "CLK", "INPUT")
    pin_access(cell, rules, template, straps["D"][0], "D", "INPUT")
    pin_access(cell, rules, template, straps["Q"][0], "Q", "OUTPUT")
    return cell
