from primitives import (
    PAD, STRIP, TAP, TRACK_PITCH, WIRE, centred, gate_pad, metal_column, mos_row, pin, poly_contact, rect, save,
    start, strip_li, strip_metal, stub, tap, track, via1, via_block)

# rows 0 and 2: the leg at each k, where k = 15 - c left of the centre line and c - 16 right of it
OUTER = {
    0: "gate5", 1: "gate4", 2: "gate5", 3: "gate3", 4: "gate5", 5: "gate4", 6: "gate5", 7: "gate2",
    8: "gate5", 9: "gate4", 10: "gate5", 11: "gate3", 12: "gate5", 13: "gate4", 14: "gate5", 15: "gate6",
}

# row 1 by column; its two gateh fingers are the half finger's series pair
CENTRE = {13: "gate1", 14: "gate0", 15: "gateh", 16: "gateh", 17: "gate6", 18: "gate1"}
CENTRE.update({column: "gate6" for column in [*range(2, 13), *range(19, 31)]})

HALF = "gateh"

# gate lines in port order, which is also the order of their drivers, tracks and trunks
GATES = ["gateh", "gate6", "gate5", "gate4", "gate3", "gate2", "gate1", "gate0"]
INPUTS = ["onh", "on6", "on5", "on4", "on3", "on2", "on1", "on0"]

OTHER = {"source": "drain", "drain": "source"}

# strip stacks and bands above each row
SOURCE_STACK = 0.35
DRAIN_STACK = 1.2
# from a drain stack to the next row's lowest track: half its met2 (0.34), a space and half a track
STACK_CLEARANCE = 0.61
BAND_GAP = 0.4
SPINE = 3.5

# side tap columns and gate trunks
TAP_GAP = 0.45
TRUNK_GAP = 0.5

# gate drivers: both devices on one strip pitch, so that their gates and drains line up
NFET = ("n", 0.42, 0.15)
PFET = ("p", 0.84, 0.5)
DRIVER_STRIP = 1.16
DRIVER_PITCH = 2.8
PORT_Y = -0.6


def placement():
    outer = {}
    for k, net in OUTER.items():
        outer[15 - k] = net
        outer[16 + k] = net
    return [outer, dict(CENTRE), outer]


def roles(columns):
    """role of each strip of a row, from the strip left of its first finger"""
    first, last = min(columns), max(columns)
    if sorted(columns) != list(range(first, last + 1)):
        raise ValueError("a replica row has a gap")
    result = ["source"]
    for column in range(first, last + 1):
        if result[-1] == "middle":
            result.append(OTHER[result[-2]])
        elif columns[column] == HALF and columns.get(column + 1) == HALF:
            result.append("middle")
        else:
            result.append(OTHER[result[-1]])
    if result[-1] != "source":
        raise ValueError("a replica row must end on a source strip")
    return result


def strip_stack(x, y):
    """two via1 and two via2 from a strip's met1 up to its band"""
    centred("met1", x, y, WIRE, 0.64)
    for offset in (-0.16, 0.16):
        centred("via1", x, y + offset, 0.15, 0.15)
    centred("met2", x, y, 0.37, 0.68)
    for offset in (-0.2, 0.2):
        centred("via2", x, y + offset, 0.2, 0.2)
    centred("met3", x, y, 0.37, 0.73)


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


