import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds")

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "npc": (95, 20),
    "rpm": (86, 20),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
    "met1_pin": (68, 16),
    "met2_pin": (69, 16),
}

# wiring
WIRE = 0.26
TRACK_PITCH = 0.5
TRUNK = 0.4

# finger rows
STRIP = 0.66
PAD = 0.335

# taps
TAP = 0.41

# res_high_po poly past the marker at each end
HEAD = 2.08

layout = None
top = None


def start(name):
    """a layout of its own for each cell, so each GDS holds one top cell"""
    global layout, top
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def centred(layer, x, y, width, height):
    rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LAYERS[layer + "_label"])).insert(db.Text(text, nm(x), nm(y)))


# contacts and vias

def spread(start, stop, size, pitch):
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [round(first + index * pitch, 3) for index in range(count)]


def diff_contacts(x, y1, y2):
    """licons and li along a source or drain strip"""
    centres = spread(y1 + 0.06, y2 - 0.06, 0.17, 0.34)
    for y in centres:
        centred("licon", x, y, 0.17, 0.17)
    low, high = centres[0] - 0.165, centres[-1] + 0.165
    if high - low < 0.37:
        low, high = (low + high) / 2 - 0.185, (low + high) / 2 + 0.185
    rect("li", x - 0.085, low, x + 0.085, high)
    return low, high


def metal_column(x, y1, y2):
    """mcons on an li strip and met1 over them"""
    for y in spread(y1 + 0.06, y2 - 0.06, 0.17, 0.36):
        centred("mcon", x, y, 0.17, 0.17)
    rect("met1", x - WIRE / 2, y1, x + WIRE / 2, y2)


def poly_contact(x, y):
    centred("licon", x, y, 0.17, 0.17)
    centred("npc", x, y, 0.37, 0.37)
    centred("li", x, y, 0.17, 0.35)
    centred("mcon", x, y, 0.17, 0.17)
    centred("met1", x, y, WIRE, 0.32)


def via1(x, y):
    centred("via1", x, y, 0.15, 0.15)
    centred("met1", x, y, WIRE, 0.32)
    centred("met2", x, y, 0.32, WIRE)


def via2(x, y):
    centred("via2", x, y, 0.2, 0.2)
    centred("met2", x, y, 0.37, 0.3)
    centred("met3", x, y, TRUNK, 0.37)


def stack(x, y):
    """met1 to met3"""
    via1(x, y)
    via2(x, y)


def stub(x, y1, y2):
    rect("met1", x - WIRE / 2, min(y1, y2) - 0.16, x + WIRE / 2, max(y1, y2) + 0.16)


def track(y, x1, x2):
    rect("met2", min(x1, x2) - 0.16, y - WIRE / 2, max(x1, x2) + 0.16, y + WIRE / 2)


def trunk(x, y1, y2):
    rect("met3", x - TRUNK / 2, min(y1, y2) - 0.185, x + TRUNK / 2, max(y1, y2) + 0.185)


def wire(y, points, trunks=(), reach=()):
    """met1 stubs from (x, y_from) to a met2 track at y, via2 onto met3 trunks, and the track carried on to reach"""
    for x, start in points:
        stub(x, start, y)
        via1(x, y)
    for x in trunks:
        via2(x, y)
    xs = [x for x, _ in points] + list(trunks) + list(reach)
    track(y, min(xs), max(xs))


# devices

class Row:
    pass


