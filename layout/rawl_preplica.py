from primitives import (
    HEAD, LEG_GAP, LEG_PAD, LEG_POLY, LEG_STRIP, PAD, TAP, TRACK_PITCH, WIRE, centred, cover, leg, mos_row, pin,
    poly_contact, rect, save, start, strip_li, strip_metal, stub, tap, track, via1, via_block)

# rows 0 and 2: the net of the legs k places left and right of the centre line
OUTER = {
    1: "gate5", 2: "gate4", 3: "gate5", 4: "gate3", 5: "gate5", 6: "gate4", 7: "gate5", 8: "gate2",
    9: "gate5", 10: "gate4", 11: "gate5", 12: "gate3", 13: "gate5", 14: "gate4", 15: "gate5", 16: "gate6",
    # the main device's 8-leg part
    17: "gate6", 18: "gate6",
}

# row 1, either side of the half pair; the LSB leg has a main leg as its mirror image
CENTRE = {1: ("gate0", "gate6"), 2: "gate1"}
CENTRE.update({k: "gate6" for k in range(3, 17)})

# gate lines in port order, which is also the order of their drivers, tracks and trunks
GATES = ["gateh", "gate6", "gate5", "gate4", "gate3", "gate2", "gate1", "gate0"]
INPUTS = ["onh", "on6", "on5", "on4", "on3", "on2", "on1", "on0"]

# islands: polys of neighbouring islands 0.85 um apart, the two halves of the half pair at the diffusion space
ISLAND_GAP = 0.85 - LEG_STRIP
HALF_GAP = 0.27

# source and out bands either side of the polys' middle, and the spines beside the array
BAND_GAP = 0.5
SPINE = 2.5

# polys' far end to the next row's body tap, clear of poly.9 and of rpm.6 at an ntap's n+
POLY_TAP = 0.55

# side tap columns and gate trunks
TAP_GAP = 0.45
TRUNK_GAP = 0.5

# gate drivers: both devices on one strip pitch, so that their gates and drains line up
NFET = ("n", 0.42, 0.15)
PFET = ("p", 0.84, 0.5)
DRIVER_STRIP = 1.16
DRIVER_PITCH = 2.8
PORT_Y = -0.6


def islands(nets, half, length):
    """islands of a row, left to right, as (source strip x, sides, gate nets left to right, role)

    nets gives each k its net, or a (left, right) pair where the two sides differ. Legs pair up outward
    from the centre; where a side holds an odd count, its k = 1 leg shares one source strip on the centre
    line with the other side's. A dummy leg stands alone at each end.
    """
    pitch = LEG_STRIP + length
    pair = 2 * pitch + LEG_STRIP
    single = pitch + LEG_STRIP
    sides = {side: [net[side > 0] if isinstance(net, tuple) else net for _, net in sorted(nets.items())]
             for side in (-1, 1)}
    result = []
    if half:
        edge = HALF_GAP / 2 + single
        result += [(-HALF_GAP / 2 - LEG_STRIP / 2, (-1,), ["gateh"], "upper"),
                   (HALF_GAP / 2 + LEG_STRIP / 2, (1,), ["gateh"], "lower")]
    elif len(nets) % 2:
        edge = pair / 2
        result.append((0.0, (-1, 1), [sides[-1][0], sides[1][0]], "legs"))
        sides = {side: legs[1:] for side, legs in sides.items()}
    else:
        edge = -ISLAND_GAP / 2
    for side, legs in sides.items():
        start = edge + ISLAND_GAP
        for index in range(0, len(legs), 2):
            inner, outer = legs[index:index + 2]
            result.append((side * (start + pitch + LEG_STRIP / 2), (-1, 1), [inner, outer][::side], "legs"))
            start += pair + ISLAND_GAP
        result.append((side * (start + LEG_STRIP / 2 + pitch), (-side,), [], "dummy"))
    return sorted(result)


