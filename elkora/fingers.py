"""Fingered inverters and buffers: one diffusion a band, each source shared by the two fingers beside it."""

from dataclasses import dataclass

from .geometry import GRID, GeometryError, Rect, um
from .primitives import Rules, contacts_along_y, pin_access, snap_down, strap_over


@dataclass(frozen=True)
class Stage:
    """An inverting stage of fingers in parallel, each an n device wn um wide and a p device wp um wide."""

    input: str
    output: str
    fingers: int
    wn: float
    wp: float


def region_nets(stages, supply):
    """The source/drain nets of a row from left to right. A first stage ends on the supply region that the output
    stage starts from, so with odd fingers its own output lies at the left end of the row."""
    *first, last = stages
    nets = [supply if position % 2 == 0 else last.output for position in range(last.fingers + 1)]
    for stage in first:
        nets = [supply if (stage.fingers - position) % 2 == 0 else stage.output
                for position in range(stage.fingers)] + nets
    return nets


def row_parts(rules, tech, stages):
    """The x extent of each region and gate of the row, left to right, every region contacted.

    A region between two gates of different widths is long enough for the wider diffusion to pass its own gate
    by the least extension and still keep the poly-to-diffusion space from the narrower gate.
    """
    length = tech.device("nch_hv").min_length
    end = rules.diff_licon + rules.licon + rules.licon_gate
    shared = 2 * rules.licon_gate + rules.licon
    step = max(shared, rules.diff_overhang + rules.poly_diff)
    sizes = [(stage.wn, stage.wp) for stage in stages for _ in range(stage.fingers)]
    parts = [end]
    for index, size in enumerate(sizes):
        if index:
            parts.append(shared if size == sizes[index - 1] else step)
        parts.append(length)
    return parts + [end]


def diffusion(cell, rules, tech, kind, x0, spans, nets, parts):
    """A row of gates, each over the (y0, y1) of spans, with a contacted region between every two.

    Where neighbouring gates differ in width, the wider one's diffusion passes its gate by the least extension,
    and the region's cuts keep to the narrower part. Returns the gates' rects over diffusion, each region's
    (net, cuts) and the diffusion pieces.
    """
    edges, x = [], x0
    for part in parts:
        edges.append((x, x + part))
        x += part
    gates = [Rect(edges[2 * index + 1][0], y0, edges[2 * index + 1][1], y1) for index, (y0, y1) in enumerate(spans)]

    pieces = []
    for index, gate in enumerate(gates):
        left, right = edges[2 * index][0], edges[2 * index + 2][1]
        if index > 0 and gates[index - 1].height < gate.height:
            left = gate.x0 - rules.diff_overhang
        if index + 1 < len(gates) and gates[index + 1].height < gate.height:
            right = gate.x1 + rules.diff_overhang
        pieces.append(cell.add(kind, Rect(left, gate.y0, right, gate.y1)))

    regions = []
    for index, net in enumerate(nets):
        beside = [gates[position] for position in (index - 1, index) if 0 <= position < len(gates)]
        y0, y1 = max(rect.y0 for rect in beside), min(rect.y1 for rect in beside)
        cut_x = edges[2 * index][0] + (rules.diff_licon if index == 0 else rules.licon_gate)
        cuts = contacts_along_y(cell, rules, cut_x, y0 + rules.diff_licon_end, y1 - rules.diff_licon_end, net)
        regions.append((net, cuts))
    return gates, regions, pieces