def mos_row(kind, x, y, width, length, gates, strip=STRIP, lvt=False):
    """one diffusion with a finger for each gate; x is the centre of the first strip, y the bottom edge"""
    row = Row()
    pitch = strip + length
    row.strips = [round(x + index * pitch, 3) for index in range(len(gates) + 1)]
    row.gates = [round(s + pitch / 2, 3) for s in row.strips[:-1]]
    row.nets = gates
    row.bottom, row.top, row.length = y, y + width, length
    left, right = row.strips[0] - strip / 2, row.strips[-1] + strip / 2
    row.left, row.right = left, right
    rect("diff", left, y, right, y + width)
    rect("nsdm" if kind == "n" else "psdm", left - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
    if lvt:
        rect("lvtn", left - 0.18, y - 0.18, right + 0.18, y + width + 0.18)
    for gate in row.gates:
        rect("poly", gate - length / 2, y - 0.13, gate + length / 2, y + width + 0.13)
    row.li = [diff_contacts(s, y, y + width) for s in row.strips]
    return row


def cover(layer, rows, margin=0.125):
    """one implant over neighbouring diffusions, which would otherwise leave slivers between them"""
    rect(layer, min(r.left for r in rows) - margin, min(r.bottom for r in rows) - margin,
         max(r.right for r in rows) + margin, max(r.top for r in rows) + margin)


def gate_pad(row, index, side, reach=None):
    """poly from the gate to a contact just past the diffusion edge; returns the contact centre"""
    x, length = row.gates[index], row.length
    edge = row.top if side > 0 else row.bottom
    y = reach if reach is not None else edge + side * PAD
    rect("poly", x - length / 2, edge, x + length / 2, y + side * 0.165)
    centred("poly", x, y, max(length, 0.27), 0.33)
    poly_contact(x, y)
    return x, y


def strap(row, first, last, side, contacts):
    """poly bar joining gates first..last past the diffusion edge, contacted at the x given"""
    edge = row.top if side > 0 else row.bottom
    y = edge + side * PAD
    x1 = row.gates[first] - row.length / 2
    x2 = row.gates[last] + row.length / 2
    for index in range(first, last + 1):
        rect("poly", row.gates[index] - row.length / 2, edge, row.gates[index] + row.length / 2, y)
    rect("poly", x1, y - 0.165, x2, y + 0.165)
    for x in contacts:
        poly_contact(x, y)
    return y


def strip_metal(row, index, reach=None):
    """met1 over a strip, carried on to reach"""
    x = row.strips[index]
    low, high = row.li[index]
    metal_column(x, low, high)
    if reach is not None:
        stub(x, low if reach < low else high, reach)
    return x


def strip_li(row, index, reach):
    """li from a strip to a tap rail"""
    x = row.strips[index]
    low, high = row.li[index]
    rect("li", x - 0.085, min(low, reach), x + 0.085, max(high, reach))


def tap(kind, x1, y1, x2, y2):
    """ptap (vss) or ntap (ovdd) with li and met1 along its length"""
    rect("tap", x1, y1, x2, y2)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    rect("li", x1, y1, x2, y2)
    if x2 - x1 >= y2 - y1:
        y = (y1 + y2) / 2
        for x in spread(x1 + 0.12, x2 - 0.12, 0.17, 0.34):
            centred("licon", x, y, 0.17, 0.17)
        for x in spread(x1 + 0.06, x2 - 0.06, 0.17, 0.36):
            centred("mcon", x, y, 0.17, 0.17)
        rect("met1", x1, y - 0.165, x2, y + 0.165)
    else:
        # a column starts on a rail, so its contacts keep clear of the rail's
        x = (x1 + x2) / 2
        for y in spread(y1 + 0.2, y2 - 0.12, 0.17, 0.34):
            centred("licon", x, y, 0.17, 0.17)
        for y in spread(y1 + 0.2, y2 - 0.06, 0.17, 0.36):
            centred("mcon", x, y, 0.17, 0.17)
        rect("met1", x - 0.165, y1 - TAP / 2, x + 0.165, y2)


def resistor(x, y, width, length, horizontal=False):
    """res_high_po centred on (x, y); returns the centres of its two heads

    The marker is drawn exactly l long. Magic ends the body 0.08 um inside each end of the marker,
    where the head's contact surround begins, and adds those 0.16 um back, so it extracts the netlist's l.
    """
    def box(layer, u1, v1, u2, v2):
        if horizontal:
            rect(layer, x + v1, y + u1, x + v2, y + u2)
        else:
            rect(layer, x + u1, y + v1, x + u2, y + v2)

    half, body = width / 2, length / 2
    box("poly", -half, -body - HEAD, half, body + HEAD)
    box("polyres", -half, -body, half, body)
    box("npc", -half - 0.095, -body - HEAD - 0.095, half + 0.095, body + HEAD + 0.095)
    heads = []
    for side in (-1, 1):
        near, far = side * body, side * (body + 2.0)
        box("licon", -0.095, min(near, far), 0.095, max(near, far))
        near_li, far_li = side * (body - 0.08), side * (body + HEAD)
        box("li", -half, min(near_li, far_li), half, max(near_li, far_li))
        columns = [-0.18, 0.18] if width > 0.5 else [0.0]
        along = spread(min(near, far) + 0.03, max(near, far) - 0.03, 0.17, 0.36)
        for u in columns:
            for v in along:
                box("mcon", u - 0.085, v - 0.085, u + 0.085, v + 0.085)
        reach = 0.295 if width > 0.5 else 0.125
        box("met1", -reach, min(near, far) - 0.055, reach, max(near, far) + 0.055)
        centre = side * (body + 1.0)
        heads.append((x + centre, y) if horizontal else (x, y + centre))
    return heads


def implant_over_resistors(x1, y1, x2, y2):
    rect("rpm", x1, y1, x2, y2)
    rect("psdm", x1, y1, x2, y2)


# comparator

# pair and bias rows
PAIR_STRIP = 0.5
PAIR_PITCH = PAIR_STRIP + 0.75
BIAS_PITCH = PAIR_STRIP + 1.0

# substrate tap columns and the loads outside them
TAP_X = 7.005
LOAD_INNER = 8.3
LOAD_OUTER = 9.6
EDGE = 10.145

# port tracks end on the left edge
PORT_X = -EDGE + 0.16

# nwells and the ovdd rails inside them
NWELL_X = 6.7
RAIL_X = 6.4

# series nodes that stay in the diffusion
SERIES_NODES = {"q_b_mid", "q_top", "q_mid", "evaluate_mid"}

# met3 trunks
VSS_X = TAP_X
OVDD_X = LOAD_OUTER
STROBE_X = 0.0
LATCH_X = 4.0
ENABLE_X = 4.8
BIAS_X = -4.8
BIAS_TOP_X = -5.6


def levels(base, count):
    return [round(base + TRACK_PITCH * (index + 1), 3) for index in range(count)]


def comparator():
    start("rawl_comparator")

    # bias resistors, four in series, folded under the cell
    bias_pitch = 0.95
    bias_rows = [0.375 + bias_pitch * index for index in range(4)]
    heads = [resistor(0.0, y, 0.35, 15.0, horizontal=True) for y in bias_rows]
    implant_over_resistors(-9.78, bias_rows[0] - 0.375, 9.78, bias_rows[-1] + 0.375)
    for first, second in ((0, 1), (2, 3)):
        x = heads[first][1][0]
        rect("met1", x - 0.6, bias_rows[first], x + 0.6, bias_rows[second])
    x = heads[1][0][0]
    rect("met1", x - 0.6, bias_rows[1], x + 0.6, bias_rows[2])
    bias_top_head, bias_head = heads[0][0], heads[3][0]

    # bottom substrate rail and side tap columns
    rail_y = bias_rows[-1] + 0.175 + 0.8
    tap("p", -TAP_X - 0.205, rail_y, TAP_X + 0.205, rail_y + TAP)
    rail_centre = rail_y + TAP / 2

    # bias row: dummy, tail x2, diode x2, tail x2, dummy
    bias_y = rail_y + TAP + 0.75
    bias_nets = ["vss", "bias", "bias", "bias", "bias", "bias", "bias", "vss"]
    bias_row = mos_row("n", -4 * BIAS_PITCH, bias_y, 4.0, 1.0, bias_nets, strip=PAIR_STRIP, lvt=True)
    for index in (0, 1, 3, 5, 7, 8):
        strip_li(bias_row, index, rail_centre)
    for index in (0, 7):
        x, y = gate_pad(bias_row, index, -1)
        rect("li", x - 0.085, rail_centre, x + 0.085, y)
    bias_strap = strap(bias_row, 1, 6, +1, [0.0])
    rect("li", -0.085, bias_row.li[4][1], 0.085, bias_strap)

    # channel A: bias, tail, inn, inp
    bias_level, tail_level, inn_level, inp_level = levels(bias_strap, 4)
    pair_y = inp_level + 0.6 + PAD

    # input pair: dummy A A B B B B A A dummy, tail at both ends
    pair_nets = ["dummy", "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", "dummy"]
    pair = mos_row("n", -5 * PAIR_PITCH, pair_y, 10.0, 0.75, pair_nets, strip=PAIR_STRIP, lvt=True)
    # strips: 0 tail, 1 tail, 2 pre_n, 3 tail, 4 pre_p, 5 tail, 6 pre_p, 7 tail, 8 pre_n, 9 tail, 10 tail
    strap_y = strap(pair, 1, 2, -1, [pair.strips[2]])
    strap(pair, 7, 8, -1, [pair.strips[8]])
    strap(pair, 3, 6, -1, [pair.strips[4], pair.strips[6]])
    for index in range(11):
        strip_metal(pair, index)

    # tail: pair sources, end dummies and the tail fingers of the bias row
    # Each end dummy has its gate on the tail as well as both diffusions. LVS drops a dummy only
    # when drain, gate and source share one net, and keeps one whose gate is on vss.
    tail_points = [(pair.strips[index], pair.bottom) for index in (0, 1, 3, 5, 7, 9, 10)]
    tail_points += [gate_pad(pair, index, -1) for index in (0, 9)]
    tail_points += [(strip_metal(bias_row, index), bias_row.top) for index in (2, 6)]
    wire(tail_level, tail_points)

    # inp and inn tracks of one length, from the cell's edge to the far A contact
    wire(inp_level, [(pair.strips[2], strap_y), (pair.strips[8], strap_y)], reach=[PORT_X])
    wire(inn_level, [(pair.strips[4], strap_y), (pair.strips[6], strap_y)], reach=[PORT_X, pair.strips[8]])
    label("met2", "inp", -EDGE + 0.2, inp_level)
    label("met2", "inn", -EDGE + 0.2, inn_level)
    wire(bias_level, [(0.0, bias_strap)], trunks=[BIAS_X])

    # channel B: pre_p below pre_n, both spanning the loads
    pre_p_level, pre_n_level = levels(pair.top, 2)
    latch_in_y = pre_n_level + 0.6 + PAD

    # strongarm input row: mid_a | pre_p | latch_tail | pre_n | mid_b
    latch_in = mos_row("n", -1.16, latch_in_y, 4.0, 0.5, ["pre_p", "pre_n"])
    latch_pre_p = gate_pad(latch_in, 0, -1)
    latch_pre_n = gate_pad(latch_in, 1, -1)
    for index in range(3):
        strip_metal(latch_in, index)

    # channel C: mid_a and mid_b, then the latch tail's source
    mid_level, tail_vss_level = levels(latch_in.top, 2)
    cross_y = tail_vss_level + 0.5

    # cross-coupled nfets and the latch tail between them
    side_x = 3.35
    cross_left = mos_row("n", -side_x, cross_y, 2.0, 0.5, ["latch_p"])
    cross_right = mos_row("n", side_x - 1.16, cross_y, 2.0, 0.5, ["latch_n"])
    latch_tail = mos_row("n", 0.0, cross_y, 1.0, 0.5, ["strobe"])
    cover("nsdm", [cross_left, cross_right, latch_tail])

    # cross-coupled pfets, in line with the nfets
    channel_d = cross_y + 2.0
    cross_pad_y = channel_d + PAD
    latch_p_level, latch_n_level, strobe_level = levels(cross_pad_y, 3)
    cross_p_y = strobe_level + 0.5
    cross_p_left = mos_row("p", -side_x, cross_p_y, 2.0, 0.5, ["latch_p"])
    cross_p_right = mos_row("p", side_x - 1.16, cross_p_y, 2.0, 0.5, ["latch_n"])
    for n_row, p_row in ((cross_left, cross_p_left), (cross_right, cross_p_right)):
        x = n_row.gates[0]
        rect("poly", x - 0.25, n_row.top, x + 0.25, p_row.bottom)
        centred("poly", x, cross_pad_y, 0.5, 0.33)
        poly_contact(x, cross_pad_y)
    latch_tail_pad = gate_pad(latch_tail, 0, +1, reach=cross_pad_y)

    # reset pfets: latch_n | ovdd | mid_a and mid_b | ovdd | latch_p
    reset_y = cross_p_y + 2.0 + 0.7
    reset_left = mos_row("p", -side_x, reset_y, 0.5, 0.15, ["strobe", "strobe"])
    reset_right = mos_row("p", side_x - 1.62, reset_y, 0.5, 0.15, ["strobe", "strobe"])
    reset_pads = [gate_pad(row, index, +1) for row in (reset_left, reset_right) for index in (0, 1)]

    # latch nodes run as straight columns from the nfet to the reset pfet
    for x, n_row, p_row, reset_row in ((-side_x, cross_left, cross_p_left, reset_left),
                                       (side_x, cross_right, cross_p_right, reset_right)):
        n_index = 0 if x < 0 else 1
        reset_index = 0 if x < 0 else 2
        for row, index in ((n_row, n_index), (p_row, n_index), (reset_row, reset_index)):
            low, high = row.li[index]
            for y in spread(low + 0.06, high - 0.06, 0.17, 0.36):
                centred("mcon", x, y, 0.17, 0.17)
        rect("met1", x - WIRE / 2, n_row.li[n_index][0], x + WIRE / 2, reset_row.li[reset_index][1])

    # mid nodes: input row drains, cross nfet sources and reset pfets
    mid_a_reset = strip_metal(reset_left, 2, mid_level)
    mid_b_reset = strip_metal(reset_right, 0, mid_level)
    for row, index in ((cross_left, 1), (cross_right, 0)):
        strip_metal(row, index)
    wire(mid_level, [(latch_in.strips[0], latch_in.top), (cross_left.strips[1], cross_y), (mid_a_reset, mid_level)])
    wire(mid_level, [(latch_in.strips[2], latch_in.top), (cross_right.strips[0], cross_y), (mid_b_reset, mid_level)])

    # latch tail: drain straight down onto the input row's middle strip, source to the tap column
    strip_metal(latch_tail, 0)
    rect("met1", -WIRE / 2, latch_in.li[1][1], WIRE / 2, latch_tail.li[0][0])
    strip_metal(latch_tail, 1)
    wire(tail_vss_level, [(latch_tail.strips[1], cross_y), (TAP_X, tail_vss_level)])

    # pfet sources, joined by li and carried to the rail above
    reset_top = reset_y + 0.5
    ntap_y = reset_top + PAD + 0.5 + 0.5
    for p_row, reset_row, p_index, reset_index in ((cross_p_left, reset_left, 1, 1), (cross_p_right, reset_right, 0, 1)):
        x_low, x_high = p_row.strips[p_index], reset_row.strips[reset_index]
        joint = p_row.top + 0.35
        rect("li", x_low - 0.085, p_row.li[p_index][1] - 0.1, x_low + 0.085, joint + 0.085)
        rect("li", min(x_low, x_high) - 0.085, joint - 0.085, max(x_low, x_high) + 0.085, joint + 0.085)
        rect("li", x_high - 0.085, joint - 0.085, x_high + 0.085, reset_row.li[reset_index][0] + 0.1)
        strip_metal(reset_row, reset_index, ntap_y + TAP / 2)

    # cross coupling, strobe and pre wiring
    wire(latch_p_level, [(cross_left.gates[0], cross_pad_y), (side_x, latch_p_level)], trunks=[LATCH_X])
    wire(latch_n_level, [(cross_right.gates[0], cross_pad_y), (-side_x, latch_n_level)], trunks=[-LATCH_X])
    wire(strobe_level, [latch_tail_pad], trunks=[STROBE_X])
    reset_level = levels(reset_top + PAD, 1)[0]
    wire(reset_level, reset_pads, trunks=[STROBE_X])
    # pre_p and pre_n tracks of one length, spanning both inner loads
    wire(pre_p_level, [(pair.strips[4], pair.top), (pair.strips[6], pair.top), latch_pre_p,
                       (LOAD_INNER, pre_p_level)], reach=[-LOAD_INNER])
    wire(pre_n_level, [(pair.strips[2], pair.top), (pair.strips[8], pair.top), latch_pre_n,
                       (-LOAD_INNER, pre_n_level)], reach=[LOAD_INNER])

    # nwell over the latch pfets and the first logic band
    nwell_bottom = cross_p_y - 0.18 - 0.2

    # ovdd rail between the latch and the first logic band
    tap("n", -RAIL_X, ntap_y, RAIL_X, ntap_y + TAP)
    ntap_centre = ntap_y + TAP / 2

    # first logic band, flipped: pfets on the ovdd rail, nfets under the vss rail
    band1_p = ntap_y + TAP + 0.3
    set_gates = [
        # first strip, nfet strips, pfet strips, gates, nfet width, pfet width
        (-5.96, ["out", "vss"], ["out", "ovdd"], ["q_b"], 0.5, 1.0),
        (-4.09, ["q_b", "vss", "q_b"], ["q_b", "q_b_mid", "ovdd"], ["q", "set"], 0.5, 1.0),
        (-1.41, ["set", "vss"], ["set", "ovdd"], ["latch_n"], 1.0, 0.5),
        (0.6, ["vss", "clear"], ["ovdd", "clear"], ["latch_p"], 1.0, 0.5),
        (2.47, ["vss", "q", "vss", "q"], ["ovdd", "q_top", "q_mid", "q"], ["en_b", "clear", "q_b"], 0.5, 1.0),
    ]
    band1_pad = band1_p + 1.0 + PAD
    band1_levels = levels(band1_pad, 5)
    band1_n_top = band1_levels[-1] + 0.6 + 1.0
    band1 = logic_band(set_gates, band1_p, band1_n_top, band1_pad, flipped=True)
    ptap_mid = band1_n_top + 0.3
    tap("p", -TAP_X - 0.205, ptap_mid, TAP_X + 0.205, ptap_mid + TAP)
    ptap_mid_centre = ptap_mid + TAP / 2
    band_li_to_rails(band1, ntap_centre, ptap_mid_centre)
    nwell_top = band1_p + 1.0 + 0.18 + 0.2
    rect("nwell", -NWELL_X, nwell_bottom, NWELL_X, nwell_top)

    # second logic band: nfets on the vss rail, pfets under the top ovdd rail
    band2_n = ptap_mid + TAP + 0.3
    strobe_gates = [
        (-5.87, ["bias", "vss"], ["bias_top", "ovdd"], ["en_b"], 0.5, 1.0),
        (-4.0, ["vss", "en_b"], ["ovdd", "en_b"], ["en"], 0.5, 1.0),
        (-2.13, ["evaluate", "vss", "evaluate"], ["ovdd", "evaluate_mid", "evaluate"], ["clk", "en_b"], 0.5, 2.0),
        (0.55, ["vss", "strobe_b"], ["ovdd", "strobe_b"], ["evaluate"], 0.5, 1.0),
        (2.42, ["vss", "strobe"], ["ovdd", "strobe"], ["strobe_b"], 1.5, 3.0),
    ]
    band2_pad = band2_n + 1.5 + PAD
    band2_levels = levels(band2_pad, 5)
    band2_p_top = band2_levels[-1] + 0.6 + 3.0
    band2 = logic_band(strobe_gates, band2_n, band2_p_top, band2_pad, flipped=False)
    ntap_top = band2_p_top + 0.3
    tap("n", -RAIL_X, ntap_top, RAIL_X, ntap_top + TAP)
    ntap_top_centre = ntap_top + TAP / 2
    band_li_to_rails(band2, ptap_mid_centre, ntap_top_centre)
    rect("nwell", -NWELL_X, band2_n + 1.5 + 0.34 + 0.5, NWELL_X, ntap_top + TAP + 0.18)

    # band wiring
    terminals = band_terminals(band1, band1_pad)
    wire(band1_levels[0], terminals["q_b"])
    wire(band1_levels[1], terminals["q"])
    wire(band1_levels[2], terminals["set"])
    wire(band1_levels[2], terminals["clear"])
    wire(band1_levels[3], terminals["latch_n"], trunks=[-LATCH_X])
    wire(band1_levels[3], terminals["latch_p"], trunks=[LATCH_X])
    wire(band1_levels[4], terminals["en_b"], trunks=[ENABLE_X])
    wire(band1_levels[4], terminals["out"], reach=[PORT_X])
    label("met2", "out", -EDGE + 0.2, band1_levels[4])

    terminals = band_terminals(band2, band2_pad)
    wire(band2_levels[0], terminals["en"], reach=[PORT_X])
    wire(band2_levels[0], terminals["strobe_b"])
    wire(band2_levels[1], terminals["clk"], reach=[PORT_X])
    wire(band2_levels[1], terminals["strobe"], trunks=[STROBE_X])
    wire(band2_levels[2], terminals["bias"], trunks=[BIAS_X])
    wire(band2_levels[2], terminals["evaluate"])
    wire(band2_levels[3], terminals["en_b"], trunks=[ENABLE_X])
    wire(band2_levels[4], terminals["bias_top"], trunks=[BIAS_TOP_X])
    label("met2", "en", -EDGE + 0.2, band2_levels[0])
    label("met2", "clk", -EDGE + 0.2, band2_levels[1])

    # trunks
    trunk(STROBE_X, strobe_level, band2_levels[1])
    trunk(-LATCH_X, latch_n_level, band1_levels[3])
    trunk(LATCH_X, latch_p_level, band1_levels[3])
    trunk(ENABLE_X, band1_levels[4], band2_levels[3])
    trunk(BIAS_X, bias_head[1], band2_levels[2])
    trunk(BIAS_TOP_X, bias_top_head[1], band2_levels[4])
    for head, x in ((bias_head, BIAS_X), (bias_top_head, BIAS_TOP_X)):
        via1(head[0], head[1])
        track(head[1], head[0], x)
        via2(x, head[1])

    # loads, pre_n side on the left and pre_p side mirrored on the right
    cell_top = ntap_top + TAP
    load_centre = cell_top - 38.75 / 2 - HEAD - 0.3
    ovdd_heads = {}
    for side in (-1, 1):
        inner = resistor(side * LOAD_INNER, load_centre, 0.69, 38.75)
        outer = resistor(side * LOAD_OUTER, load_centre, 0.69, 38.75)
        implant_over_resistors(side * (LOAD_INNER - 0.545), load_centre - 38.75 / 2 - HEAD - 0.2,
                               side * (LOAD_OUTER + 0.545), load_centre + 38.75 / 2 + HEAD + 0.2)
        ovdd_heads[side] = outer[0]
        # top heads joined (load_n, load_p)
        rect("met1", side * LOAD_INNER, inner[1][1] - 0.5, side * LOAD_OUTER, inner[1][1] + 0.5)
        # bottom inner head up to the pre track
        x, y = inner[0]
        level = pre_n_level if side < 0 else pre_p_level
        rect("met1", x - WIRE / 2, y, x + WIRE / 2, level + 0.16)
        # bottom outer head to ovdd
        stack(*outer[0])

    # power trunks and rail taps
    for side in (-1, 1):
        tap("p", side * TAP_X - 0.205, rail_y + TAP, side * TAP_X + 0.205, nwell_bottom - 0.6)
        trunk(side * VSS_X, rail_centre, ptap_mid_centre)
        stack(side * VSS_X, rail_centre)
        stack(side * VSS_X, nwell_bottom - 1.0)
        stack(side * VSS_X, ptap_mid_centre)
        trunk(side * OVDD_X, ovdd_heads[side][1], ntap_top_centre)
        for y in (ntap_centre, ntap_top_centre):
            via1(side * (RAIL_X - 0.2), y)
            track(y, side * (RAIL_X - 0.2), side * OVDD_X)
            via2(side * OVDD_X, y)
    label("met3", "vss", -VSS_X, rail_centre + 1.0)
    label("met3", "ovdd", -OVDD_X, ntap_top_centre - 1.0)
    return top


def logic_band(gates, near, far, pad_y, flipped):
    """CMOS gates between two rails; near and far are the outer edges of the lower and upper rows"""
    band = []
    for x, n_nets, p_nets, gate_nets, n_width, p_width in gates:
        if flipped:
            p_row = mos_row("p", x, near, p_width, 0.15, gate_nets)
            n_row = mos_row("n", x, far - n_width, n_width, 0.15, gate_nets)
            low_row, high_row = p_row, n_row
        else:
            n_row = mos_row("n", x, near, n_width, 0.15, gate_nets)
            p_row = mos_row("p", x, far - p_width, p_width, 0.15, gate_nets)
            low_row, high_row = n_row, p_row
        for gate in low_row.gates:
            rect("poly", gate - 0.075, low_row.top, gate + 0.075, high_row.bottom)
            centred("poly", gate, pad_y, 0.27, 0.33)
            poly_contact(gate, pad_y)
        band.append((n_row, n_nets, p_row, p_nets, flipped))
    cover("nsdm", [n_row for n_row, *_ in band])
    cover("psdm", [p_row for _, _, p_row, *_ in band])
    return band


def band_li_to_rails(band, low_rail, high_rail):
    for n_row, n_nets, p_row, p_nets, flipped in band:
        for row, nets, rail in ((n_row, n_nets, "vss"), (p_row, p_nets, "ovdd")):
            for index, net in enumerate(nets):
                if net == rail:
                    row_is_low = (row is p_row) == flipped
                    strip_li(row, index, low_rail if row_is_low else high_rail)


def band_terminals(band, pad_y):
    """stub starting points of every routed net in a band: channel-side strip edges and gate contacts"""
    terminals = {}
    for n_row, n_nets, p_row, p_nets, flipped in band:
        for row, nets in ((n_row, n_nets), (p_row, p_nets)):
            row_is_low = (row is p_row) == flipped
            for index, net in enumerate(nets):
                if net in ("vss", "ovdd") or net in SERIES_NODES:
                    continue
                strip_metal(row, index)
                terminals.setdefault(net, []).append((row.strips[index], row.top if row_is_low else row.bottom))
        for x, net in zip(n_row.gates, n_row.nets):
            terminals.setdefault(net, []).append((x, pad_y))
    return terminals


# ladder

# res_high_po units
RES_WIDTH = 5.73
RES_LENGTH = 60.0
RES_HEAD = 2.08
RES_PITCH = 6.73
RES_UNITS = 10

# met2 tracks across the head pads
LINK_WIDTH = 0.8
LINK_PITCH = 1.2
BOTTOM_TRACKS = 4
TOP_TRACKS = 3

# finger rows
SWITCH_PITCH = 0.48
SWITCH_STRIP = 0.33
SWITCH_GATE = 0.15

# device row below the resistors
DEVICE_Y = -13.63
XTOP_X = 0.5
INVERTER_P_X = 10.0
INVERTER_N_X = 11.6
XBOTTOM_X = 61.0


def cuts(layer, x1, y1, x2, y2, size, space):
    # as many cuts as fit, centred on the grid
    pitch = nm(size + space)
    columns = max(1, (nm(x2 - x1) - nm(size)) // pitch + 1)
    rows = max(1, (nm(y2 - y1) - nm(size)) // pitch + 1)
    left = nm(x1) + (nm(x2 - x1) - (columns - 1) * pitch - nm(size)) // 10 * 5
    bottom = nm(y1) + (nm(y2 - y1) - (rows - 1) * pitch - nm(size)) // 10 * 5
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x, y, x + nm(size), y + nm(size)))


def via_block(x1, y1, x2, y2):
    rect("met1", x1, y1, x2, y2)
    rect("met2", x1, y1, x2, y2)
    cuts("via1", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, 0.15, 0.17)


def pin(text, layer, x1, y1, x2, y2):
    rect(layer + "_pin", x1, y1, x2, y2)
    position = db.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2))
    top.shapes(layout.layer(*LAYERS[layer + "_label"])).insert(db.Text(text, position))


