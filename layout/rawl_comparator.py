from primitives import (
    HEAD, PAD, TAP, TRACK_PITCH, WIRE, centred, cover, gate_pad, implant_over_resistors, label, mos_row,
    poly_contact, rect, resistor, save, spread, stack, start, strap, strip_li, strip_metal, stub, tap, track,
    trunk, via1, via2, wire)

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


if __name__ == "__main__":
    comparator()
    save()
