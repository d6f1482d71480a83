from elkora.fingers import Stage, draw


def build(tech, template, name="elkora__inv_4", sites=8, wn=0.75, wp=1.5):
    """Y = !A in four fingers, sources shared between neighbours."""
    return draw(tech, template, name, sites, [Stage("A", "Y", 4, wn, wp)])
