from elkora.fingers import Stage, draw


def build(tech, template, name="elkora__inv_2", sites=5, wn=0.75, wp=1.5):
    """Y = !A in two fingers that share the output drain."""
    return draw(tech, template, name, sites, [Stage("A", "Y", 2, wn, wp)])
