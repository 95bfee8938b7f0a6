import os

import klayout.db as db

OUTPUT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "gds")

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
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_resistor": (71, 13),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "npc": (95, 20),
    "rpm": (86, 20),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
    "met4_label": (71, 5),
    "met1_pin": (68, 16),
    "met2_pin": (69, 16),
    "met3_pin": (70, 16),
    "met4_pin": (71, 16),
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
    """centres of as many cuts as fit, on the 5 nm grid"""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    # the first centre is rounded once and the rest stepped from it, so that every gap is exactly the pitch
    first = round(((start + stop) / 2 - (count - 1) * pitch / 2) * 200)
    step = round(pitch * 200)
    return [(first + index * step) / 200 for index in range(count)]


def diff_contacts(x, y1, y2, margin=0.06):
    """licons and li along a source or drain strip, margin in from its ends"""
    centres = spread(y1 + margin, y2 - margin, 0.17, 0.34)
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


def mos_row(kind, x, y, width, length, gates, strip=STRIP, lvt=False, margin=0.06):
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
    row.li = [diff_contacts(s, y, y + width, margin) for s in row.strips]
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


def strap(row, first, last, side, contacts, reach=None):
    """poly bar joining gates first..last past the diffusion edge, contacted at the x given"""
    edge = row.top if side > 0 else row.bottom
    y = reach if reach is not None else edge + side * PAD
    x1 = row.gates[first] - row.length / 2
    x2 = row.gates[last] + row.length / 2
    for index in range(first, last + 1):
        rect("poly", row.gates[index] - row.length / 2, edge, row.gates[index] + row.length / 2, y)
    rect("poly", x1, y - 0.165, x2, y + 0.165)
    for x in contacts:
        centred("poly", x, y, 0.27, 0.33)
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


def tap(kind, x1, y1, x2, y2, metal=True):
    """ptap (vss) or ntap (ovdd) with li, and met1 along its length where metal is set"""
    rect("tap", x1, y1, x2, y2)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    rect("li", x1, y1, x2, y2)
    if x2 - x1 >= y2 - y1:
        y = (y1 + y2) / 2
        for x in spread(x1 + 0.12, x2 - 0.12, 0.17, 0.34):
            centred("licon", x, y, 0.17, 0.17)
        if metal:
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
        for u in spread(-half + 0.285, half - 0.285, 0.19, 0.71):
            box("licon", u - 0.095, min(near, far), u + 0.095, max(near, far))
        near_li, far_li = side * (body - 0.08), side * (body + HEAD)
        box("li", -half, min(near_li, far_li), half, max(near_li, far_li))
        along = spread(min(near, far) + 0.03, max(near, far) - 0.03, 0.17, 0.36)
        for u in spread(-half + 0.08, half - 0.08, 0.17, 0.36):
            for v in along:
                box("mcon", u - 0.085, v - 0.085, u + 0.085, v + 0.085)
        box("met1", -half + 0.05, min(near, far) - 0.055, half - 0.05, max(near, far) + 0.055)
        centre = side * (body + 1.0)
        heads.append((x + centre, y) if horizontal else (x, y + centre))
    return heads


# unit legs: 0.33 um strips are the narrowest that leave a pair's gate contacts side by side, and the poly
# starts 0.65 um above the diffusion, 0.48 um (poly.9) past the gates' end caps
LEG_STRIP = 0.33
LEG_PAD = 0.4
LEG_GAP = 0.65
LEG_POLY = 0.35


def leg(kind, x, y, width, length, poly_length, sides=(1,), taps=("source", "out")):
    """fingers beside one source strip centred at x, y the bottom edge of their diffusion; returns the row

    Each entry of sides, 1 right of the strip or -1 left of it, is a finger with its own drain strip and a
    res_high_po 0.35 um wide standing on that strip, so (-1, 1) is a mirrored pair. taps names the stacks
    drawn up to met3: on the source strip and on each poly's far head (out). The row gains the gate contacts,
    each poly's heads and the source tap, left to right.
    """
    pitch = LEG_STRIP + length
    source = 1 if -1 in sides else 0
    # licons 0.04 um from the strip ends, the most that a finger holds
    row = mos_row(kind, x - source * pitch, y, width, length, ["gate"] * len(sides), strip=LEG_STRIP, margin=0.04)

    # a pair's gate contacts are closer than npc.2 allows, so they share one npc
    row.contacts = [gate_pad(row, index, -1, y - LEG_PAD) for index in range(len(sides))]
    if len(sides) > 1:
        rect("npc", row.contacts[0][0] - 0.185, y - LEG_PAD - 0.185, row.contacts[-1][0] + 0.185, y - LEG_PAD + 0.185)

    # polys on the drains, each joined to its near head in li and met1
    near = row.top + LEG_GAP
    centre = near + HEAD + poly_length / 2
    row.heads = []
    for index in range(len(row.strips)):
        if index != source:
            row.heads.append(resistor(row.strips[index], centre, LEG_POLY, poly_length))
            strip_li(row, index, near + 0.1)
            strip_metal(row, index, near + 0.1)
            if "out" in taps:
                stack(*row.heads[-1][1])
    row.poly_bottom, row.poly_top = near, centre + poly_length / 2 + HEAD

    # source tap level with the near heads
    row.source_tap = (x, near + HEAD / 2)
    strip_metal(row, source, row.source_tap[1])
    if "source" in taps:
        stack(*row.source_tap)
    return row


def implant_over_resistors(x1, y1, x2, y2):
    rect("rpm", x1, y1, x2, y2)
    rect("psdm", x1, y1, x2, y2)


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


# cut, metals below and above, cut size, spacing and the metals' enclosure
VIAS = {1: ("via1", "met1", "met2", 0.15, 0.17, 0.085), 3: ("via3", "met3", "met4", 0.2, 0.2, 0.1)}


def via_block(x1, y1, x2, y2, level=1):
    """two metals over one box, joined by as many vias as it holds"""
    cut, lower, upper, size, space, inset = VIAS[level]
    rect(lower, x1, y1, x2, y2)
    rect(upper, x1, y1, x2, y2)
    cuts(cut, x1 + inset, y1 + inset, x2 - inset, y2 - inset, size, space)


def via3(x, y):
    # pads of 0.5 um keep a lone via3 above the metals' minimum area
    centred("via3", x, y, 0.2, 0.2)
    centred("met3", x, y, 0.5, 0.5)
    centred("met4", x, y, 0.5, 0.5)


def instance(name, x, y, mirror=False):
    """a drawn cell from build/gds placed at (x, y), mirrored about its own y axis where asked"""
    cell = layout.cell(name)
    if cell is None:
        source = db.Layout()
        source.read(os.path.join(OUTPUT, name + ".gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
    rotation = db.Trans.M90 if mirror else db.Trans.R0
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, nm(x), nm(y))))


def pin(text, layer, x1, y1, x2, y2):
    """a port's pin shape with its label at the centre"""
    rect(layer + "_pin", x1, y1, x2, y2)
    label(layer, text, (x1 + x2) / 2, (y1 + y2) / 2)


def save():
    """write the cell to build/gds/CELL.gds"""
    os.makedirs(OUTPUT, exist_ok=True)
    layout.write(os.path.join(OUTPUT, top.name + ".gds"))
