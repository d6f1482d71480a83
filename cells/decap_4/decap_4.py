from elkora.geometry import Rect
from elkora.primitives import Rules, contacts_along_y, strap_over


def build(tech, template, name="elkora__decap_4", sites=4):
    """VPWR to VGND capacitance: an n device with its gate on VPWR and a p device with its gate on VGND.

    Each gate runs off its diffusion at one end, past it by the poly overhang, and has its source only at the other
    end. The n gate's contact pad rises from its left end and the p gate's falls from its right end, each beside
    the other device's source and one poly space from the other gate, so both gates are about 1 um long.
    """
    rules = Rules(tech)
    cell = template.new_cell(name, sites, tech)
    template.body_pins(cell, tech)
    cell.properties["LEFclass"] = "CORE SPACER"
    left = template.a("keepout", "poly")
    right = cell.width - left
    n_bottom, n_top = template.n_band()
    p_bottom, p_top = template.p_band()
    pad = rules.licon + 2 * rules.poly_licon
    inset = template.a("keepout", "npc") + rules.npc_licon - rules.poly_licon - left
    source = inset + pad + rules.poly_space

    # DEVICES
    n_poly = Rect(left, n_bottom - rules.poly_endcap, right - source, n_top + rules.poly_endcap)
    p_poly = Rect(left + source, p_bottom - rules.poly_endcap, right, p_top + rules.poly_endcap)
    cell.add("NDIFF", Rect(left + rules.poly_endcap, n_bottom, right, n_top), "VGND")
    cell.add("PDIFF", Rect(left, p_bottom, right - rules.poly_endcap, p_top), "VPWR")
    cell.add("PO", n_poly, "VPWR")
    cell.add("PO", p_poly, "VGND")

    # SOURCES
    n_cuts = contacts_along_y(cell, rules, right - rules.diff_licon_end - rules.licon,
                              n_bottom + rules.diff_licon_end, n_top - rules.diff_licon_end, "VGND")
    p_cuts = contacts_along_y(cell, rules, left + rules.diff_licon_end,
                              p_bottom + rules.diff_licon_end, p_top - rules.diff_licon_end, "VPWR")
    n_strap = strap_over(cell, rules, n_cuts, y0=0, net="VGND")
    p_strap = strap_over(cell, rules, p_cuts, y1=cell.height, net="VPWR")

    # GATE CONTACTS, between the rows, strapped to the other device's source
    low = n_top + rules.licon_diff
    high = p_bottom - rules.licon_pdiff
    cut_y = (low + high - rules.licon) // 100 * 50
    for net, pad_x, strap, poly in (("VPWR", left + inset, p_strap, n_poly), ("VGND", right - inset - pad, n_strap, p_poly)):
        cut = cell.add("CO", Rect(pad_x + rules.poly_licon, cut_y, pad_x + rules.poly_licon + rules.licon, cut_y + rules.licon), net)
        if net == "VPWR":
            cell.add("PO", Rect(pad_x, poly.y1, pad_x + pad, cut.y1 + rules.poly_licon_end), net)
        else:
            cell.add("PO", Rect(pad_x, cut.y0 - rules.poly_licon_end, pad_x + pad, poly.y0), net)
        cell.add("NPC", cut.grown(rules.npc_licon))
        cell.add("M1", cut.grown(rules.li_licon, rules.li_licon_end).union_box(strap), net)
    return cell
