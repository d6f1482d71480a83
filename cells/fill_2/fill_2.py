def build(tech, template, name="elkora__fill_2", sites=2):
    """Rails, wells, thick oxide and implant bands, nothing else."""
    cell = template.new_cell(name, sites, tech)
    cell.properties["LEFclass"] = "CORE SPACER"
    return cell
