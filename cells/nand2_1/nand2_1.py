from elkora.geometry import Rect
from elkora.primitives import Rules, device_rows, gate_pad, lanes, mcon_room, strap_over


def build(tech, template, name="elkora__nand2_1", sites=5, wn=0.75, wp=1.5):
    """Y = !(A & B): two n devices in series with no contact at the inner node, two p devices in parallel."""
    rules = Rules(tech)
    cell = template.new_cell(name, sites, tech)
    template.body_pins(cell, tech)

    # DEVICES
    n_row, p_row = device_rows(cell, rules, template, wn, wp,
                               [("sd", "VGND"), ("gate", "A"), ("sd", None), ("gate", "B"), ("sd", "Y")],
                               [("sd", "VPWR"), ("gate", "A"), ("sd", "Y"), ("gate", "B"), ("sd", "VPWR")])

    # SUPPLY STRAPS
    strap_over(cell, rules, n_row["sd"][0].cuts, y0=0, net="VGND", sideways=True)
    for index in (0, -1):
        strap_over(cell, rules, p_row["sd"][index].cuts, y1=cell.height, net="VPWR")

    # INPUTS, on the lane above the n diffusion
    # A reaches up beside the output bar and B down, so each has a met1 track of its own.
    low, _ = lanes(rules, n_row["gates"][0].rect.y1, p_row["gates"][0].rect.y0)
    a_x, b_x = template.track_x(1), template.track_x(2)
    a_pad = gate_pad(cell, rules, n_row["gates"][0].rect, low, "A",
                     mcon_room(rules, a_x, template.track_y(4)), mcon_room(rules, a_x, template.track_y(5)))
    b_pad = gate_pad(cell, rules, n_row["gates"][1].rect, low, "B",
                     mcon_room(rules, b_x, template.track_y(3)), mcon_room(rules, b_x, template.track_y(4)))

    # OUTPUT, a bar one li space above the B pad joins the p drains to the n drain
    bar_y = b_pad.y1 + rules.li_space
    n_out = n_row["sd"][-1].cuts
    bar = cell.add("M1", Rect(p_row["sd"][1].cuts[0].x0, bar_y, n_out[0].x1, bar_y + rules.li), "Y")
    strap_over(cell, rules, p_row["sd"][1].cuts, y0=bar.y0, net="Y")
    room = mcon_room(rules, template.track_x(sites - 1), template.track_y(2))
    output = strap_over(cell, rules, n_out, x1=room.x1, y1=bar.y1, net="Y")

    cell.pin("A", "M1", a_pad, "INPUT")
    cell.pin("B", "M1", b_pad, "INPUT")
    cell.pin("Y", "M1", output, "OUTPUT")
    return cell