def tap_block(x1, y1, x2, y2, implant):
    rect("tap", x1, y1, x2, y2)
    rect(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if x2 - x1 > y2 - y1:
        rect("li", x1 + 0.04, y1 + 0.12, x2 - 0.04, y2 - 0.12)
    else:
        rect("li", x1 + 0.12, y1 + 0.04, x2 - 0.12, y2 - 0.04)
    cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    cuts("mcon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.19)
    rect("met1", x1, y1, x2, y2)


def unit_resistor(x, bottom_pad, top_pad):
    # The marker is drawn at the full l. Magic takes the body as the marker less
    # 0.08 um at each head and adds 0.16 um back, so it extracts the marker's length.
    right = x + RES_WIDTH
    rect("poly", x, -RES_HEAD, right, RES_LENGTH + RES_HEAD)
    rect("polyres", x, 0, right, RES_LENGTH)
    rect("npc", x - 0.095, -RES_HEAD - 0.095, right + 0.095, RES_LENGTH + RES_HEAD + 0.095)

    # heads, eight contact slots each
    for edge, outward in ((0.0, -1), (RES_LENGTH, 1)):
        end = edge + outward * RES_HEAD
        for slot in range(8):
            left = x + 0.285 + slot * 0.71
            rect("licon", left, min(edge, edge + outward * 2.0), left + 0.19, max(edge, edge + outward * 2.0))
        rect("li", x, min(end, edge - outward * 0.08), right, max(end, edge - outward * 0.08))
        cuts("mcon", x + 0.08, min(end, edge) + 0.095, right - 0.08, max(end, edge) - 0.095, 0.17, 0.19)

    # head pads, long enough to reach every track
    rect("met1", x + 0.02, bottom_pad, right - 0.02, 0.025)
    rect("met1", x + 0.02, RES_LENGTH - 0.025, right - 0.02, top_pad)


def switch_row(x, y, fingers, width, kind, rail, drain_centre=None):
    # Sources (even strips) run down to the rail, drains are joined by a met2 bar,
    # gates by a poly bar above the diffusion. Returns the gate and drain bars.
    length = fingers * SWITCH_PITCH + SWITCH_STRIP
    diff_top = y + width
    rect("diff", x, y, x + length, diff_top)
    rect("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.175, x + length + 0.125, diff_top + 0.125)

    # gates
    gate_left = x + SWITCH_STRIP
    gate_right = x + SWITCH_STRIP + (fingers - 1) * SWITCH_PITCH + SWITCH_GATE
    centre = (gate_left + gate_right) / 2
    for finger in range(fingers):
        left = gate_left + finger * SWITCH_PITCH
        rect("poly", left, y - 0.13, left + SWITCH_GATE, diff_top + 0.53)
        contact = left + SWITCH_GATE / 2 - 0.085
        rect("licon", contact, diff_top + 0.28, contact + 0.17, diff_top + 0.45)
    rect("poly", gate_left - 0.1, diff_top + 0.2, gate_right + 0.1, diff_top + 0.53)
    rect("npc", gate_left - 0.11, diff_top + 0.18, gate_right + 0.11, diff_top + 0.55)
    rect("li", gate_left - 0.11, diff_top + 0.28, gate_right + 0.11, diff_top + 0.45)
    cuts("mcon", gate_left - 0.11, diff_top + 0.28, gate_right + 0.11, diff_top + 0.45, 0.17, 0.19)
    gate_bar = (min(gate_left - 0.1, centre - 0.3), diff_top + 0.2, max(gate_right + 0.1, centre + 0.3), diff_top + 0.53)
    rect("met1", *gate_bar)

    # sources and drains
    if drain_centre is None:
        drain_centre = y + width / 2
    for strip in range(fingers + 1):
        centre = x + strip * SWITCH_PITCH + SWITCH_STRIP / 2
        rect("li", centre - 0.085, y + 0.02, centre + 0.085, diff_top - 0.02)
        cuts("licon", centre - 0.085, y + 0.1, centre + 0.085, diff_top - 0.1, 0.17, 0.17)
        count = int((width - 0.29) // 0.36) + 1
        first = y + (width - (count - 1) * 0.36 - 0.17) / 2
        for row in range(count):
            rect("mcon", centre - 0.085, first + row * 0.36, centre + 0.085, first + row * 0.36 + 0.17)
        strip_top = first + (count - 1) * 0.36 + 0.23
        if strip % 2 == 0:
            rect("met1", centre - 0.13, rail, centre + 0.13, strip_top)
        else:
            rect("met1", centre - 0.13, first - 0.06, centre + 0.13, strip_top)
            cuts("via1", centre - 0.075, drain_centre - 0.215, centre + 0.075, drain_centre + 0.215, 0.15, 0.17)
    last_drain = fingers if fingers % 2 else fingers - 1
    drain_bar = (x + SWITCH_PITCH, drain_centre - 0.3, x + last_drain * SWITCH_PITCH + SWITCH_STRIP, drain_centre + 0.3)
    rect("met2", *drain_bar)
    return gate_bar, drain_bar


def link_track(side, number):
    if side == "bottom":
        high = -0.2 - number * LINK_PITCH
        return high - LINK_WIDTH, high
    low = RES_LENGTH + 0.2 + number * LINK_PITCH
    return low, low + LINK_WIDTH


def head_pad(unit):
    left = unit * RES_PITCH
    return left + 0.02, left + RES_WIDTH - 0.02


def link(side, number, units, left=None, right=None):
    # met2 track with a via array on each unit's head pad
    low, high = link_track(side, number)
    left = head_pad(min(units))[0] if left is None else left
    right = head_pad(max(units))[1] if right is None else right
    rect("met2", left, low, right, high)
    for unit in units:
        via_block(head_pad(unit)[0], low, head_pad(unit)[1], high)
    return left, low, right, high


def ladder():
    start("rawl_ladder")

    # resistor row: dummy, upper_1, lower_1, upper_2, ..., lower_4, dummy
    row_right = (RES_UNITS - 1) * RES_PITCH + RES_WIDTH
    bottom_pad = link_track("bottom", BOTTOM_TRACKS - 1)[0]
    top_pad = link_track("top", TOP_TRACKS - 1)[1]
    for unit in range(RES_UNITS):
        unit_resistor(unit * RES_PITCH, bottom_pad, top_pad)
    rect("rpm", -0.2, -RES_HEAD - 0.2, row_right + 0.2, RES_LENGTH + RES_HEAD + 0.2)
    rect("psdm", -1.325, -RES_HEAD - 0.2, row_right + 1.325, RES_LENGTH + RES_HEAD + 0.2)

    # series links, each half with one link on either top track
    link("top", 1, [1, 3])
    link("top", 1, [6, 8])
    link("top", 2, [2, 4])
    link("top", 2, [5, 7])
    link("bottom", 1, [3, 5])
    link("bottom", 2, [4, 6])
    vref = link("bottom", 3, [2, 7])

    # switches and enable inverter
    rail = (DEVICE_Y - 0.71, DEVICE_Y - 0.2)
    xtop_gate, xtop_drain = switch_row(XTOP_X, DEVICE_Y, 16, 8.0, "p", rail[0])
    inverter_p_gate, inverter_p_drain = switch_row(INVERTER_P_X, DEVICE_Y, 1, 2.0, "p", rail[0], DEVICE_Y + 0.5)
    inverter_n_gate, inverter_n_drain = switch_row(INVERTER_N_X, DEVICE_Y, 1, 1.0, "n", rail[0], DEVICE_Y + 0.5)
    xbottom_gate, xbottom_drain = switch_row(XBOTTOM_X, DEVICE_Y, 8, 4.0, "n", rail[0])
    xtop_right = XTOP_X + 16 * SWITCH_PITCH + SWITCH_STRIP
    inverter_p_right = INVERTER_P_X + SWITCH_PITCH + SWITCH_STRIP

    # nwell, ovdd rail and its tap
    nwell_right = inverter_p_right + 0.18
    rect("nwell", XTOP_X - 0.18, rail[0] - 0.18, nwell_right, DEVICE_Y + 8.18)
    tap_block(XTOP_X, rail[0], inverter_p_right, DEVICE_Y - 0.3, "nsdm")
    rect("met1", XTOP_X, rail[0], inverter_p_right + 0.09, rail[1])

    # psdm filled between the inverter pfet and the substrate tap, to avoid a notch
    rect("psdm", inverter_p_right + 0.125, rail[0] - 0.125, INVERTER_N_X - 0.2, DEVICE_Y + 2.125)

    # vss rail and substrate taps
    tap_block(nwell_right + 0.13, rail[0], row_right + 1.2, DEVICE_Y - 0.3, "psdm")
    rect("met1", nwell_right + 0.13, rail[0], row_right + 1.3, rail[1])
    tap_block(-1.2, link_track("bottom", 0)[0], -0.79, link_track("top", 0)[1], "psdm")
    tap_block(row_right + 0.79, DEVICE_Y - 0.3, row_right + 1.2, link_track("top", 0)[1], "psdm")
    rect("li", row_right + 0.91, rail[0] + 0.12, row_right + 1.08, DEVICE_Y - 0.2)

    # vss straps and tracks, dummies
    via_block(-1.2, link_track("bottom", 0)[0], -0.79, link_track("top", 0)[1])
    rect("met2", -1.3, link_track("bottom", 0)[0], -0.69, link_track("top", 0)[1])
    via_block(row_right + 0.79, rail[0], row_right + 1.2, link_track("top", 0)[1])
    rect("met2", row_right + 0.69, rail[0], row_right + 1.3, link_track("top", 0)[1])
    link("bottom", 0, [0, 9], left=-1.3, right=row_right + 1.3)
    link("top", 0, [0, 9], left=-1.3, right=row_right + 1.3)

    # top and bottom of the divider
    high = link_track("bottom", 3)[1]
    link("bottom", 3, [1], left=xtop_drain[0])
    rect("met2", xtop_drain[0], xtop_drain[1], xtop_drain[0] + 0.6, high)
    link("bottom", 3, [8], right=xbottom_drain[2])
    rect("met2", xbottom_drain[2] - 0.6, xbottom_drain[1], xbottom_drain[2], high)

    # en_b
    riser = (xtop_right + INVERTER_P_X) / 2
    rect("met2", riser - 0.3, inverter_n_drain[1], inverter_n_drain[2], inverter_n_drain[3])
    rect("met2", riser - 0.3, inverter_n_drain[1], riser + 0.3, xtop_gate[3])
    rect("met1", xtop_gate[0], xtop_gate[1], riser + 0.3, xtop_gate[3])
    via_block(riser - 0.3, xtop_gate[1], riser + 0.3, xtop_gate[3])

    # en
    via_block(*inverter_p_gate)
    via_block(*inverter_n_gate)
    rect("met1", xbottom_gate[0] - 0.9, xbottom_gate[1], xbottom_gate[2], xbottom_gate[3])
    via_block(xbottom_gate[0] - 0.9, xbottom_gate[1], xbottom_gate[0] - 0.3, xbottom_gate[3])
    rect("met2", inverter_p_gate[0], inverter_p_gate[1], inverter_n_gate[2], inverter_p_gate[3])
    rect("met2", inverter_n_gate[0], inverter_n_gate[1], inverter_n_gate[2], xbottom_gate[3])
    en = (inverter_n_gate[0], xbottom_gate[1], xbottom_gate[0] - 0.3, xbottom_gate[3])
    rect("met2", *en)

    # ports
    pin("ovdd", "met1", 2.0, rail[0], 4.0, rail[1])
    pin("vss", "met1", 30.0, rail[0], 32.0, rail[1])
    pin("en", "met2", 30.0, en[1], 32.0, en[3])
    pin("vref", "met2", 32.0, vref[1], 34.0, vref[3])


def main():
    os.makedirs(OUTPUT, exist_ok=True)
    comparator()
    layout.write(os.path.join(OUTPUT, "rawl_comparator.gds"))
    ladder()
    layout.write(os.path.join(OUTPUT, "rawl_ladder.gds"))


if __name__ == "__main__":
    main()
