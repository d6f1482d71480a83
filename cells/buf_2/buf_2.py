from elkora.geometry import Rect
from elkora.primitives import Rules, device_rows, gate_pad, lanes, mcon_room, strap_over


def build(tech, template, name="elkora__buf_2", sites=7, wn=0.75, wp=1.2):
    """X = A: an inverter driving a two-finger output inverter, all three devices of a row in one diffusion.

    The first stage's drain (n1) sits on the left end, shares its source with the first output finger, and reaches
    the output gates over a bar above the input pad; a poly bar joins the two output gates under the X strap.
    """
    rules = Rules(tech)
    cell = template.new_cell(name, sites, tech)
    template.body_pins(cell, tech)

    # DEVICES
    n_row, p_row = device_rows(cell, rules, template, wn, wp,
                               [("sd", "n1"), ("gate", "A"), ("sd", "VGND"), ("gate", "n1"), ("sd", "X"), ("gate", "n1"), ("sd", "VGND")],
                               [("sd", "n1"), ("gate", "A"), ("sd", "VPWR"), ("gate", "n1"), ("sd", "X"), ("gate", "n1"), ("sd", "VPWR")])
    n_top = n_row["gates"][0].rect.y1
    first, second = n_row["gates"][1].rect, n_row["gates"][2].rect
    poly_bar = n_top + rules.poly_diff
    cell.add("PO", Rect(first.x0, poly_bar, second.x1, poly_bar + rules.poly_width), "n1")

    # SUPPLY STRAPS, flush with their end cuts to leave room for the bars
    for index in (1, 3):
        strap_over(cell, rules, n_row["sd"][index].cuts, y0=0, net="VGND", sideways=True)
        strap_over(cell, rules, p_row["sd"][index].cuts, y1=cell.height, net="VPWR", sideways=True)

    # INPUT, on the lane above the n diffusion
    low, high = lanes(rules, n_top, p_row["gates"][0].rect.y0)
    a_pad = gate_pad(cell, rules, n_row["gates"][0].rect, low, "A",
                     mcon_room(rules, template.track_x(2), template.track_y(4)),
                     mcon_room(rules, template.track_x(3), template.track_y(4)))

    # FIRST STAGE OUTPUT
    stage = strap_over(cell, rules, n_row["sd"][0].cuts + p_row["sd"][0].cuts, net="n1")
    n1_pad = gate_pad(cell, rules, first, high, "n1")
    bar_y = a_pad.y1 + rules.li_space
    cell.add("M1", Rect(stage.x0, bar_y, n1_pad.x1, max(bar_y + rules.li, n1_pad.y0 + rules.li)), "n1")

    # OUTPUT
    room = mcon_room(rules, template.track_x(4), template.track_y(2))
    output = strap_over(cell, rules, n_row["sd"][2].cuts + p_row["sd"][2].cuts, x1=room.x1, net="X")

    cell.pin("A", "M1", a_pad, "INPUT")
    cell.pin("X", "M1", output, "OUTPUT")
    return cell
