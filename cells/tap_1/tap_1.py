from elkora.geometry import Rect
from elkora.primitives import Rules


def build(tech, template, name="elkora__tap_1", sites=1):
    """Well and substrate ties: a p tap strip on the VGND edge and an n tap strip on the VPWR edge."""
    rules = Rules(tech)
    cell = template.new_cell(name, sites, tech)
    cell.properties["LEFclass"] = "CORE WELLTAP"
    half = template.a("tap", "strip_height") // 2

    # Strips run the full width, so abutted taps merge; their implants are drawn as Magic grows them.
    for kind, implant, net, y in (("PTAP", "PP", "VGND", 0), ("NTAP", "NP", "VPWR", cell.height)):
        strip = cell.add(kind, Rect(0, y - half, cell.width, y + half), net)
        cell.add(implant, strip.grown(tech.rule(implant, f"{kind}enclosure")))
        x = template.a("rails", "mcon_offset")
        while x + rules.licon // 2 <= cell.width:
            cell.add("CO", Rect.centred(x, y, rules.licon, rules.licon), net)
            x += template.a("rails", "mcon_pitch")
    return cell
