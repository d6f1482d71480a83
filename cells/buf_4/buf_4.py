from elkora.fingers import Stage, draw


def build(tech, template, name="elkora__buf_4", sites=10, wn=(1.0, 0.7), wp=(1.5, 0.9)):
    """X = A: an inverter driving a four-finger output inverter, both in one diffusion a band."""
    return draw(tech, template, name, sites, [Stage("A", "n1", 1, wn[0], wp[0]), Stage("n1", "X", 4, wn[1], wp[1])])
