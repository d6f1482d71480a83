from elkora.fingers import Stage, draw


def build(tech, template, name="elkora__buf_8", sites=20, wn=(0.9, 0.65), wp=(1.5, 0.8)):
    """X = A: a three-finger inverter driving an eight-finger output inverter, both in one diffusion a band."""
    return draw(tech, template, name, sites, [Stage("A", "n1", 3, wn[0], wp[0]), Stage("n1", "X", 8, wn[1], wp[1])])
