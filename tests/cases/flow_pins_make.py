from pathlib import Path

HERE = Path(__file__).resolve().parent
ANALOG_PINS = (HERE.parent.parent / "flow" / "analog_pins.txt").read_text().split()
HOST_PINS = {"rst_n": "INPUT", "start": "INPUT", "done": "OUTPUT"}
TOP = 50362


def pin(name, direction, x, y):
    return (f"    - {name} + NET {name} + DIRECTION {direction} + USE SIGNAL\n"
            f"      + PORT\n"
            f"        + LAYER met2 ( -70 -242 ) ( 70 243 )\n"
            f"        + PLACED ( {x} {y} ) N ;\n")


def design(order, note):
    pins = ["    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER\n"
            "      + PORT\n"
            "        + LAYER met5 ( -20000 -800 ) ( 20000 800 )\n"
            "        + FIXED ( 25000 40000 ) N ;\n"]

    # analog-facing pins at the metal2 pitch, host pins on the bottom edge
    for index, name in enumerate(order):
        pins.append(pin(name, "INPUT" if name in ("clk", "cmp") else "OUTPUT", 10230 + 460 * index, TOP))
    for index, (name, direction) in enumerate(HOST_PINS.items()):
        pins.append(pin(name, direction, 12990 + 920 * index, 242))

    return (f"# written by flow_pins_make.py, {note}\n"
            "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"[]\" ;\nDESIGN rawl_fsm ;\n"
            "UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 50605 50605 ) ;\n"
            f"PINS {len(pins)} ;\n" + "".join(pins) + "END PINS\nEND DESIGN\n")


def main():
    (HERE / "flow_pins_ordered.def").write_text(
        design(ANALOG_PINS, "the analog-facing pins in order on the top edge"))

    swapped = list(ANALOG_PINS)
    left, right = swapped.index("pub_on[3]"), swapped.index("pub_on[2]")
    swapped[left], swapped[right] = swapped[right], swapped[left]
    (HERE / "flow_pins_swapped.def").write_text(design(swapped, "pub_on[3] and pub_on[2] swapped"))


if __name__ == "__main__":
    main()
