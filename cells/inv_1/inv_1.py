from elkora.geometry import Rect
from elkora.primitives import Rules, device_rows, mcon_room, poly_contact, strap_over


def build(tech, template, name="elkora__inv_1", sites=3, wn=0.75, wp=1.5):
    """Y = !A with one n and one p device sharing a poly column."""
    rules = Rules(tech)
    cell = template.new_cell(name, sites, tech)
    template.body_pins(cell, tech)

    # DEVICES
    n_row, p_row = device_rows(cell, rules, template, wn, wp,
                               [("sd", "VGND"), ("gate", "A"), ("sd", "Y")],
                               [("sd", "VPWR"), ("gate", "A"), ("sd", "Y")])
    gate = n_row["gates"][0].rect

    # SUPPLY STRAPS
    strap_over(cell, rules, n_row["sd"][0].cuts, y0=0, net="VGND")
    strap_over(cell, rules, p_row["sd"][0].cuts, y1=cell.height, net="VPWR")

    # OUTPUT
    pin_x = template.track_x(sites - 1)
    output = strap_over(cell, rules, n_row["sd"][-1].cuts + p_row["sd"][-1].cuts, x1=pin_x + rules.mcon // 2, net="Y")

    # INPUT
    low = gate.y1 + rules.licon_diff + rules.licon // 2
    high = p_row["gates"][0].rect.y0 - rules.licon_pdiff - rules.licon // 2
    x = template.track_x(sites // 2)
    y = next(track for track in template.usable_tracks_y() if low <= track <= high)
    pad = poly_contact(cell, rules, x, y, "A")
    room = mcon_room(rules, x, next(track for track in template.usable_tracks_y() if track > y))
    pad = cell.add("M1", Rect(pad.x0, pad.y0, output.x0 - rules.li_space, max(pad.y1, room.y1)), "A")

    cell.pin("A", "M1", pad, "INPUT")
    cell.pin("Y", "M1", output, "OUTPUT")
    return cell