def drivers(chains, flipped, left, right):
    """inverter chains side by side between two tap rails; returns the rails and each chain's input and output"""
    lower, upper = (PFET, NFET) if flipped else (NFET, PFET)
    bottom_kind, top_kind = ("n", "p") if flipped else ("p", "n")
    tap(bottom_kind, left, 0.0, right, TAP)
    lower_y = TAP + 0.4
    pad_y = lower_y + lower[1] + PAD
    upper_y = pad_y + PAD
    top_y = upper_y + upper[1] + 0.4
    tap(top_kind, left, top_y, right, top_y + TAP)

    lows, highs, ends = [], [], []
    stage = 0
    for chain in chains:
        gate_x = []
        for net_in in chain[:-1]:
            x = stage * DRIVER_PITCH
            stage += 1
            low = mos_row(lower[0], x, lower_y, lower[1], lower[2], [net_in], strip=DRIVER_STRIP - lower[2])
            high = mos_row(upper[0], x, upper_y, upper[1], upper[2], [net_in], strip=DRIVER_STRIP - upper[2])
            lows.append(low)
            highs.append(high)

            # one gate contact between the two devices
            gate = low.gates[0]
            rect("poly", gate - lower[2] / 2, low.top, gate + lower[2] / 2, pad_y)
            rect("poly", gate - upper[2] / 2, pad_y, gate + upper[2] / 2, high.bottom)
            centred("poly", gate, pad_y, max(0.27, lower[2], upper[2]), 0.33)
            poly_contact(gate, pad_y)
            gate_x.append(gate)

            # sources on the rails, drains joined
            strip_li(low, 0, TAP / 2)
            strip_li(high, 0, top_y + TAP / 2)
            drain = strip_metal(low, 1)
            strip_metal(high, 1)
            rect("met1", drain - WIRE / 2, low.li[1][0], drain + WIRE / 2, high.li[1][1])

        # each stage drives the next one's gate
        for index in range(1, len(gate_x)):
            previous_drain = gate_x[index - 1] + DRIVER_STRIP / 2
            rect("met1", previous_drain - WIRE / 2, pad_y - 0.16, gate_x[index] + WIRE / 2, pad_y + 0.16)
        ends.append((gate_x[0], gate_x[-1] + DRIVER_STRIP / 2))

    lower_implant, upper_implant = ("psdm", "nsdm") if flipped else ("nsdm", "psdm")
    rect(lower_implant, lows[0].left - 0.125, lower_y - 0.125, lows[-1].right + 0.125, lower_y + lower[1] + 0.125)
    rect(upper_implant, highs[0].left - 0.125, upper_y - 0.125, highs[-1].right + 0.125, upper_y + upper[1] + 0.125)
    return {"pad": pad_y, "bottom": TAP / 2, "top_edge": top_y + TAP, "upper": upper_y,
            "lower_top": lower_y + lower[1], "ends": ends}


