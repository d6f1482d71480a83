from elkora.geometry import Rect
from elkora.primitives import Rules, device_rows, mcon_room, nearest_tracks, poly_contact, strap_over


def build(tech, template, name="elkora__tiehilo_1", sites=5, wn=0.75, wp=0.75):
    """HI from a pfet whose gate a diode-connected nfet holds low, LO from an nfet whose gate a diode-connected pfet holds high.

    The left poly column is the nfet diode's node (ng), the right one the pfet diode's (pg). There is no cross-coupled
    pair, so there is no second state with both outputs floating at power-up.
    """
    rules = Rules(tech)
    cell = template.new_cell(name, sites, tech)
    template.body_pins(cell, tech)

    # DEVICES
    n_row, p_row = device_rows(cell, rules, template, wn, wp,
                               [("sd", "ng"), ("gate", "ng"), ("sd", "VGND"), ("gate", "pg"), ("sd", "LO")],
                               [("sd", "HI"), ("gate", "ng"), ("sd", "VPWR"), ("gate", "pg"), ("sd", "pg")])

    # SUPPLY STRAPS
    strap_over(cell, rules, n_row["sd"][1].cuts, y0=0, net="VGND")
    strap_over(cell, rules, p_row["sd"][1].cuts, y1=cell.height, net="VPWR")

    # DIODE CONNECTIONS
    n_top, p_bottom = n_row["gates"][0].rect.y1, p_row["gates"][0].rect.y0
    half = rules.licon // 2
    low = n_top + rules.licon_diff + half
    high = p_bottom - rules.licon_pdiff - half
    for net, column, cuts, y in (("ng", 0, n_row["sd"][0].cuts, low), ("pg", 1, p_row["sd"][-1].cuts, high)):
        gate = n_row["gates"][column].rect
        pad = poly_contact(cell, rules, (gate.x0 + gate.x1) // 2, y, net)
        strap = strap_over(cell, rules, cuts, net=net)
        cell.add("M1", Rect(strap.x0, min(strap.y0, pad.y0), strap.x1, max(strap.y1, pad.y1)), net)
        cell.add("M1", Rect(min(strap.x0, pad.x0), pad.y0, max(strap.x1, pad.x1), pad.y1), net)

    # OUTPUTS
    outputs = []
    for net, cuts, track in (("HI", p_row["sd"][0].cuts, 0), ("LO", n_row["sd"][-1].cuts, sites - 1)):
        x = template.track_x(track)
        strap = strap_over(cell, rules, cuts, net=net)
        low, high = (mcon_room(rules, x, y) for y in nearest_tracks(template, (strap.y0 + strap.y1) // 2))
        outputs.append((net, strap_over(cell, rules, cuts, x0=low.x0, x1=low.x1, y0=low.y0, y1=high.y1, net=net)))
    for net, strap in outputs:
        cell.pin(net, "M1", strap, "OUTPUT")
    return cell
