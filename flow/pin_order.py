import re
import sys
from pathlib import Path

ANALOG_PINS_FILE = Path(__file__).resolve().parent / "analog_pins.txt"
LAYER = "met2"
PITCH_UM = 0.46


class PinError(Exception):
    pass


def analog_pins(path=ANALOG_PINS_FILE):
    try:
        names = Path(path).read_text().split()
    except OSError as error:
        raise PinError(f"{path}: cannot be read ({error.strerror})") from None
    if not names or len(set(names)) != len(names):
        raise PinError(f"{path}: expected distinct pin names, found {names!r}")
    return names


def integer(token, path, what):
    try:
        return int(token)
    except ValueError:
        raise PinError(f"{path}: {what} is not an integer: {token!r}") from None


def point(tokens, at, path):
    if tokens[at:at + 1] != ["("] or tokens[at + 3:at + 4] != [")"]:
        raise PinError(f"{path}: expected a point at {' '.join(tokens[at:at + 4])!r}")
    return integer(tokens[at + 1], path, "x"), integer(tokens[at + 2], path, "y")


def header(text, path):
    units = re.findall(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.MULTILINE)
    if len(units) != 1:
        raise PinError(f"{path}: expected one UNITS DISTANCE MICRONS line, found {len(units)}")
    die = re.findall(r"^\s*DIEAREA\s+(.*?);", text, re.MULTILINE | re.DOTALL)
    if len(die) != 1:
        raise PinError(f"{path}: expected one DIEAREA, found {len(die)}")
    tokens = die[0].replace("(", " ( ").replace(")", " ) ").split()
    if len(tokens) != 8:
        raise PinError(f"{path}: the die is not a rectangle: {die[0].strip()!r}")
    (x0, y0), (x1, y1) = point(tokens, 0, path), point(tokens, 4, path)
    return int(units[0]), (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def pin_statements(text, path):
    found = re.findall(r"^\s*PINS\s+(\d+)\s*;(.*?)^\s*END\s+PINS\b", text, re.MULTILINE | re.DOTALL)
    if len(found) != 1:
        raise PinError(f"{path}: expected one PINS section, found {len(found)}")
    declared, body = found[0]
    statements = [s.split() for s in body.replace("(", " ( ").replace(")", " ) ").split(";")]
    statements = [s for s in statements if s]
    if len(statements) != int(declared):
        raise PinError(f"{path}: PINS declares {declared} pins and holds {len(statements)}")
    return statements


def shapes(statement, path):
    """Name, use and every (layer, x0, y0, x1, y1) of one pin, in database units."""
    if len(statement) < 2 or statement[0] != "-":
        raise PinError(f"{path}: a pin statement begins with {' '.join(statement[:2])!r}")
    name, use = statement[1], "SIGNAL"
    ports = [[]]
    boxes = []
    at = 2
    while at < len(statement):
        if statement[at] != "+":
            raise PinError(f"{path}: pin {name}: unexpected {statement[at]!r}")
        keyword = statement[at + 1] if at + 1 < len(statement) else ""
        at += 2
        if keyword == "PORT":
            if ports[-1] or boxes:
                ports.append([])
        elif keyword == "USE":
            use = statement[at]
            at += 1
        elif keyword in ("NET", "DIRECTION", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY"):
            at += 1
        elif keyword == "SPECIAL":
            pass
        elif keyword == "LAYER":
            layer = statement[at]
            at += 1
            while statement[at] in ("MASK", "SPACING", "DESIGNRULEWIDTH"):
                at += 2
            first, second = point(statement, at, path), point(statement, at + 4, path)
            ports[-1].append((layer, first, second))
            at += 8
        elif keyword in ("PLACED", "FIXED", "COVER"):
            origin = point(statement, at, path)
            orient = statement[at + 4] if at + 4 < len(statement) else ""
            if orient != "N":
                raise PinError(f"{path}: pin {name}: orientation {orient!r} is not read")
            for layer, first, second in ports[-1]:
                xs = sorted((origin[0] + first[0], origin[0] + second[0]))
                ys = sorted((origin[1] + first[1], origin[1] + second[1]))
                boxes.append((layer, xs[0], ys[0], xs[1], ys[1]))
            ports[-1] = []
            at += 5
        else:
            raise PinError(f"{path}: pin {name}: {keyword!r} is not read")
    return name, use, boxes


def top_edge_order(def_path, names, layer=LAYER, pitch_um=PITCH_UM):
    """Centres in um of the named pins, checked to lie on the top edge in that order, at the pitch."""
    try:
        text = Path(def_path).read_text()
    except OSError as error:
        raise PinError(f"{def_path}: cannot be read ({error.strerror})") from None
    text = re.sub(r"#.*", "", text)
    units, (_, _, _, top) = header(text, def_path)
    pitch = round(pitch_um * units)

    pins = {}
    for statement in pin_statements(text, def_path):
        try:
            name, use, boxes = shapes(statement, def_path)
        except IndexError:
            raise PinError(f"{def_path}: pin statement cut short: {' '.join(statement)!r}") from None
        pins[name] = (use, boxes)

    centres = []
    for name in names:
        if name not in pins:
            raise PinError(f"{def_path}: no pin {name}")
        boxes = pins[name][1]
        if not boxes:
            raise PinError(f"{def_path}: pin {name} is not placed")
        for box in boxes:
            if box[0] != layer or box[4] != top:
                raise PinError(f"{def_path}: pin {name} is on {box[0]} at y {box[2]} to {box[4]}, "
                               f"not {layer} at the top edge (y {top})")
        # twice the centre, to stay in whole database units
        doubled = {box[1] + box[3] for box in boxes}
        if len(doubled) != 1:
            raise PinError(f"{def_path}: pin {name} has shapes at more than one x")
        centres.append(doubled.pop())

    for left, right, x_left, x_right in zip(names, names[1:], centres, centres[1:]):
        if x_right <= x_left:
            raise PinError(f"{def_path}: {right} is not right of {left}")
    for left, right, x_left, x_right in zip(names, names[1:], centres, centres[1:]):
        if x_right - x_left != 2 * pitch:
            raise PinError(f"{def_path}: {right} is {(x_right - x_left) / 2 / units:g} um right of {left}, "
                           f"not {pitch / units:g} um")

    for name, (use, boxes) in pins.items():
        if name in names or use in ("POWER", "GROUND"):
            continue
        if any(box[4] == top for box in boxes):
            raise PinError(f"{def_path}: pin {name} is on the top edge too")

    return [x / 2 / units for x in centres]


def main(argv):
    if len(argv) != 2:
        print("usage: pin_order.py DEF", file=sys.stderr)
        return 2
    try:
        names = analog_pins()
        centres = top_edge_order(argv[1], names)
    except PinError as error:
        print(f"error: pin order: {error}", file=sys.stderr)
        return 1
    print(f"pins: {len(names)} on the top edge in order on {LAYER}, {names[0]} at x {centres[0]:g} um "
          f"to {names[-1]} at x {centres[-1]:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
