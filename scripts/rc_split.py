# ============================================================================
# rc_split.py             wiring resistance of a drawn cell by net group
# ============================================================================
"""Writes copies of Magic's RC netlists in which only one group of nets keeps
its wiring resistance and every other wiring resistor is shorted (1
milliohm), so a bench run on each copy shows how much of the difference
from the capacitance-only netlist that group carries. Device resistors
(rppd bodies) and every capacitor are kept. The copy "all" keeps every
wiring resistor and "none" shorts them all.

    python3 -m scripts.rc_split build/extracted_rc build/rc_split

Each copy gets a folder of its own holding every cell, which the channel's
configuration takes with -D netlists=rc_split/COPY.
"""

import argparse
import re
import sys
from pathlib import Path

SHORT = "1e-3"

# Net groups of the limiting cells, by the name of the schematic net
GROUPS = {
    "vdd":    ("vdd",),
    "vss":    ("vss",),
    "tails":  ("tail1", "tail2", "tail3", "tailf", "afoot", "adeg", "sfoot"),
    "gates":  ("vbn", "vctrl", "vshift"),
    "signal": ("inp", "inn", "n1p", "n1n", "n2p", "n2n", "outp", "outn",
               "tap1a", "tap1b", "tap2a", "tap2b", "tap3a", "tap3b"),
}

# Magic names the wiring resistors Rw<n>; a node is NET or NET__piece.
WIRE = re.compile(r"^(Rw\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)


class SplitError(Exception):
    pass


def net(node):
    return node.split("__", 1)[0].lower()


def group(node):
    name = net(node)
    for key, nets in GROUPS.items():
        if name in nets:
            return key
    return "signal"


def shorted(lines, groups):
    """The netlist with every wiring resistor of the given groups shorted,
    and how many were. Nets that Magic left unnamed count as signal wiring."""
    out, count, wires = [], 0, 0
    for line in lines:
        found = WIRE.match(line)
        if found:
            wires += 1
            name, first, second, _ = found.groups()
            if net(first) != net(second):
                raise SplitError(f"{name} joins two nets, {first} and {second}")
            if group(first) in groups:
                line = f"{name} {first} {second} {SHORT}"
                count += 1
        out.append(line)
    if not wires:
        raise SplitError("no wiring resistor, so this is no RC netlist")
    return out, count


def split(source, target):
    cells = sorted(Path(source).glob("*.spice"))
    if not cells:
        raise SplitError(f"no netlist in {source}")
    every = set(GROUPS)
    variants = [(key, every - {key}) for key in GROUPS] + [("all", set()), ("none", every)]
    counts = {}
    for variant, groups in variants:
        folder = Path(target, variant)
        folder.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            lines, count = shorted(cell.read_text().splitlines(), groups)
            (folder / cell.name).write_text("\n".join(lines) + "\n")
            counts[(variant, cell.stem)] = count
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="RC netlists with one net group's wiring shorted")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        counts = split(args.source, args.target)
    except (SplitError, OSError) as error:
        print(f"rc_split: {error}", file=sys.stderr)
        return 1
    for (group, cell), count in sorted(counts.items()):
        print(f"{group:8s} {cell:22s} {count:6d} wiring resistors shorted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
