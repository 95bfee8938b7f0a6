#!/usr/bin/env python3
"""Extracted wiring capacitance of chosen nets in a flat netlist from signoff extract, beside the wire loads
that the schematic of rawl_analog estimated before the top was drawn."""
import argparse
import math
import re
import sys
from pathlib import Path

# estimates of the routes between the cells, in fF
CONTROLS = ["sense_pu", "sense_pd"] + [f"{row}_on{bit}" for row in ("pua", "pub", "pdn") for bit in range(6, -1, -1)]
ESTIMATES_FF = {"zq": 60.0, "npd": 40.0, "vsen": 15.0, "vrefs": 15.0, "vref": 20.0, "cmp": 10.0, "clk": 25.0,
                "cmp_en": 25.0} | {name: 8.0 for name in CONTROLS}

# SPICE scale factors, in any case; "meg" is tried before "m"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?(f)?", re.IGNORECASE)

# nodes ahead of the value or model, by element letter; X lists its nodes up to the subcircuit's name
NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "m": 4}


class InputError(Exception):
    pass


def farads(text, where):
    """A capacitor's value as Magic or signoff writes it: plain farads (7.0138e-16), or a scale such as 1.5f or 1.5fF."""
    match = VALUE.fullmatch(text)
    if not match:
        raise InputError(f"{where}: '{text}' is not a capacitance")
    value = float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise InputError(f"{where}: {text} is not finite")
    return value


def statements(path):
    """(line number, fields) of each statement, with continuation lines joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise InputError(f"{path}, line {number}: a continuation with nothing to continue")
            joined[-1][1].extend(line[1:].split())
        else:
            joined.append((number, line.split()))
    return joined


def read_netlist(path):
    """({net: total capacitance in F}, every net that the subcircuit holds), from one flat .subckt."""
    loads, nets, subcircuits, inside = {}, set(), 0, False
    for number, fields in statements(path):
        where = f"{path}, line {number}"
        keyword = fields[0].lower()
        if keyword == ".subckt":
            subcircuits += 1
            if subcircuits > 1:
                raise InputError(f"{where}: a second subcircuit, and a flat netlist holds one")
            nets.update(fields[2:])
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if keyword.startswith("."):
            continue
        if not inside:
            raise InputError(f"{where}: '{fields[0]}' lies outside the subcircuit")
        letter = keyword[0]
        if letter == "x":
            parameters = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
            terminals = fields[1:parameters - 1]
        elif letter in NODES:
            terminals = fields[1:1 + NODES[letter]]
        else:
            raise InputError(f"{where}: element {fields[0]} is of no kind that an extracted netlist holds")
        if len(terminals) < NODES.get(letter, 1) or len(fields) < len(terminals) + 2:
            raise InputError(f"{where}: {fields[0]} is cut short")
        nets.update(terminals)
        if letter == "c":
            if len(fields) != 4:
                raise InputError(f"{where}: '{' '.join(fields)}' is not 'name net net value'")
            value = farads(fields[3], where)
            first, second = terminals
            # a capacitor with both ends on one net loads nothing
            if first != second:
                for net in terminals:
                    loads[net] = loads.get(net, 0.0) + value
    if subcircuits == 0:
        raise InputError(f"{path} holds no .subckt")
    return loads, nets


def wire_loads(path, names):
    """[(net, estimate in fF or None, extracted in fF)] in the order asked."""
    loads, nets = read_netlist(path)
    missing = [name for name in names if name not in nets]
    if missing:
        raise InputError(f"{path} holds no net {', '.join(missing)}")
    return [(name, ESTIMATES_FF.get(name), loads.get(name, 0.0) * 1e15) for name in names]


def plain_lines(rows):
    lines = ["net estimate_fF extracted_fF"]
    for name, estimate, extracted in rows:
        lines.append(f"{name} {'-' if estimate is None else f'{estimate:g}'} {extracted:.3f}")
    return lines


def rst_table(rows):
    header = ("Net", "Estimate (fF)", "Extracted (fF)")
    cells = [(f"``{name}``", "" if estimate is None else f"{estimate:g}", f"{extracted:.1f}")
             for name, estimate, extracted in rows]
    widths = [max(len(row[column]) for row in [header] + cells) for column in range(3)]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in cells] + [rule]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat extracted netlist, such as build/extracted/rawl_analog.spice")
    parser.add_argument("nets", nargs="*", help="nets to report (default: every net with an estimate)")
    parser.add_argument("--rst", action="store_true", help="print a reStructuredText table for the datasheet")
    args = parser.parse_args(argv)

    try:
        rows = wire_loads(args.netlist, args.nets or list(ESTIMATES_FF))
    except InputError as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    print("\n".join(rst_table(rows) if args.rst else plain_lines(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
