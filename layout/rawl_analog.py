import os

import klayout.db as db

from primitives import (
    LAYERS, OUTPUT, centred, instance, label, pin, rect, save, stack, start, track, trunk, via1, via2, via3)

# logic pins, in rawl_fsm's port order from left to right
LOGIC = (["clk", "cmp"] + [f"pua_on{bit}" for bit in range(6, -1, -1)]
         + [f"pub_on{bit}" for bit in range(6, -1, -1)] + [f"pdn_on{bit}" for bit in range(6, -1, -1)]
         + ["sense_pu", "sense_pd", "cmp_en"])
PIN_X = 34.0
PIN_PITCH = 0.46
CHANNEL_Y = 1.2
CHANNEL_PITCH = 0.68


def replica_outline(name):
    """right edge, out spine's span and source spine's top of a drawn replica, about its origin

    Its metal4 is two nets, the out spine left of the origin with its bands and the source
    spine on the right edge with its bands, so each is one merged polygon.
    """
    source = db.Layout()
    source.read(os.path.join(OUTPUT, name + ".gds"))
    cell = source.top_cell()
    metal4 = db.Region(cell.begin_shapes_rec(source.layer(*LAYERS["met4"]))).merged()
    boxes = [polygon.bbox().to_dtype(source.dbu) for polygon in metal4.each()]
    outs = [box for box in boxes if box.left < 0]
    sources = [box for box in boxes if box.left >= 0]
    if len(outs) != 1 or len(sources) != 1:
        raise ValueError(f"{name}: metal4 is not one out net and one source net")
    return cell.dbbox().right, (outs[0].bottom, outs[0].top), sources[0].top


# replica cells about their origin: the out spine left of it, the source spine on the right edge
SPINE = 2.5
P_RIGHT, P_OUT, P_SOURCE_TOP = replica_outline("rawl_preplica")
N_RIGHT, N_OUT, N_SOURCE_TOP = replica_outline("rawl_nreplica")

# row of replicas: A on the pad side, B mirrored so that its source meets A's and its output faces C's
# rza is 1 um long from the ZQ pin to A's out spine, rnb and rnc 1.5 um each side of npd's 2 um tap
ROW_Y = 16.0
ZQ_PIN = 1.5
A_X = ZQ_PIN + 1.0 + SPINE
B_X = A_X + 2 * P_RIGHT
C_X = B_X + 2 * SPINE + 2 * 1.5 + 2.0
RIGHT = C_X + N_RIGHT
STUB_Y = ROW_Y - 0.6
REPLICA_INPUTS = {"pua": (A_X, 2.8, 1), "pub": (B_X, 2.8, -1), "pdn": (C_X, 5.6, 1)}

# ladder, sense cell and comparator above the OVDD strap
BAND_Y = ROW_Y + 56.0
UPPER_Y = BAND_Y + 6.0
SENSE_X = RIGHT - 40.0
SENSE_Y = UPPER_Y + 0.125
LADDER_X = SENSE_X - 70.0
LADDER_Y = UPPER_Y + 14.52
COMPARATOR_X = SENSE_X + 30.645
COMPARATOR_Y = SENSE_Y + 19.875

WIDTH = 161.5
HEIGHT = 156.0

# control columns right of C and the comparator, innermost first
OVDD_COLUMN = RIGHT + 0.9
COLUMNS = {net: RIGHT + 1.7 + 0.68 * order for order, net in enumerate(["cmp_en", "cmp", "clk", "sense_pd", "sense_pu"])}
TURNS = {net: ROW_Y + 1.6 + 0.7 * order for order, net in enumerate(COLUMNS)}
OVER_TRACKS = {"cmp_en": COMPARATOR_Y + 55.3, "cmp": COMPARATOR_Y + 55.98, "clk": COMPARATOR_Y + 56.66}
DOWN_COLUMNS = {"cmp_en": SENSE_X + 19.8, "cmp": SENSE_X + 19.1, "clk": SENSE_X + 18.4}
COMPARATOR_PINS = {"cmp_en": 48.425, "cmp": 43.48, "clk": 48.925, "inp": 11.695, "inn": 11.195}
SENSE_PINS = {"sense_pu": 0.75, "sense_pd": 1.25, "zq": 7.585, "npd": 7.085}


def met2_column(x, y1, y2):
    rect("met2", x - 0.07, min(y1, y2), x + 0.07, max(y1, y2))


