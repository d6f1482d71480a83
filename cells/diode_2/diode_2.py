from elkora.geometry import Rect, um
from elkora.primitives import Rules, contacts_along_y, mcon_room, nearest_tracks, strap_over


def build(tech, template, name="elkora__diode_2", sites=3, width=0.37, margin=0.535):
    """An antenna diode: one n diffusion in the substrate, its cathode the DIODE pin, its anode the substrate (VNB).

    The diffusion keeps margin from each side edge, so two abutted diodes lie twice that apart (hvntm.2 + 2 hvntm.3).
    """
    rules = Rules(tech)
    cell = template.new_cell(name, sites, tech)
    template.body_pins(cell, tech)
    cell.properties["LEFclass"] = "CORE ANTENNACELL"
    bottom, top = template.n_band()
    left = um(margin)
    diode = Rect(left, bottom, left + um(width), top)
    if diode.x1 > cell.width - left:
        raise ValueError(f"{name}: a {width} um diode does not fit {sites} sites with {margin} um margins")
    cell.add("NDIFF", diode, "DIODE")
    cell.add("DIODE", diode)

    # CATHODE
    x = template.track_x(sites // 2)
    cuts = contacts_along_y(cell, rules, x - rules.licon // 2, bottom + rules.diff_licon_end, top - rules.diff_licon_end, "DIODE")
    middle = (cuts[0].y0 + cuts[-1].y1) // 2
    low, high = (mcon_room(rules, x, y) for y in nearest_tracks(template, middle))
    strap = strap_over(cell, rules, cuts, y0=low.y0, y1=high.y1, net="DIODE")
    if not strap.contains(low.union_box(high)):
        raise ValueError(f"{name}: the DIODE strap holds no two track crossings")
    cell.pin("DIODE", "M1", strap, "INPUT")
    return cell