def replica(kind, width, length, poly_length, chains, outer, centre):
    """leg array, gate drivers, straps and ports of a replica cell"""
    source, other = ("ovdd", "vss") if kind == "p" else ("vss", "ovdd")
    body_kind = "n" if kind == "p" else "p"
    plan = [islands(outer, False, length), islands(centre, True, length), islands(outer, False, length)]
    pitch = LEG_STRIP + length

    # x plan: trunks, tap column, array, tap column, source spine
    shift = 0.5 - min(island[0] for row in plan for island in row) + pitch + LEG_STRIP / 2
    plan = [[(x + shift, *rest) for x, *rest in row] for row in plan]
    left_edge = min(island[0] for row in plan for island in row) - pitch - LEG_STRIP / 2
    right_edge = max(island[0] for row in plan for island in row) + pitch + LEG_STRIP / 2
    tap_left = (left_edge - TAP_GAP - TAP, left_edge - TAP_GAP)
    tap_right = (right_edge + TAP_GAP, right_edge + TAP_GAP + TAP)
    trunk_x = {net: tap_left[0] - TRUNK_GAP - TRACK_PITCH * index for index, net in enumerate(GATES)}
    out_spine = (left_edge - BAND_GAP - SPINE, left_edge - BAND_GAP)
    source_spine = (right_edge + BAND_GAP, right_edge + BAND_GAP + SPINE)

    # gate drivers under the array
    driver = drivers(chains, kind == "n", tap_left[0], tap_right[1])
    outputs = {chain[-1]: end for chain, end in zip(chains, driver["ends"])}
    for chain, (input_x, _) in zip(chains, driver["ends"]):
        via1(input_x, driver["pad"])
        rect("met2", input_x - WIRE / 2, PORT_Y, input_x + WIRE / 2, driver["pad"] + 0.13)
        pin(chain[0], "met2", input_x - WIRE / 2, PORT_Y, input_x + WIRE / 2, PORT_Y + 0.4)

    # driver outputs to the trunks
    trunk_low = {}
    for index, net in enumerate(GATES):
        level = driver["top_edge"] + TRACK_PITCH * (index + 1)
        x = outputs[net][1]
        via1(x, driver["pad"])
        rect("met2", x - WIRE / 2, driver["pad"] - 0.13, x + WIRE / 2, level)
        via1(x, level)
        via1(trunk_x[net], level)
        track(level, trunk_x[net], x)
        trunk_low[net] = level
    channel_top = driver["top_edge"] + TRACK_PITCH * len(GATES)

    # y plan: a body tap and the gate tracks under each row's fingers, the polys above them
    tracks = [[net for net in GATES if any(net in nets for _, _, nets, _ in row)] for row in plan]
    below = LEG_PAD + TRACK_PITCH * (max(len(nets) for nets in tracks) + 1)
    above = width + LEG_GAP + 2 * HEAD + poly_length
    row_pitch = below + above + POLY_TAP + TAP / 2
    first_y = channel_top + below
    trunk_high = dict(trunk_low)
    taps = {"legs": ("source", "out"), "upper": ("source",), "lower": ("out",), "dummy": ("source",)}
    column = {-1: tap_left[1] - TAP / 2, 1: tap_right[0] + TAP / 2}

    bodies = []
    for number, row in enumerate(plan):
        y = first_y + number * row_pitch
        levels = {net: y - LEG_PAD - TRACK_PITCH * (index + 1) for index, net in enumerate(tracks[number])}
        reach, legs, roles = {}, [], {}
        for x, sides, nets, role in row:
            drawn = leg(kind, x, y, width, length, poly_length, sides, taps[role])
            legs.append(drawn)
            roles[role] = drawn
            if role == "dummy":
                # drain, gate and upper head on the tap column, which is on the source net
                end = column[-sides[0]]
                drain = drawn.strips[1 if sides[0] > 0 else 0]
                gate_x, gate_y = drawn.contacts[0]
                rect("met1", min(gate_x, end), gate_y - 0.16, max(gate_x, end), gate_y + 0.16)
                rect("met1", min(drain, end), y + width / 2 - WIRE / 2, max(drain, end), y + width / 2 + WIRE / 2)
                upper = drawn.heads[0][1][1]
                rect("met1", min(drain, end), upper - 0.16, max(drain, end), upper + 0.16)
            for (gate_x, gate_y), net in zip(drawn.contacts, nets):
                stub(gate_x, gate_y, levels[net])
                via1(gate_x, levels[net])
                reach[net] = max(reach.get(net, gate_x), gate_x)

        # the half pair's middle: the upper leg's far head down to the lower leg's source strip
        if "upper" in roles:
            far_x, far_y = roles["upper"].heads[0][1]
            lower_x, lower_y = roles["lower"].source_tap
            stub(lower_x, lower_y, far_y)
            rect("met1", far_x - WIRE / 2, far_y - 0.16, lower_x + WIRE / 2, far_y + 0.16)

        # body tap under the gate tracks, as no finger may lie 15 um or more from one
        body = y - below
        tap(body_kind, tap_left[1], body - TAP / 2, tap_right[0], body + TAP / 2, metal=False)
        for net, level in levels.items():
            via1(trunk_x[net], level)
            track(level, trunk_x[net], reach[net])
            trunk_high[net] = max(trunk_high[net], level)

        # implants: p+ over fingers and polys alike in the pfet cell; in the nfet cell the polys' p+ runs
        # on into the next body tap's, as a gap between them would be under psdm.1
        poly_left = min(x for drawn in legs for (x, _), _ in drawn.heads) - LEG_POLY / 2 - 0.2
        poly_right = max(x for drawn in legs for (x, _), _ in drawn.heads) + LEG_POLY / 2 + 0.2
        poly_bottom, poly_top = legs[0].poly_bottom, legs[0].poly_top
        rect("rpm", poly_left, poly_bottom - 0.2, poly_right, poly_top + 0.2)
        if kind == "p":
            rect("psdm", legs[0].left - 0.125, y - 0.125, legs[-1].right + 0.125, poly_top + 0.2)
        else:
            cover("nsdm", legs)
            rect("psdm", poly_left, poly_bottom - 0.2, poly_right, poly_top + POLY_TAP)
        bodies.append(body)
    top = poly_top

    # gate trunks
    for net in GATES:
        x = trunk_x[net]
        rect("met1", x - WIRE / 2, trunk_low[net] - 0.16, x + WIRE / 2, trunk_high[net] + 0.16)

    # body taps at both ends of the rows, standing on the drivers' upper rail
    tap_top = top + 0.3
    tap(body_kind, tap_left[0], driver["top_edge"], tap_left[1], tap_top)
    tap(body_kind, tap_right[0], driver["top_edge"], tap_right[1], tap_top)
    if kind == "p":
        rect("nwell", tap_left[0] - 0.18, driver["upper"] - 0.18, tap_right[1] + 0.18, tap_top + 0.18)
    else:
        rect("nwell", tap_left[0] - 0.18, -0.18, tap_right[1] + 0.18, driver["lower_top"] + 0.18)

    # straps: a met3 and met4 band for each net over every row, joined by a spine at each side
    # The row is split halfway between its body tap and the next: the source band below, the out band above.
    # The extraction holds no resistance, so the straps were sized by hand with Magic's 47 mohm/sq for met3 and
    # met4, which run in parallel over the via3 arrays, and 3.41 ohm a via3: the far out tap is 0.26 ohm (pfet)
    # and 0.32 ohm (nfet) from its pin, the far source tap 0.26 ohm and 0.32 ohm.
    splits = [body + row_pitch / 2 for body in bodies]
    source_bands = [(body + BAND_GAP / 2, split - BAND_GAP / 2) for body, split in zip(bodies, splits)]
    out_bands = [(split + BAND_GAP / 2, split + row_pitch / 2 - BAND_GAP / 2) for split in splits[:-1]]
    out_bands.append((splits[-1] + BAND_GAP / 2, top + 0.3))
    for low, high in out_bands:
        via_block(out_spine[1], low, right_edge, high, 3)
    via_block(out_spine[0], out_bands[0][0], out_spine[1], out_bands[-1][1], 3)
    for low, high in source_bands:
        via_block(left_edge, low, source_spine[0], high, 3)
    via_block(source_spine[0], source_bands[0][0], source_spine[1], source_bands[-1][1], 3)

    # ports
    pin("out", "met4", out_spine[0], out_bands[1][0], out_spine[1], out_bands[1][1])
    pin(source, "met4", source_spine[0], source_bands[1][0], source_spine[1], source_bands[1][1])
    pin(other, "met1", tap_left[0], driver["bottom"] - 0.165, tap_left[0] + 2.0, driver["bottom"] + 0.165)


if __name__ == "__main__":
    start("rawl_preplica")
    replica("p", 0.6, 0.16, 5.0, [(name, gate) for name, gate in zip(INPUTS, GATES)], OUTER, CENTRE)
    save()
