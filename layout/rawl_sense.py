from primitives import (
    PAD, TAP, TRACK_PITCH, WIRE, gate_pad, metal_column, mos_row, pin, rect, save, start, strap, strip_li,
    strip_metal, stub, tap, track, trunk, via1, via2)

# gate rows
N_WIDTH = 4.0
N_LENGTH = 0.15
P_WIDTH = 8.0
P_LENGTH = 0.75
P_FINGERS = 3
P_PITCH = 0.66 + P_LENGTH

# every gate sits in its own column of one pitch, so each gap between columns is alike
COLUMN_X = 1.0
GAP = 1.8
COLUMN_PITCH = P_FINGERS * P_PITCH + GAP

# rows and channels, from the vss rail up
RAIL_Y = 0.0
BOTTOM_LEVELS = [0.75, 1.25, 1.75]
N_Y = BOTTOM_LEVELS[-1] + TRACK_PITCH + PAD
MIDDLE_LEVELS = [round(N_Y + N_WIDTH + TRACK_PITCH * (index + 1), 3) for index in range(3)]
P_Y = MIDDLE_LEVELS[-1] + TRACK_PITCH
P_TOP = P_Y + P_WIDTH
STRAP_Y = P_TOP + PAD
TOP_LEVELS = [round(STRAP_Y + TRACK_PITCH * (index + 1), 3) for index in range(3)]
NTAP_Y = TOP_LEVELS[-1] + 0.3
CELL_TOP = NTAP_Y + TAP + 0.18

# select inverters, right of the dummy
INVERTER_X = COLUMN_X + 3 * COLUMN_PITCH + P_FINGERS * P_PITCH + 2.0
INVERTER_PITCH = 0.66 + 0.15
INVERTER_N_WIDTH = 0.5
INVERTER_P_WIDTH = 1.0
RIGHT = INVERTER_X + 2 * INVERTER_PITCH + 0.9


def gate(x, nets, n_gate, p_gate):
    """one transmission gate: a single nfet finger under three pfet fingers, input strips on the left

    The pfet strips read in, out, in, out, so each side has one end strip and one inner strip and
    sees the same junction.
    """
    n_row = mos_row("n", x, N_Y, N_WIDTH, N_LENGTH, [n_gate], lvt=True)
    p_row = mos_row("p", x, P_Y, P_WIDTH, P_LENGTH, [p_gate] * P_FINGERS, lvt=True)
    input_net, output_net = nets
    n_row.sides = [input_net, output_net]
    p_row.sides = [input_net, output_net] * 2
    return n_row, p_row


def join_strips(n_row, p_row, net, level):
    """met1 from every strip of the net into the middle channel, via1 onto the track at level"""
    xs = []
    for index, side in enumerate(n_row.sides):
        if side == net:
            xs.append(strip_metal(n_row, index, level))
    for index, side in enumerate(p_row.sides):
        if side == net:
            xs.append(strip_metal(p_row, index, level))
    for x in sorted(set(xs)):
        via1(x, level)
    return min(xs), max(xs)