def contact_shift(rules, gate, left, right):
    """How far off its gate's middle a poly contact must sit for its pad, one li tall and reaching past the cut
    along x, to keep one li space from the li edges left and right (None where there is none)."""
    half = rules.licon // 2 + rules.li_licon_end
    middle = (gate.x0 + gate.x1) // 2
    least = -(gate.width // 2 - rules.licon // 2 - rules.poly_licon)
    most = -least
    if left is not None:
        least = max(least, left + rules.li_space + half - middle)
    if right is not None:
        most = min(most, right - rules.li_space - half - middle)
    if least > most:
        raise GeometryError("no room beside the drain straps for a poly contact")
    return min(max(0, least), most)


def lane_limit(rules, cut_x0, cut_x1, pieces, space, below):
    """The highest cut centre under the diffusion pieces (below) or the lowest above them, keeping space from each
    piece that lies within space of the cut along x."""
    half = rules.licon // 2
    near = [piece for piece in pieces if piece.x0 - space < cut_x1 and cut_x0 < piece.x1 + space]
    if below:
        return min(piece.y0 for piece in near) - space - half
    return max(piece.y1 for piece in near) + space + half


def bar(cell, rules, first, last, y, net):
    """An li bar one li tall, centred at y, from first's left edge to last's right edge."""
    return cell.add("M1", Rect(first.x0, y - rules.li // 2, last.x1, y - rules.li // 2 + rules.li), net)


def draw(tech, template, name, sites, stages):
    """A cell of one or two inverting stages in one row, with the first stage's input and the last stage's output
    as its pins.

    Between the two diffusions lie two li lanes, each on a met1 track where the devices leave room. An inverter
    has its input contact on the leftmost gate in the lower lane and its output bar in the upper one. A buffer has
    its first stage's drain bar and the contact on the first output gate in the lower lane, and its input contact
    and output bar in the upper one, so the first stage's p devices may fill the band. A stage of more than one
    finger joins its gates with a poly bar along its contact's lane.

    The row sits as near the middle as lets both pins reach two track crossings, because the gate pitch and the
    track pitch differ.
    """
    # A template that can't make the cell is refused here, not taken below for a row that found no place.
    template.new_cell(name, sites, tech)
    rules = Rules(tech)
    parts = row_parts(rules, tech, stages)
    length = sum(parts)
    width = sites * template.site
    keepout = template.a("keepout", "diffusion")
    middle = snap_down((width - length) // 2)
    offsets = sorted(range(keepout, width - keepout - length + 1, GRID), key=lambda x0: (abs(x0 - middle), x0))
    for x0 in offsets:
        try:
            return drawn_at(tech, template, rules, name, sites, stages, parts, x0)
        except ValueError:
            continue
    raise GeometryError(f"{name}: no place for the row in {sites} sites that gives both pins two track crossings")


def drawn_at(tech, template, rules, name, sites, stages, parts, x0):
    """The cell with its row starting at x0."""
    cell = template.new_cell(name, sites, tech)
    template.body_pins(cell, tech)
    gate_nets = [stage.input for stage in stages for _ in range(stage.fingers)]
    n_nets, p_nets = region_nets(stages, "VGND"), region_nets(stages, "VPWR")

    # DEVICES
    n_bottom, _ = template.n_band()
    _, p_top = template.p_band()
    n_spans = [(n_bottom, n_bottom + um(stage.wn)) for stage in stages for _ in range(stage.fingers)]
    p_spans = [(p_top - um(stage.wp), p_top) for stage in stages for _ in range(stage.fingers)]
    n_gates, n_regions, n_pieces = diffusion(cell, rules, tech, "NDIFF", x0, n_spans, n_nets, parts)
    p_gates, p_regions, p_pieces = diffusion(cell, rules, tech, "PDIFF", x0, p_spans, p_nets, parts)
    endcap = rules.poly_endcap
    for n_gate, p_gate, net in zip(n_gates, p_gates, gate_nets):
        cell.add("PO", Rect(n_gate.x0, n_gate.y0 - endcap, n_gate.x1, p_gate.y1 + endcap), net)

    # SUPPLY STRAPS
    n_supply = [strap_over(cell, rules, cuts, y0=0, net=net, sideways=True) for net, cuts in n_regions if net == "VGND"]
    p_supply = [strap_over(cell, rules, cuts, y1=cell.height, net=net, sideways=True) for net, cuts in p_regions if net == "VPWR"]

    # DRAIN STRAPS, each from its n cuts to its p cuts
    drains = {}
    for index, ((net, n_cuts), (_, p_cuts)) in enumerate(zip(n_regions, p_regions)):
        if net != "VGND":
            drains[index] = (net, strap_over(cell, rules, n_cuts + p_cuts, net=net))

    def shift(index):
        left, right = drains.get(index), drains.get(index + 1)
        return contact_shift(rules, n_gates[index], left and left[1].x1, right and right[1].x0)

    def cut_span(index):
        middle = (n_gates[index].x0 + n_gates[index].x1) // 2 + shift(index)
        return middle - rules.licon // 2, middle - rules.licon // 2 + rules.licon

    # LANES, each kept clear of the supply straps under or over what it carries
    half = rules.licon // 2
    pitch = rules.li + rules.li_space
    buffer = len(stages) > 1
    input_net, output_net = stages[0].input, stages[-1].output
    outputs = [strap for net, strap in drains.values() if net == output_net]
    pad_half = rules.licon // 2 + rules.li_licon_end
    output_span = [(outputs[0].x0, outputs[-1].x1)] if len(outputs) > 1 else []
    if buffer:
        inner = stages[0].output
        inner_straps = [strap for net, strap in drains.values() if net == inner]
        low_gate, high_gate = stages[0].fingers, 0
        low_spans = [(inner_straps[0].x0, cut_span(low_gate)[1] + pad_half)]
        high_spans = [(cut_span(0)[0] - pad_half, cut_span(0)[1] + pad_half)] + output_span
    else:
        low_gate, high_gate = 0, None
        low_spans = [(cut_span(0)[0] - pad_half, cut_span(0)[1] + pad_half)]
        high_spans = output_span

    def under(straps, spans):
        return [strap for strap in straps for x0, x1 in spans
                if strap.x0 < x1 + rules.li_space and x0 - rules.li_space < strap.x1]

    low_least = max([strap.y1 for strap in under(n_supply, low_spans)] + [0]) + rules.li_space + half
    low_least = max(low_least, lane_limit(rules, *cut_span(low_gate), n_pieces, rules.licon_diff, below=False))
    high_most = min([strap.y0 for strap in under(p_supply, high_spans)] + [cell.height]) - rules.li_space - half
    if high_gate is not None:
        high_most = min(high_most, lane_limit(rules, *cut_span(high_gate), p_pieces, rules.licon_pdiff, below=True))
    tracks = template.usable_tracks_y()
    low = next((track for track in tracks if low_least <= track <= high_most - pitch), low_least)
    high = next((track for track in tracks if low + pitch <= track <= high_most), high_most)
    if high - low < pitch:
        raise GeometryError(f"{cell.name}: no room for two li lanes between the diffusions")

    # GATE CONTACTS AND POLY BARS
    def contact(index, y, net):
        cut = cell.add("CO", Rect(cut_span(index)[0], y - half, cut_span(index)[1], y - half + rules.licon), net)
        cell.add("PO", cut.grown(rules.poly_licon, rules.poly_licon_end), net)
        cell.add("NPC", cut.grown(rules.npc_licon))
        return cell.add("M1", cut.grown(rules.li_licon_end, rules.li_licon), net)

    def poly_bar(net, y):
        columns = [gate for gate, gate_net in zip(n_gates, gate_nets) if gate_net == net]
        if len(columns) > 1:
            cell.add("PO", Rect(columns[0].x0, y - half, columns[-1].x1, y - half + rules.licon), net)

    if buffer:
        inner_pad = contact(low_gate, low, inner)
        poly_bar(inner, low)
        bar(cell, rules, inner_straps[0], inner_pad, low, inner)
        input_pad = contact(high_gate, high, input_net)
        poly_bar(input_net, high)
    else:
        input_pad = contact(0, low, input_net)
        poly_bar(input_net, low)
    output_base = bar(cell, rules, outputs[0], outputs[-1], high, output_net) if len(outputs) > 1 else outputs[0]

    # PINS
    pin_access(cell, rules, template, input_pad, input_net, "INPUT")
    pin_access(cell, rules, template, output_base, output_net, "OUTPUT")
    return cell
