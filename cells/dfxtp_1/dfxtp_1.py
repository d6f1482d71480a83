from elkora.geometry import Rect
from elkora.primitives import (Rules, column_pads, column_straps, column_wires, device_columns, mcon_room,
                               pin_access)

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
    "ckd": [(1, ("n",)), (9, ("p",))],
    "ckb": [(3, ("n", "gate")), (7, ("p",))],
    "mb": [(4, ("gate",))],
    "m": [(5, ("gate",))],
    "sb": [(5, ("gate",))],
    "s": [(6, ("gate",))],
}


def build(tech, template, name="elkora__dfxtp_1", sites=22, clock=((0.75, 1.0), (0.5, 0.75)), keeper=(0.42, 0.42),
          master=(0.75, 1.0), slave=(0.75, 1.0), output=(0.75, 1.5)):
    """Q takes D at the rising edge of CLK: a static master-slave flip-flop of transmission gates and clocked keepers.

    CLK drives one inverter pair (ckb, ckd). The master passes D while CLK is low and the slave while it is high; each
    keeper is on while its gate is off, so both latches are static in either clock phase. Q is an inverter on the
    slave's node s, so the load never reaches the latch.
    """
    rules = Rules(tech)
    cell = template.new_cell(name, sites, tech)
    template.body_pins(cell, tech)

    # DEVICES
    widths = list(clock) + [keeper] * 3 + [master, slave] + [keeper] * 3 + [output]
    n_row, p_row = device_columns(cell, rules, template, COLUMNS, N_REGIONS, P_REGIONS,
                                  [n for n, _ in widths], [p for _, p in widths])

    # STRAPS, PADS AND WIRES
    straps = column_straps(cell, rules, n_row, p_row)
    pads = column_pads(cell, rules, n_row, p_row)
    column_wires(cell, rules, template, WIRES, straps, pads)

    # PINS, clear of the met1 wires above, so the router reaches each at two crossings
    pin_access(cell, rules, template, pads["CLK"][0][1], "CLK", "INPUT")
    d_strap = straps["D"][0]
    rooms = [mcon_room(rules, template.track_x(5), template.track_y(track)) for track in (4, 5)]
    d_tab = cell.add("M1", Rect(min(d_strap.x0, rooms[0].x0), rooms[0].y0, max(d_strap.x1, rooms[0].x1),
                                rooms[1].y1), "D")
    pin_access(cell, rules, template, d_tab, "D", "INPUT")
    pin_access(cell, rules, template, straps["Q"][0], "Q", "OUTPUT")
    return cell
