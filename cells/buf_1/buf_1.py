from elkora.fingers import Stage, draw


def build(tech, template, name="elkora__buf_1", sites=5, wn=(0.55, 0.75), wp=(1.0, 1.2)):
    """X = A: a small inverter driving a one-finger output inverter, both in one diffusion a band."""
    return draw(tech, template, name, sites, [Stage("A", "n1", 1, wn[0], wp[0]), Stage("n1", "X", 1, wn[1], wp[1])])
