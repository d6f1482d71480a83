"""Transistors, contacts, via stacks and straps, sized from the technology rules at the point of use."""

from dataclasses import dataclass
from typing import NamedTuple

from .geometry import GRID, GeometryError, Rect, um


def snap_down(value):
    return value // GRID * GRID


def snap_up(value):
    return -(-value // GRID) * GRID


@dataclass(frozen=True)
class Rules:
    """The rule values the primitives use, in angstrom."""

    tech: object

    def __getattr__(self, name):
        group, key = RULES[name]
        return self.tech.rule(group, key)


RULES = {
    "licon": ("CO", "width"),
    "licon_space": ("CO", "space"),
    "licon_gate": ("CO", "POgatespace"),
    "licon_diff": ("CO", "DIFFspace"),
    "licon_pdiff": ("CO", "PDIFFspace"),
    "diff_licon": ("NDIFF", "COenclosure"),
    "diff_licon_end": ("NDIFF", "COencOpposite"),
    "tap_licon_end": ("PTAP", "COencOpposite"),
    "poly_licon": ("PO", "COenclosure"),
    "poly_licon_end": ("PO", "COencOpposite"),
    "poly_space": ("PO", "space"),
    "poly_endcap": ("PO", "endcap"),
    "poly_diff": ("PO", "DIFFspace"),
    "poly_width": ("PO", "width"),
    "diff_overhang": ("NDIFF", "POextension"),
    "diff_width": ("NDIFF", "width"),
    "diff_space": ("NDIFF", "space"),
    "li": ("M1", "width"),
    "li_space": ("M1", "space"),
    "li_licon": ("M1", "COenclosure"),
    "li_licon_end": ("M1", "COencOpposite"),
    "mcon": ("VIA1", "width"),
    "mcon_space": ("VIA1", "space"),
    "met1": ("M2", "width"),
    "met1_mcon": ("M2", "VIA1enclosure"),
    "met1_mcon_end": ("M2", "VIA1encOpposite"),
    "npc_licon": ("NPC", "COenclosure"),
}


def contact_count(length, size, space):
    """How many cuts of size and space fit in length."""
    return max(0, (length + space) // (size + space))


def contacts_along_y(cell, rules, x0, y0, y1, net=""):
    """A column of licons from x0, centred in y0..y1; returns the cuts."""
    size, space = rules.licon, rules.licon_space
    count = contact_count(y1 - y0, size, space)
    if count < 1:
        raise GeometryError(f"{cell.name}: no room for a licon between y {y0} and {y1}")
    span = count * size + (count - 1) * space
    start = snap_down(y0 + (y1 - y0 - span) // 2)
    cuts = []
    for index in range(count):
        y = start + index * (size + space)
        cuts.append(cell.add("CO", Rect(x0, y, x0 + size, y + size), net))
    return cuts


# DIFFUSION ROWS
class Region(NamedTuple):
    net: str | None                     # None for an uncontacted series node
    left: int
    right: int
    cuts: list


class Gate(NamedTuple):
    net: str
    rect: Rect                          # the gate over its diffusion


def region_widths(rules, kind, parts):
    """The width of each part of a diffusion row, gates included."""
    length = rules.tech.device("nch_hv" if kind == "NDIFF" else "pch_hv").min_length
    # An end takes licon.5a's enclosure along the row, as the cuts keep licon.5c's across it.
    end = rules.diff_licon + rules.licon + rules.licon_gate
    shared = 2 * rules.licon_gate + rules.licon
    series = max(rules.poly_space, rules.diff_overhang)
    widths = []
    for index, (what, net) in enumerate(parts):
        if what == "gate":
            widths.append(length)
        elif index in (0, len(parts) - 1):
            widths.append(end)
        else:
            widths.append(shared if net is not None else series)
    return widths


def diffusion_row(cell, rules, kind, x0, y0, y1, parts):
    """A strip of diffusion crossed by gates, left to right, centred in the cell when x0 is None.

    parts alternates source/drain regions and gates: ("sd", net, or None for an uncontacted series node) and
    ("gate", net). Returns {"gates": [Gate], "sd": [Region], "right": x}.
    """
    widths = region_widths(rules, kind, parts)
    if x0 is None:
        x0 = snap_down((cell.width - sum(widths)) // 2)
    x, gates, regions = x0, [], []
    for index, ((what, net), width) in enumerate(zip(parts, widths)):
        if what == "gate":
            gates.append(Gate(net, Rect(x, y0, x + width, y1)))
        elif net is None:
            regions.append(Region(net, x, x + width, []))
        else:
            cut_x = x + (rules.diff_licon if index == 0 else rules.licon_gate)
            cuts = contacts_along_y(cell, rules, cut_x, y0 + rules.diff_licon_end, y1 - rules.diff_licon_end, net)
            regions.append(Region(net, x, x + width, cuts))
        x += width
    cell.add(kind, Rect(x0, y0, x, y1))
    return {"gates": gates, "sd": regions, "right": x}


def poly_gate(cell, rules, bottom, top, net=""):
    """A poly column from the bottom gate to the top gate, past each by the endcap. Where the two gates do not line
    up, each keeps its own column over its diffusion and the poly between the rows spans both."""
    endcap = rules.poly_endcap
    if (bottom.x0, bottom.x1) == (top.x0, top.x1):
        return cell.add("PO", Rect(bottom.x0, bottom.y0 - endcap, top.x1, top.y1 + endcap), net)
    cell.add("PO", Rect(bottom.x0, bottom.y0 - endcap, bottom.x1, bottom.y1 + endcap), net)
    cell.add("PO", Rect(top.x0, top.y0 - endcap, top.x1, top.y1 + endcap), net)
    return cell.add("PO", Rect(min(bottom.x0, top.x0), bottom.y1 + endcap, max(bottom.x1, top.x1), top.y0 - endcap), net)


def device_rows(cell, rules, template, wn, wp, n_parts, p_parts):
    """An n row from the bottom of the n band and a p row down from the top of the p band, wn and wp um wide, with a
    poly column through each pair of gates; the rows are diffusion_row's."""
    n_bottom, _ = template.n_band()
    _, p_top = template.p_band()
    n_row = diffusion_row(cell, rules, "NDIFF", None, n_bottom, n_bottom + um(wn), n_parts)
    p_row = diffusion_row(cell, rules, "PDIFF", None, p_top - um(wp), p_top, p_parts)
    for n_gate, p_gate in zip(n_row["gates"], p_row["gates"]):
        poly_gate(cell, rules, n_gate.rect, p_gate.rect, p_gate.net)
    return n_row, p_row


def poly_contact(cell, rules, x, y, net=""):
    """A licon on poly centred at (x, y), with its poly pad, li cover and NPC; returns the li rect."""
    size = rules.licon
    cut = cell.add("CO", Rect.centred(x, y, size, size), net)
    cell.add("PO", cut.grown(rules.poly_licon, rules.poly_licon_end), net)
    cell.add("NPC", cut.grown(rules.npc_licon))
    return cell.add("M1", cut.grown(rules.li_licon, rules.li_licon_end), net)


def mcon_room(rules, x, y):
    """The square an mcon at a track crossing (x, y) would take."""
    return Rect.centred(x, y, rules.mcon, rules.mcon)


def lanes(rules, n_top, p_bottom):
    """Centre heights of a licon on poly just above the n diffusion and just below the p diffusion."""
    half = rules.licon // 2
    return n_top + rules.licon_diff + half, p_bottom - rules.licon_pdiff - half


def nearest_tracks(template, y, count=2):
    """The count usable met1 tracks nearest y, bottom first."""
    return sorted(sorted(template.usable_tracks_y(), key=lambda track: abs(track - y))[:count])


def gate_pad(cell, rules, gate, y, net, *rooms):
    """A poly contact on the middle of a gate column at height y, its li stretched over the mcon rooms given."""
    pad = poly_contact(cell, rules, (gate.x0 + gate.x1) // 2, y, net)
    if not rooms:
        return pad
    for room in rooms:
        pad = pad.union_box(room)
    return cell.add("M1", pad, net)


def mcon(cell, rules, x, y, net=""):
    """An mcon centred at (x, y) with its met1 cover; the li under it is the caller's."""
    size = rules.mcon
    cut = cell.add("VIA1", Rect.centred(x, y, size, size), net)
    cell.add("M2", cut.grown(rules.met1_mcon_end, rules.met1_mcon), net)
    return cut


def strap_over(cell, rules, cuts, x0=None, x1=None, y0=None, y1=None, net="", sideways=False):
    """li over a column of licons, stretched to the given edges.

    The li reaches past the ends of the column by its one-direction enclosure, or past its sides when sideways is set,
    which keeps the strap's ends flush with the end cuts.
    """
    box = cuts[0]
    for cut in cuts[1:]:
        box = box.union_box(cut)
    box = box.grown(rules.li_licon_end, rules.li_licon) if sideways else box.grown(rules.li_licon, rules.li_licon_end)
    box = Rect(box.x0 if x0 is None else min(box.x0, x0), box.y0 if y0 is None else min(box.y0, y0),
               box.x1 if x1 is None else max(box.x1, x1), box.y1 if y1 is None else max(box.y1, y1))
    return cell.add("M1", box, net)


def gap(first, second):
    """The Euclidean distance between two rectangles, 0 where they touch or overlap."""
    dx = max(first.x0 - second.x1, second.x0 - first.x1, 0)
    dy = max(first.y0 - second.y1, second.y0 - first.y1, 0)
    return (dx * dx + dy * dy) ** 0.5


def pin_access(cell, rules, template, base, net, direction="INPUT"):
    """Make a pin of base that holds two track crossings: base itself when it does, or else a tab of li, the least box
    over a slice of base and the mcon rooms of two neighbouring crossings that keeps one li space from every li shape
    of another net and the li keepout from the side edges. Returns the pin's rectangle."""
    others = [shape.rect for shape in cell.shapes if shape.layer == "M1" and shape.net and shape.net != net]
    columns = [template.track_x(column) for column in range(round(cell.width / template.a("tracks", "vertical_pitch")))]
    tracks = template.usable_tracks_y()
    rooms = {(x, y): mcon_room(rules, x, y) for x in columns for y in tracks}
    if sum(base.contains(room) for room in rooms.values()) >= 2:
        cell.pin(net, "M1", base, direction)
        return base

    # NEIGHBOURING PAIRS
    pairs = [(rooms[x, y], rooms[x, above]) for x in columns for y, above in zip(tracks, tracks[1:])]
    pairs += [(rooms[x, y], rooms[right, y]) for y in tracks for x, right in zip(columns, columns[1:])]
    edge = template.a("keepout", "li")
    tabs = []
    for first, second in pairs:
        both = first.union_box(second)
        overlap_y0 = max(base.y0, min(both.y0, base.y1 - rules.li))
        overlap_y1 = min(base.y1, max(both.y1, base.y0 + rules.li))
        tab = both.union_box(Rect(base.x0, overlap_y0, base.x1, overlap_y1))
        if tab.x0 < edge or tab.x1 > cell.width - edge:
            continue
        if all(gap(tab, other) >= rules.li_space for other in others):
            tabs.append(tab)
    if not tabs:
        raise ValueError(f"{cell.name}: no two track crossings for pin {net} near {base}")
    tab = min(tabs, key=lambda box: (box.area, box.y0, box.x0))
    cell.add("M1", tab, net)
    cell.pin(net, "M1", tab, direction)
    return tab


def column_slots(rules, n_regions, p_regions, steps=None):
    """The width of each slot between and around the gate columns of two rows drawn together, the wider of what the
    n and the p row need there. A region is a net (contacted), None (an uncontacted series node) or a pair of nets,
    a break in the diffusion between the left net's piece and the right net's. A slot marked in steps lies between
    gates of two widths, and is wide enough for the wider part to keep the poly spacing to diffusion from the narrower
    gate and still reach the least extension past its own."""
    end = rules.diff_licon + rules.licon + rules.licon_gate
    shared = 2 * rules.licon_gate + rules.licon
    series = max(rules.poly_space, rules.diff_overhang)
    split = 2 * end + rules.diff_space
    step = rules.poly_diff + rules.diff_overhang
    last = len(n_regions) - 1

    def need(index, region):
        if isinstance(region, tuple):
            return split
        if region is None:
            if index in (0, last):
                raise GeometryError("a row cannot end in an uncontacted series node")
            return series
        return end if index in (0, last) else shared

    if len(p_regions) != len(n_regions):
        raise GeometryError(f"{len(n_regions)} n regions against {len(p_regions)} p regions")
    steps = steps or [False] * len(n_regions)
    return [max(need(index, n), need(index, p), step if steps[index] else 0)
            for index, (n, p) in enumerate(zip(n_regions, p_regions))]


def split_gate(cell, rules, n_gate, p_gate, n_net, p_net):
    """A gate column whose n and p gates carry different nets: the poly is cut between the rows, and each part ends in
    a contact on its own lane, the n gate's above the n diffusion and the p gate's below the p diffusion. Returns the
    two li pads, n first."""
    if (n_gate.x0, n_gate.x1) != (p_gate.x0, p_gate.x1):
        raise GeometryError(f"{cell.name}: split gates {n_net} and {p_net} do not line up")
    low, high = lanes(rules, n_gate.y1, p_gate.y0)
    middle = (n_gate.x0 + n_gate.x1) // 2
    reach = rules.licon // 2 + rules.poly_licon_end
    if (high - reach) - (low + reach) < rules.poly_space:
        raise GeometryError(f"{cell.name}: no room between the rows for the contacts of split gates {n_net} and {p_net}")
    cell.add("PO", Rect(n_gate.x0, n_gate.y0 - rules.poly_endcap, n_gate.x1, low + reach), n_net)
    cell.add("PO", Rect(p_gate.x0, high - reach, p_gate.x1, p_gate.y1 + rules.poly_endcap), p_net)
    return poly_contact(cell, rules, middle, low, n_net), poly_contact(cell, rules, middle, high, p_net)


def device_columns(cell, rules, template, columns, n_regions, p_regions, n_widths, p_widths, x0=None):
    """An n row from the bottom of the n band and a p row down from the top of the p band, drawn column by column.

    columns holds the (n, p) gate nets of each column; a column whose two nets differ gets split_gate's poly, the
    others one poly column. The regions, one more than the columns, are column_slots's, and the widths are each
    column's device widths in um. Where two neighbouring gates differ in width, their region is as wide as the
    narrower gate, with its contacts, and widens to the wider gate's width past the poly spacing to diffusion.
    Returns the n and p rows as {"gates": [(net, Rect)], "sd": [[(net, left, right, cuts)] for each slot],
    "pads": {column: (n pad, p pad)} for the split columns}.
    """
    length = rules.tech.device("nch_hv").min_length
    end = rules.diff_licon + rules.licon + rules.licon_gate
    if len(n_regions) != len(columns) + 1 or len(n_widths) != len(columns) or len(p_widths) != len(columns):
        raise GeometryError(f"{cell.name}: {len(columns)} columns need one more region each side and a width each")

    def stepped(regions, widths, slot):
        return 0 < slot < len(columns) and not isinstance(regions[slot], tuple) and widths[slot - 1] != widths[slot]

    steps = [stepped(n_regions, n_widths, slot) or stepped(p_regions, p_widths, slot) for slot in range(len(n_regions))]
    slots = column_slots(rules, n_regions, p_regions, steps)
    if x0 is None:
        x0 = snap_down((cell.width - sum(slots) - length * len(columns)) // 2)
    positions, x = [], x0
    for slot in slots[:-1]:
        positions.append(x + slot)
        x += slot + length
    n_bottom, _ = template.n_band()
    _, p_top = template.p_band()

    rows = []
    for kind, regions, widths, index in (("NDIFF", n_regions, n_widths, 0), ("PDIFF", p_regions, p_widths, 1)):
        spans = [(n_bottom, n_bottom + um(width)) if index == 0 else (p_top - um(width), p_top) for width in widths]
        gates = [(pair[index], Rect(left, y0, left + length, y1)) for pair, left, (y0, y1) in zip(columns, positions, spans)]
        for _, gate in gates:
            cell.add(kind, gate)
        sd = []
        for slot, region in enumerate(regions):
            left = x0 if slot == 0 else positions[slot - 1] + length
            right = left + slots[slot]
            before = spans[slot - 1] if slot > 0 else None
            after = spans[slot] if slot < len(columns) else None
            if isinstance(region, tuple):
                pieces = [(region[0], left, left + end, left + rules.licon_gate, before),
                          (region[1], right - end, right, right - end + rules.diff_licon, after)]
            else:
                cut_x = None if region is None else left + (rules.diff_licon if slot == 0 else rules.licon_gate)
                pieces = [(region, left, right, cut_x, None)]
            found = []
            for net, piece_left, piece_right, cut_x, span in pieces:
                near = [item for item in (before, after) if item] if span is None else [span]
                common = (max(y0 for y0, _ in near), min(y1 for _, y1 in near))
                cell.add(kind, Rect(piece_left, common[0], piece_right, common[1]))

                # WIDTH STEP, the wider part kept clear of the narrower gate's poly
                if span is None and len(near) == 2 and before != after:
                    if before[1] - before[0] > after[1] - after[0]:
                        cell.add(kind, Rect(piece_left, before[0], piece_right - rules.poly_diff, before[1]))
                    else:
                        cell.add(kind, Rect(piece_left + rules.poly_diff, after[0], piece_right, after[1]))
                cuts = [] if cut_x is None else contacts_along_y(cell, rules, cut_x, common[0] + rules.diff_licon_end,
                                                                 common[1] - rules.diff_licon_end, net)
                found.append((net, piece_left, piece_right, cuts))
            sd.append(found)
        rows.append({"gates": gates, "sd": sd, "pads": {}})

    # POLY
    n_row, p_row = rows
    for column, ((n_net, n_gate), (p_net, p_gate)) in enumerate(zip(n_row["gates"], p_row["gates"])):
        if n_net == p_net:
            poly_gate(cell, rules, n_gate, p_gate, n_net)
        else:
            pads = split_gate(cell, rules, n_gate, p_gate, n_net, p_net)
            n_row["pads"][column], p_row["pads"][column] = pads
    return n_row, p_row


def riser(cell, rules, x, terminal, y, net):
    """li at x from a terminal's li up or down to the mcon room at height y."""
    room = mcon_room(rules, x, y)
    half = rules.li // 2
    return cell.add("M1", Rect(x - half, min(terminal.y0, room.y0), x - half + rules.li, max(terminal.y1, room.y1)), net)


def track_wire(cell, rules, net, y, terminals):
    """A met1 wire on the track at height y joining terminals, each (x, li rect): li rises from each terminal to an
    mcon at (x, y), and the met1 runs between the outermost mcons. Returns the met1 rect."""
    if len(terminals) < 2:
        raise GeometryError(f"{cell.name}: a wire of {net} needs two terminals")
    for x, terminal in terminals:
        riser(cell, rules, x, terminal, y, net)
        mcon(cell, rules, x, y, net)
    xs = [x for x, _ in terminals]
    half = rules.mcon // 2 + rules.met1_mcon_end
    return cell.add("M2", Rect(min(xs) - half, y - rules.met1 // 2, max(xs) + half, y - rules.met1 // 2 + rules.met1), net)


def column_straps(cell, rules, n_row, p_row):
    """li over the contacts of device_columns's rows: VGND's down to the bottom rail, VPWR's up to the top one, and
    each other net's one strap a region, joined across the rows where the n and p regions line up on one net.
    Returns {net: [strap]} of the signal nets."""
    straps = {}
    p_pieces = {(net, cuts[0].x0): cuts for slot in p_row["sd"] for net, _, _, cuts in slot if cuts}
    joined = set()
    for slot in n_row["sd"]:
        for net, _, _, cuts in slot:
            if not cuts:
                continue
            if net == "VGND":
                strap_over(cell, rules, cuts, y0=0, net=net)
            elif (net, cuts[0].x0) in p_pieces:
                joined.add((net, cuts[0].x0))
                straps.setdefault(net, []).append(strap_over(cell, rules, cuts + p_pieces[net, cuts[0].x0], net=net))
            else:
                straps.setdefault(net, []).append(strap_over(cell, rules, cuts, net=net))
    for (net, x), cuts in p_pieces.items():
        if net == "VPWR":
            strap_over(cell, rules, cuts, y1=cell.height, net=net)
        elif (net, x) not in joined:
            straps.setdefault(net, []).append(strap_over(cell, rules, cuts, net=net))
    return straps


def column_pads(cell, rules, n_row, p_row):
    """The gate contacts of device_columns's rows: the split columns' own and, for every other column, one on the
    lane above the n diffusion. Returns {net: [(x, li pad, kind)]}, kind "n" or "p" for a split column's halves and
    "gate" for a whole column."""
    pads = {}
    for column, ((n_net, n_gate), (p_net, p_gate)) in enumerate(zip(n_row["gates"], p_row["gates"])):
        middle = (n_gate.x0 + n_gate.x1) // 2
        if column in n_row["pads"]:
            pads.setdefault(n_net, []).append((middle, n_row["pads"][column], "n"))
            pads.setdefault(p_net, []).append((middle, p_row["pads"][column], "p"))
        else:
            low, _ = lanes(rules, n_gate.y1, p_gate.y0)
            pads.setdefault(n_net, []).append((middle, gate_pad(cell, rules, n_gate, low, n_net), "gate"))
    return pads


def column_wires(cell, rules, template, wires, straps, pads):
    """track_wire for each net of wires, {net: [(met1 track index, kinds of pad it takes)]}; each wire takes every
    strap of its net as well."""
    for net, tracks in wires.items():
        for track, kinds in tracks:
            terminals = [((strap.x0 + strap.x1) // 2, strap) for strap in straps.get(net, [])]
            terminals += [(x, pad) for x, pad, kind in pads.get(net, []) if kind in kinds]
            track_wire(cell, rules, net, template.track_y(track), terminals)
