"""Wire capacitance of named nets in an extracted netlist."""

import argparse
import re
import sys
from collections import defaultdict

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
VALUE = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
SUPPLIES = ("vss", "vddg", "vdd")

# The fast nets of the read path and their wire budgets (fF), as the floorplan sets them
BUDGETS = {
    "outp": 10, "outn": 10, "xsa_xp": 8, "xsa_xn": 8, "xsa_tail": 8,
    "xsr_setb": 6, "xsr_rstb": 6, "xsr_q": 6, "xsr_qb": 6,
    "fire": 10, "clr": 10, "xsr_clrb": 10,
    "fire_b": 15, "en_b": 15, "rst": 15,
    "xtiming_tripb": 8, "xtiming_fired": 8, "xtiming_rep": 8,
    "dec": 20, "ref": 20,
}


def farads(text):
    """A SPICE value in farads: 1.5e-15, 2f or 0.3p."""
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    number, unit = match.groups()
    unit = unit.lower()
    if unit.startswith("meg"):
        raise ValueError(f"not a capacitance: {text!r}")
    prefix = unit[:1]
    if prefix not in SCALE or unit[1:] not in ("", "f"):
        raise ValueError(f"not a capacitance: {text!r}")
    return float(number) * SCALE[prefix]


def wire_caps(lines):
    """Sum each net's wire capacitors: net -> (total, to supplies, {neighbour: value}), in fF."""
    total = defaultdict(float)
    supply = defaultdict(float)
    coupling = defaultdict(lambda: defaultdict(float))
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4 or "=" in words[3]:
            raise ValueError(f"line {number}: capacitor without a value: {line.strip()!r}")
        first, second = words[1].lower(), words[2].lower()
        value = farads(words[3]) * 1e15
        for net, other in ((first, second), (second, first)):
            if net == other:
                continue
            total[net] += value
            if other in SUPPLIES or other == "0":
                supply[net] += value
            else:
                coupling[net][other] += value
    return {net: (total[net], supply[net], dict(coupling[net])) for net in total}


def report(caps, nets, budgets=BUDGETS):
    """Rows of net, total, to supplies, largest neighbour, budget; a net not found is an error."""
    rows = []
    for net in nets:
        key = net.lower()
        if key not in caps:
            raise KeyError(f"net {net} has no wire capacitor in the netlist")
        value, supply, coupling = caps[key]
        neighbour, most = max(coupling.items(), key=lambda item: item[1]) if coupling else ("-", 0.0)
        rows.append((net, value, supply, neighbour, most, budgets.get(key)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*", help="default: the read path's fast nets")
    args = parser.parse_args(argv)
    nets = args.nets or list(BUDGETS)
    try:
        with open(args.netlist) as stream:
            caps = wire_caps(stream)
        rows = report(caps, nets)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"wirecap: {error}")
    print(f"{'net':16s} {'wire fF':>8s} {'supplies':>9s}  {'largest neighbour':24s} {'budget':>6s}")
    over = 0
    for net, value, supply, neighbour, most, budget in rows:
        flag = ""
        if budget is not None and value > budget:
            flag = "  over"
            over += 1
        limit = f"{budget:6.0f}" if budget is not None else "     -"
        print(f"{net:16s} {value:8.2f} {supply:9.2f}  {neighbour:16s} {most:7.2f} {limit}{flag}")
    print(f"{len(nets)} nets, {over} over their wire budget")


if __name__ == "__main__":
    main()