def sense():
    start("rawl_sense")

    # rails
    tap("p", 0.0, RAIL_Y, RIGHT, RAIL_Y + TAP)
    tap("n", 0.18, NTAP_Y, RIGHT - 0.18, NTAP_Y + TAP)
    vss_rail = RAIL_Y + TAP / 2
    ovdd_rail = NTAP_Y + TAP / 2
    rect("nwell", 0.0, P_Y - 0.6, RIGHT, CELL_TOP)

    # zq gate, npd gate, reference gate and its dummy, all in one orientation
    columns = [COLUMN_X + index * COLUMN_PITCH for index in range(4)]
    zq_gate = gate(columns[0], ("zq", "vsen"), "sense_pu", "sense_pu_b")
    npd_gate = gate(columns[1], ("npd", "vsen"), "sense_pd", "sense_pd_b")
    reference = gate(columns[2], ("vref", "vrefs"), "ovdd", "vss")
    dummy = gate(columns[3], ("vrefs", "vrefs"), "vss", "ovdd")

    # middle channel: npd lowest, so that only zq runs beside vsen and only vref beside vrefs
    npd_level, input_level, output_level = MIDDLE_LEVELS
    zq_span = join_strips(*zq_gate, "zq", input_level)
    track(input_level, 0.16, zq_span[1])
    npd_span = join_strips(*npd_gate, "npd", npd_level)
    track(npd_level, 0.16, npd_span[1])
    vref_span = join_strips(*reference, "vref", input_level)
    track(input_level, *vref_span)

    # vsen and vrefs spans are alike, each leaving upward from the gap inside its pair
    vsen_x = columns[0] + P_FINGERS * P_PITCH + GAP / 2
    vrefs_x = columns[2] + P_FINGERS * P_PITCH + GAP / 2
    vsen_span = join_strips(*zq_gate, "vsen", output_level) + join_strips(*npd_gate, "vsen", output_level)
    track(output_level, min(vsen_span), max(vsen_span))
    vrefs_span = join_strips(*reference, "vrefs", output_level) + join_strips(*dummy, "vrefs", output_level)
    track(output_level, min(vrefs_span), max(vrefs_span))
    vref_x = columns[2] + P_PITCH
    for x, net in ((vsen_x, "vsen"), (vref_x, "vref"), (vrefs_x, "vrefs")):
        level = input_level if net == "vref" else output_level
        via2(x, level)
        trunk(x, level, CELL_TOP - 0.185)
        pin(net, "met3", x - 0.2, CELL_TOP - 0.4, x + 0.2, CELL_TOP)

    # gate ties in the gap between the reference gate and its dummy
    ovdd_x = columns[2] + P_FINGERS * P_PITCH + 0.6
    vss_x = columns[2] + P_FINGERS * P_PITCH + 1.2
    select_pu_level, select_pd_level, tie_level = BOTTOM_LEVELS
    rect("met1", ovdd_x - WIRE / 2, tie_level - 0.16, ovdd_x + WIRE / 2, ovdd_rail)
    via1(ovdd_x, tie_level)
    rect("met1", vss_x - WIRE / 2, vss_rail, vss_x + WIRE / 2, TOP_LEVELS[0] + 0.16)
    via1(vss_x, TOP_LEVELS[0])

    # nfet gates, contacted below the row
    pads = [gate_pad(column[0], 0, -1) for column in (zq_gate, npd_gate, reference, dummy)]
    x, y = pads[3]
    rect("li", x - 0.085, vss_rail, x + 0.085, y)
    x, y = pads[2]
    stub(x, y, tie_level)
    via1(x, tie_level)
    track(tie_level, x, ovdd_x)

    # pfet gates, strapped above the row
    straps = []
    for _, p_row in (zq_gate, npd_gate, reference, dummy):
        x = p_row.gates[1]
        strap(p_row, 0, P_FINGERS - 1, +1, [x])
        straps.append(x)
    rect("li", straps[3] - 0.085, STRAP_Y, straps[3] + 0.085, ovdd_rail)
    stub(straps[2], STRAP_Y, TOP_LEVELS[0])
    via1(straps[2], TOP_LEVELS[0])
    track(TOP_LEVELS[0], straps[2], vss_x)

    # select inverters: nfets on the bottom row, pfets at the top of the pfet row
    selects = ["sense_pu", "sense_pd"]
    inverter_n = mos_row("n", INVERTER_X, N_Y, INVERTER_N_WIDTH, 0.15, selects)
    inverter_p = mos_row("p", INVERTER_X, P_TOP - INVERTER_P_WIDTH, INVERTER_P_WIDTH, 0.15, selects)
    for index in range(2):
        x = inverter_n.gates[index]
        rect("poly", x - 0.075, inverter_n.top, x + 0.075, inverter_p.bottom)
    strip_li(inverter_n, 1, vss_rail)
    strip_li(inverter_p, 1, ovdd_rail)

    # inverter outputs run straight up from the nfet drain through the pfet drain
    outputs = {}
    for index, level in ((0, TOP_LEVELS[2]), (2, TOP_LEVELS[1])):
        x = inverter_n.strips[index]
        metal_column(x, *inverter_n.li[index])
        metal_column(x, *inverter_p.li[index])
        rect("met1", x - WIRE / 2, inverter_n.li[index][0], x + WIRE / 2, level + 0.16)
        via1(x, level)
        outputs[index] = x

    # select wiring
    inverter_pads = [gate_pad(inverter_n, index, -1) for index in range(2)]
    for column, pad, level in ((0, inverter_pads[0], select_pu_level), (1, inverter_pads[1], select_pd_level)):
        x, y = pads[column]
        stub(x, y, level)
        via1(x, level)
        stub(pad[0], pad[1], level)
        via1(pad[0], level)
        track(level, x, RIGHT - 0.16)
    track(TOP_LEVELS[2], straps[0], outputs[0])
    track(TOP_LEVELS[1], straps[1], outputs[2])
    for x, level in ((straps[0], TOP_LEVELS[2]), (straps[1], TOP_LEVELS[1])):
        stub(x, STRAP_Y, level)
        via1(x, level)

    # ports
    pin("zq", "met2", 0.0, input_level - WIRE / 2, 0.6, input_level + WIRE / 2)
    pin("npd", "met2", 0.0, npd_level - WIRE / 2, 0.6, npd_level + WIRE / 2)
    pin("sense_pu", "met2", RIGHT - 0.6, select_pu_level - WIRE / 2, RIGHT, select_pu_level + WIRE / 2)
    pin("sense_pd", "met2", RIGHT - 0.6, select_pd_level - WIRE / 2, RIGHT, select_pd_level + WIRE / 2)
    pin("vss", "met1", 0.0, vss_rail - 0.165, 1.0, vss_rail + 0.165)
    pin("ovdd", "met1", 0.18, ovdd_rail - 0.165, 1.18, ovdd_rail + 0.165)


if __name__ == "__main__":
    sense()
    save()