def replica(kind, width, length, band, chains):
    """finger array, gate drivers, straps and ports of a replica cell"""
    pitch = STRIP + length
    source, other = ("ovdd", "vss") if kind == "p" else ("vss", "ovdd")
    rows = placement()
    firsts = [min(columns) for columns in rows]
    lasts = [max(columns) for columns in rows]

    # x plan: trunks, tap column, array, tap column, source spine
    left_edge = (min(firsts) - 1) * pitch - STRIP / 2
    right_edge = (max(lasts) + 2) * pitch + STRIP / 2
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

    # y plan: each row has its gate tracks below it and its source and drain stacks above it
    tracks = [[net for net in GATES if net in columns.values()] for columns in rows]
    least = width + SOURCE_STACK + DRAIN_STACK + STACK_CLEARANCE + PAD + TRACK_PITCH * max(len(nets) for nets in tracks)
    row_pitch = max(least, 2 * band + 2 * BAND_GAP)
    first_y = channel_top + TRACK_PITCH + PAD + TRACK_PITCH * len(tracks[0])
    trunk_high = dict(trunk_low)

    source_bands, drain_bands = [], []
    for number, columns in enumerate(rows):
        y = first_y + number * row_pitch
        first, last = min(columns), max(columns)
        nets = [source] + [columns[c] for c in range(first, last + 1)] + [source]
        strip_roles = ["source"] + roles(columns) + ["source"]
        # licons 0.04 um from the strip ends, the most that a finger holds
        row = mos_row(kind, (first - 1) * pitch, y, width, length, nets, margin=0.04)
        source_y = row.top + SOURCE_STACK
        drain_y = source_y + DRAIN_STACK

        # gates down to their tracks
        levels = {net: y - PAD - TRACK_PITCH * (index + 1) for index, net in enumerate(tracks[number])}
        reach = {}
        for index, net in enumerate(nets):
            if index in (0, len(nets) - 1):
                continue
            x, pad = gate_pad(row, index, -1)
            stub(x, pad, levels[net])
            via1(x, levels[net])
            reach[net] = max(reach.get(net, x), x)
        # body tap under the gate tracks, as no finger may lie 15 um or more from one
        body = y - PAD - TRACK_PITCH * (len(levels) + 1)
        tap("n" if kind == "p" else "p", tap_left[1], body - TAP / 2, tap_right[0], body + TAP / 2, metal=False)
        for net, level in levels.items():
            via1(trunk_x[net], level)
            track(level, trunk_x[net], reach[net])
            trunk_high[net] = max(trunk_high[net], level)

        # sources and drains up to their bands; the pair's middle strip stays in li
        for index, role in enumerate(strip_roles):
            if role == "middle":
                continue
            x = row.strips[index]
            low, high = row.li[index]
            metal_column(x, low, high)
            stack_y = source_y if role == "source" else drain_y
            rect("met1", x - WIRE / 2, low, x + WIRE / 2, stack_y)
            strip_stack(x, stack_y)

        # end dummies: drain, gate and source on the source net, tied to the tap columns
        for index, strip, tap_x in ((0, 0, tap_left[1] - TAP / 2), (len(nets) - 1, len(nets), tap_right[0] + TAP / 2)):
            x, pad = gate_pad(row, index, -1)
            outer = row.strips[strip]
            rect("met1", min(x, outer) - WIRE / 2, pad - 0.16, max(x, outer) + WIRE / 2, pad + 0.16)
            rect("met1", outer - WIRE / 2, pad, outer + WIRE / 2, row.li[strip][1])
            middle = y + width / 2
            rect("met1", min(tap_x, outer), middle - WIRE / 2, max(tap_x, outer), middle + WIRE / 2)

        source_bands.append((source_y + BAND_GAP - band, source_y + BAND_GAP))
        drain_bands.append((source_y + 2 * BAND_GAP, source_y + 2 * BAND_GAP + band))
    top = first_y + (len(rows) - 1) * row_pitch + width

    # gate trunks
    for net in GATES:
        x = trunk_x[net]
        rect("met1", x - WIRE / 2, trunk_low[net] - 0.16, x + WIRE / 2, trunk_high[net] + 0.16)

    # body taps at both ends of the rows, standing on the drivers' upper rail
    body = "n" if kind == "p" else "p"
    tap_top = top + 0.3
    tap(body, tap_left[0], driver["top_edge"], tap_left[1], tap_top)
    tap(body, tap_right[0], driver["top_edge"], tap_right[1], tap_top)
    if kind == "p":
        rect("nwell", tap_left[0] - 0.18, driver["upper"] - 0.18, tap_right[1] + 0.18, tap_top + 0.18)
    else:
        rect("nwell", tap_left[0] - 0.18, -0.18, tap_right[1] + 0.18, driver["lower_top"] + 0.18)

    # straps: a met3 and met4 band over every row for each net, joined by a spine at each side
    # The extraction holds no resistance, so the straps were sized by hand with Magic's 47 mohm/sq for met3
    # and met4 and 3.41 ohm a via3: the far drain stack is 0.35 ohm (pfet) and 0.37 ohm (nfet) from the pin.
    for low, high in drain_bands:
        via_block(out_spine[1], low, right_edge, high, 3)
    via_block(out_spine[0], drain_bands[0][0], out_spine[1], drain_bands[-1][1], 3)
    # the far source stack: 0.36 ohm (pfet) and 0.38 ohm (nfet)
    for low, high in source_bands:
        via_block(left_edge, low, source_spine[0], high, 3)
    via_block(source_spine[0], source_bands[0][0], source_spine[1], source_bands[-1][1], 3)

    # ports
    pin("out", "met4", out_spine[0], drain_bands[1][0], out_spine[1], drain_bands[1][1])
    pin(source, "met4", source_spine[0], source_bands[1][0], source_spine[1], source_bands[1][1])
    pin(other, "met1", tap_left[0], driver["bottom"] - 0.165, tap_left[0] + 2.0, driver["bottom"] + 0.165)


if __name__ == "__main__":
    start("rawl_preplica")
    replica("p", 0.6, 0.16, 2.5, [(name, gate) for name, gate in zip(INPUTS, GATES)])
    save()