def met3_track(y, x1, x2):
    rect("met3", min(x1, x2) - 0.2, y - 0.15, max(x1, x2) + 0.2, y + 0.15)


def met3_column(x, y1, y2, width=0.3):
    rect("met3", x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def supply_stack(x, y, top=4):
    """met1 up to met3 or met4 at one point, its met3 pad at the minimum area"""
    stack(x, y)
    centred("met3", x, y, 0.5, 0.5)
    if top >= 4:
        via3(x, y)


def destinations():
    """each logic net's landing point: a replica input stub, or the foot of its control column"""
    places = {}
    for prefix, (origin, pitch, direction) in REPLICA_INPUTS.items():
        for bit in range(7):
            places[f"{prefix}_on{bit}"] = origin + direction * (0.58 + pitch * (7 - bit))
    places.update(COLUMNS)
    return places


def channel():
    """the 26 pins on the bottom edge, fanned out on met3 tracks to their destinations

    Tracks are shared where spans do not overlap (left-edge order), pins and destinations
    never share a column, so met2 runs vertical and met3 horizontal without crossing.
    """
    places = destinations()
    spans = []
    for index, net in enumerate(LOGIC):
        x = PIN_X + index * PIN_PITCH
        pin(net, "met2", x - 0.07, 0.0, x + 0.07, 0.5)
        spans.append((min(x, places[net]), max(x, places[net]), net, x))
    ends = []
    tracks = {}
    for left, right, net, x in sorted(spans):
        for index, end in enumerate(ends):
            if end + 1.0 < left:
                ends[index] = right
                break
        else:
            index = len(ends)
            ends.append(right)
        tracks[net] = CHANNEL_Y + index * CHANNEL_PITCH
        y = tracks[net]
        met2_column(x, 0.0, y)
        via2(x, y)
        met3_track(y, x, places[net])
        via2(places[net], y)
    if max(tracks.values()) + 0.5 > STUB_Y - 1.0:
        raise ValueError("the channel runs into the replicas")
    for net, x in places.items():
        if net in COLUMNS:
            continue
        met2_column(x, tracks[net], STUB_Y + 0.2)

    # control columns leave met2 above the channel, each at its own height
    for net, x in COLUMNS.items():
        met2_column(x, tracks[net], TURNS[net])
        via2(x, TURNS[net])
    return tracks


def replicas():
    instance("rawl_preplica", A_X, ROW_Y)
    instance("rawl_preplica", B_X, ROW_Y, mirror=True)
    instance("rawl_nreplica", C_X, ROW_Y)

    # half fingers: off in A and C, on in B
    via1(A_X + 0.58, ROW_Y + 0.205)
    via2(C_X + 0.58, ROW_Y + 1.0)
    via3(C_X + 0.58, ROW_Y + 1.0)
    b_half = B_X - 0.58
    rect("met2", b_half - 0.16, STUB_Y - 0.6, b_half + 0.16, STUB_Y + 0.2)
    via1(b_half, ROW_Y - 1.0)
    rect("met1", b_half - 0.13, ROW_Y - 1.15, C_X - 0.06, ROW_Y - 0.85)
    rect("met1", C_X - 0.36, ROW_Y - 1.15, C_X - 0.06, ROW_Y + 0.37)

    # driver rails of A and B onto the VSS strap, between the half finger's input and on6
    supply_stack(A_X + 1.98, ROW_Y + 0.205)
    supply_stack(B_X - 1.98, ROW_Y + 0.205)

    # C's driver rail, up the right edge to the OVDD strap
    rect("met1", C_X + 56.0, ROW_Y + 0.04, OVDD_COLUMN + 0.2, ROW_Y + 0.37)
    supply_stack(OVDD_COLUMN, ROW_Y + 0.205, top=3)
    met3_column(OVDD_COLUMN, ROW_Y + 0.2, BAND_Y + 1.9, width=0.4)
    via3(OVDD_COLUMN, BAND_Y + 1.7)

    # C's source spine down onto the VSS strap, widened under its lowest band
    rect("met4", RIGHT - 6.0, ROW_Y + 1.0, RIGHT, ROW_Y + 8.6)


def straps():
    """the three search-current straps, drawn as metal4 resistors; returns the foot of npd's tap"""
    # A's output spine to the ZQ pin on the pad edge, over A's gate trunks
    low, high = ROW_Y + P_OUT[0], ROW_Y + P_OUT[1]
    spine_a = A_X - SPINE
    rect("met4", 0.0, low, spine_a + 0.2, high)
    rect("met4_resistor", ZQ_PIN, low, spine_a, high)
    pin("zq", "met4", 0.0, low, ZQ_PIN, high)

    # B's output to C's output where both spines run, with the sense tap in the middle of npd
    low = ROW_Y + N_OUT[0]
    spine_b = B_X + SPINE
    spine_c = C_X - SPINE
    middle = (spine_b + spine_c) / 2
    rect("met4", spine_b - 0.2, low, spine_c + 0.2, high)
    rect("met4_resistor", spine_b, low, middle - 1.0, high)
    rect("met4_resistor", middle + 1.0, low, spine_c, high)
    for y in (high - 0.6, high - 1.4, high - 2.2):
        for x in (middle - 0.5, middle, middle + 0.5):
            centred("via3", x, y, 0.2, 0.2)
    rect("met3", middle - 0.9, high - 2.6, middle + 0.9, high - 0.2)
    return middle, high - 2.4


def supplies():
    # VSS along the bottom, over the channel, and along the top, joined down the right edge
    # every strap is pin, so that the SoC's metal5 grid can drop onto it anywhere
    for box in ((0.0, 0.6, WIDTH, ROW_Y + 1.5), (0.0, HEIGHT - 3.0, WIDTH, HEIGHT),
                (WIDTH - 3.2, 0.6, WIDTH, HEIGHT)):
        rect("met4", *box)
        rect("met4_pin", *box)
    label("met4", "vss", 3.0, (0.6 + ROW_Y + 1.5) / 2)

    # OVDD between the rows, fed straight up from the joined source spines of A and B
    rect("met4", A_X + P_RIGHT - SPINE, ROW_Y + P_SOURCE_TOP - 1.0, B_X - P_RIGHT + SPINE, BAND_Y + 0.5)
    rect("met4", 0.0, BAND_Y, WIDTH - 3.6, BAND_Y + 5.0)
    pin("ovdd", "met4", 0.0, BAND_Y, WIDTH - 3.6, BAND_Y + 5.0)


def ladder():
    instance("rawl_ladder", LADDER_X, LADDER_Y)
    pin_y = LADDER_Y - 14.085

    # OVDD tap on the joined sources of A and B, so their feed drop moves vref alike
    tap_x = A_X + P_RIGHT
    met3_column(tap_x, ROW_Y + P_SOURCE_TOP - 2.0, UPPER_Y - 0.2, width=2.0)
    rect("met3", min(tap_x - 1.0, LADDER_X + 2.5), UPPER_Y - 1.2, max(tap_x + 1.0, LADDER_X + 3.5), UPPER_Y - 0.2)
    met3_column(LADDER_X + 3.0, UPPER_Y - 1.2, pin_y + 0.2, width=1.0)
    supply_stack(LADDER_X + 3.0, pin_y, top=3)

    # VSS tap on C's source spine, for the same reason
    spine_x = RIGHT - SPINE / 2
    met3_column(spine_x, ROW_Y + N_SOURCE_TOP - 2.0, BAND_Y + 2.2, width=2.0)
    rect("met3", LADDER_X + 30.0, BAND_Y + 0.2, spine_x + 1.0, BAND_Y + 2.2)
    met3_column(LADDER_X + 31.0, BAND_Y + 0.2, pin_y + 0.2, width=2.0)
    supply_stack(LADDER_X + 31.0, pin_y, top=3)

    # enable, branched from the control column under the OVDD strap
    en_x = LADDER_X + 57.0
    en_y = LADDER_Y - 9.18
    branch_y = BAND_Y + 4.5
    met3_track(branch_y, en_x, COLUMNS["cmp_en"])
    met3_column(en_x, branch_y, en_y)
    via2(en_x, en_y)


def sense(npd_x, npd_tap):
    instance("rawl_sense", SENSE_X, SENSE_Y)

    # npd from the middle of its strap, zq from the top of its pin, both into the sense cell's left edge
    npd_y = BAND_Y - 0.4
    npd_column = SENSE_X - 1.0
    met3_column(npd_x, npd_tap, npd_y, width=1.0)
    via2(npd_x, npd_y)
    track(npd_y, npd_x, npd_column)
    zq_y = BAND_Y + 3.0
    zq_column = SENSE_X - 1.7
    zq_x, zq_tap = ZQ_PIN / 2, ROW_Y + P_OUT[1] - 0.5
    via3(zq_x, zq_tap)
    met3_column(zq_x, zq_tap, zq_y, width=1.0)
    via2(zq_x, zq_y)
    track(zq_y, zq_x, zq_column)
    for net, x, y in (("npd", npd_column, npd_y), ("zq", zq_column, zq_y)):
        top = SENSE_Y + SENSE_PINS[net]
        rect("met2", x - 0.13, y, x + 0.13, top)
        track(top, x, SENSE_X + 0.3)

    # supplies: OVDD down to the strap, VSS through the comparator's own rail to the top
    ovdd_x, ovdd_y = SENSE_X + 0.68, SENSE_Y + 18.925
    supply_stack(ovdd_x, ovdd_y)
    rect("met4", ovdd_x - 0.5, BAND_Y + 4.5, ovdd_x + 0.5, ovdd_y + 0.2)
    vss_x = COMPARATOR_X - 7.005
    supply_stack(vss_x, SENSE_Y + 0.205)

    # selects from their control columns
    for net in ("sense_pu", "sense_pd"):
        y = SENSE_Y + SENSE_PINS[net]
        met3_column(COLUMNS[net], TURNS[net], y)
        via2(COLUMNS[net], y)
        track(y, SENSE_X + 27.5, COLUMNS[net])


def comparator():
    instance("rawl_comparator", COMPARATOR_X, COMPARATOR_Y)
    edge = COMPARATOR_X - 10.145
    inp = COMPARATOR_Y + COMPARATOR_PINS["inp"]
    inn = COMPARATOR_Y + COMPARATOR_PINS["inn"]

    # vsen and vrefs as one pair between VSS shields; vrefs starts beside vsen's riser,
    # so both run the same length side by side
    vsen_x, vref_x, vrefs_x = SENSE_X + 6.13, SENSE_X + 14.47, SENSE_X + 18.19
    sense_top = SENSE_Y + 19.31
    trunk(vsen_x, sense_top - 0.2, inp)
    via2(vsen_x, inp)
    track(inp, vsen_x, edge + 0.1)
    trunk(vrefs_x, sense_top - 0.2, inn)
    via2(vrefs_x, inn)
    track(inn, vsen_x + 0.4, edge + 0.1)
    shield_x = SENSE_X + 5.0
    for y in (inn - 0.5, inp + 0.5):
        track(y, shield_x, edge - 0.3)
        via2(shield_x, y)
    rect("met3", shield_x - 0.2, inn - 0.5, shield_x + 0.2, inp + 0.5)
    via3(shield_x, inp + 0.5)
    rect("met4", shield_x - 0.5, inp + 0.3, shield_x + 0.5, HEIGHT - 1.0)

    # vref across the pair, then over the ladder to its tap
    vref_y = inp + 1.8
    ladder_x = LADDER_X + 50.0
    trunk(vref_x, sense_top - 0.2, vref_y)
    met3_track(vref_y, ladder_x, vref_x)
    trunk(ladder_x, vref_y, LADDER_Y - 4.2)
    via2(ladder_x, LADDER_Y - 4.2)

    # supplies: OVDD down to the strap, VSS up to the top strap and down to the sense cell's rail
    ovdd_x = COMPARATOR_X - 9.6
    via3(ovdd_x, COMPARATOR_Y + 12.8)
    rect("met4", ovdd_x - 0.5, BAND_Y + 4.5, ovdd_x + 0.5, COMPARATOR_Y + 13.0)
    vss_x = COMPARATOR_X - 7.005
    for y in (COMPARATOR_Y + 4.6, COMPARATOR_Y + 45.3):
        via3(vss_x, y)
    rect("met4", vss_x - 0.5, SENSE_Y + 0.0, vss_x + 0.5, HEIGHT - 1.0)

    # clock, enable and decision over the top of the comparator, down its left side
    for net in ("cmp_en", "cmp", "clk"):
        column, over, down = COLUMNS[net], OVER_TRACKS[net], DOWN_COLUMNS[net]
        end = COMPARATOR_Y + COMPARATOR_PINS[net]
        met3_column(column, TURNS[net], over)
        met3_track(over, down, column)
        met3_column(down, end, over)
        via2(down, end)
        track(end, down, edge + 0.1)


def analog():
    start("rawl_analog")
    channel()
    replicas()
    npd_x, npd_tap = straps()
    supplies()
    ladder()
    sense(npd_x, npd_tap)
    comparator()


if __name__ == "__main__":
    analog()
    save()
