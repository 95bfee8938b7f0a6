from primitives import label, mos_row, rect, resistor, save, start, strap, strip_metal, tap, via1, via_block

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


def unit_resistor(unit, bottom_pad, top_pad):
    # the marker is drawn at the full l, which Magic extracts as the unit's length
    x = unit * RES_PITCH
    resistor(x + RES_WIDTH / 2, RES_LENGTH / 2, RES_WIDTH, RES_LENGTH)

    # head pads, long enough to reach every track
    rect("met1", x + 0.02, bottom_pad, x + RES_WIDTH - 0.02, 0.025)
    rect("met1", x + 0.02, RES_LENGTH - 0.025, x + RES_WIDTH - 0.02, top_pad)


def switch_row(x, y, fingers, width, kind, rail, drain_centre=None):
    # Sources (even strips) run down to the rail, drains are joined by a met2 bar,
    # gates by a poly bar above the diffusion. Returns the gate and drain bars.
    row = mos_row(kind, x + SWITCH_STRIP / 2, y, width, SWITCH_GATE, ["gate"] * fingers, strip=SWITCH_STRIP)

    # gates, contacted at every other finger so that the poly contacts' npc stays apart
    bar = strap(row, 0, fingers - 1, +1, row.gates[::2], reach=row.top + 0.45)
    centre = (row.gates[0] + row.gates[-1]) / 2
    gate_bar = (min(row.gates[0] - 0.13, centre - 0.3), bar - 0.165, max(row.gates[-1] + 0.13, centre + 0.3), bar + 0.165)
    rect("met1", *gate_bar)

    # sources and drains
    if drain_centre is None:
        drain_centre = y + width / 2
    for strip in range(fingers + 1):
        if strip % 2 == 0:
            strip_metal(row, strip, rail)
        else:
            via1(strip_metal(row, strip), drain_centre)
    last_drain = fingers if fingers % 2 else fingers - 1
    drain_bar = (row.strips[1] - 0.165, drain_centre - 0.3, row.strips[last_drain] + 0.165, drain_centre + 0.3)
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
        unit_resistor(unit, bottom_pad, top_pad)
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
    tap("n", XTOP_X, rail[0], inverter_p_right, DEVICE_Y - 0.3)
    rect("met1", XTOP_X, rail[0], inverter_p_right + 0.09, rail[1])

    # psdm filled between the inverter pfet and the substrate tap, to avoid a notch
    rect("psdm", inverter_p_right + 0.125, rail[0] - 0.125, INVERTER_N_X - 0.2, DEVICE_Y + 2.125)

    # vss rail and substrate taps
    tap("p", nwell_right + 0.13, rail[0], row_right + 1.2, DEVICE_Y - 0.3)
    rect("met1", nwell_right + 0.13, rail[0], row_right + 1.3, rail[1])
    tap("p", -1.2, link_track("bottom", 0)[0], -0.79, link_track("top", 0)[1])
    tap("p", row_right + 0.79, DEVICE_Y - 0.3, row_right + 1.2, link_track("top", 0)[1])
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
    label("met1", "ovdd", 3.0, sum(rail) / 2)
    label("met1", "vss", 31.0, sum(rail) / 2)
    label("met2", "en", 31.0, (en[1] + en[3]) / 2)
    label("met2", "vref", 33.0, (vref[1] + vref[3]) / 2)


if __name__ == "__main__":
    ladder()
    save()
