from elkora.geometry import Rect
from elkora.primitives import Rules, device_rows, gate_pad, lanes, mcon_room, strap_over


def build(tech, template, name="elkora__nor2_1", sites=5, wn=0.75, wp=1.49):
    """Y = !(A | B): two n devices in parallel, two p devices in series with no contact at the inner node."""
    rules = Rules(tech)
    cell = template.new_cell(name, sites, tech)
    template.body_pins(cell, tech)

    # DEVICES
    n_row, p_row = device_rows(cell, rules, template, wn, wp,
                               [("sd", "VGND"), ("gate", "A"), ("sd", "Y"), ("gate", "B"), ("sd", "VGND")],
                               [("sd", "VPWR"), ("gate", "A"), ("sd", None), ("gate", "B"), ("sd", "Y")])

    # SUPPLY STRAPS
    for index in (0, -1):
        strap_over(cell, rules, n_row["sd"][index].cuts, y0=0, net="VGND", sideways=True)
    strap_over(cell, rules, p_row["sd"][0].cuts, y1=cell.height, net="VPWR", sideways=True)

    # INPUTS, on the lane below the p diffusion
    # A reaches down beside the output bar and B up over the series node, so each has a met1 track of its own.
    _, high = lanes(rules, n_row["gates"][0].rect.y1, p_row["gates"][0].rect.y0)
    a_x, b_x = template.track_x(1), template.track_x(2)
    a_pad = gate_pad(cell, rules, n_row["gates"][0].rect, high, "A",
                     mcon_room(rules, a_x, template.track_y(4)), mcon_room(rules, a_x, template.track_y(5)))
    b_pad = gate_pad(cell, rules, n_row["gates"][1].rect, high, "B",
                     mcon_room(rules, b_x, template.track_y(5)), mcon_room(rules, b_x, template.track_y(6)))

    # OUTPUT, a bar one li space below the B pad joins the n drain to the p drain
    bar_top = b_pad.y0 - rules.li_space
    p_out = p_row["sd"][-1].cuts
    bar = cell.add("M1", Rect(n_row["sd"][1].cuts[0].x0, bar_top - rules.li, p_out[0].x1, bar_top), "Y")
    strap_over(cell, rules, n_row["sd"][1].cuts, y1=bar.y1, net="Y")
    room = mcon_room(rules, template.track_x(sites - 1), template.track_y(7))
    output = strap_over(cell, rules, p_out, x1=room.x1, y0=bar.y0, net="Y")

    cell.pin("A", "M1", a_pad, "INPUT")
    cell.pin("B", "M1", b_pad, "INPUT")
    cell.pin("Y", "M1", output, "OUTPUT")
    return cell
