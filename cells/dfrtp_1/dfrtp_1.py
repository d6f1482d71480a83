from elkora.geometry import Rect
from elkora.primitives import (Rules, column_pads, column_straps, column_wires, device_columns, mcon_room,
                               pin_access)

# Gate columns, (n, p) nets, left to right: the clock pair; the master's gate, keeper and nand2; the slave's gate,
# keeper and inverter; the output inverter. A pair of nets is a break in the diffusion; None is an uncontacted
# series node. The p row breaks where the nand2's and the slave keeper's parallel pull-ups meet the next column.
COLUMNS = [("CLK", "CLK"), ("ckb", "ckb"),
           ("ckb", "ckd"), ("ckd", "ckb"), ("mb", "mb"), ("RESET_B", "RESET_B"), ("m", "m"),
           ("ckd", "ckb"), ("ckb", "ckd"), ("sb", "sb"), ("RESET_B", "RESET_B"), ("s", "s"),
           ("s", "s")]
N_REGIONS = ["ckb", "VGND", ("ckd", "D"), "m", None, "VGND", None, "mb", "s", None, None, "VGND",
             ("sb", "VGND"), "Q"]
P_REGIONS = ["ckb", "VPWR", ("ckd", "D"), "m", None, "VPWR", "mb", ("VPWR", "mb"), "s", None, "VPWR", ("s", "VPWR"),
             ("sb", "VPWR"), "Q"]

# WIRES, each a met1 track and the gate pads it takes: "n" and "p" are the two halves of a split column and "gate"
# a whole one. Every wire takes all of its net's straps.
WIRES = {
    "ckd": [(1, ("n",)), (9, ("p",))],
    "RESET_B": [(2, ("gate",))],
    "ckb": [(3, ("n", "gate")), (7, ("p",))],
    "mb": [(4, ("gate",))],
    "m": [(5, ("gate",))],
    "sb": [(5, ("gate",))],
    "s": [(6, ("gate",))],
}


def build(tech, template, name="elkora__dfrtp_1", sites=28, clock=((0.75, 1.0), (0.5, 0.75)), keeper=(0.42, 0.42),
          nand=(1.0, 1.0), slave=(0.75, 1.0), output=(0.75, 1.5)):
    """As dfxtp_1, with Q cleared while RESET_B is low.

    The master's inverter is a nand2 with RESET_B, which sets mb, and the slave keeper takes RESET_B in its n stack
    and in a pull-up of its own on s, so s is set whatever CLK does: by the keeper while CLK is low and through the
    slave's gate from mb while it is high. Q, the inverse of s, is then 0.
    """
    rules = Rules(tech)
    cell = template.new_cell(name, sites, tech)
    template.body_pins(cell, tech)

    # DEVICES
    widths = list(clock) + [keeper] * 3 + [nand] * 2 + [slave] + [keeper] * 4 + [output]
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
    pin_access(cell, rules, template, pads["RESET_B"][1][1], "RESET_B", "INPUT")
    pin_access(cell, rules, template, straps["Q"][0], "Q", "OUTPUT")
    return cell
