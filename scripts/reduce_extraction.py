#!/usr/bin/env python3
# Ground the smallest coupling capacitors of an extracted netlist

import argparse
import re
import sys
from pathlib import Path

GROUND = "vss"
THRESHOLD_F = 1e-16

CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)


class ReduceError(Exception):
    pass


def reduce(text, threshold=THRESHOLD_F, ground=GROUND):
    """Move coupling capacitors below threshold to ground at both ends.

    Each such capacitor between nets a and b is removed and its value added
    to a capacitor from a to ground and one from b to ground, so every net
    keeps its total capacitance. Capacitors to ground, and couplings at or
    above the threshold, are kept as they are. Returns the new text and the
    number of couplings moved.
    """
    if threshold <= 0:
        raise ReduceError(f"threshold must be positive, got {threshold:g}")
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1 or not any(line.lower().startswith(".subckt") for line in lines):
        raise ReduceError("expected exactly one .subckt with its .ends")

    kept, grounded, moved = [], {}, 0
    for number, line in enumerate(lines, 1):
        if not line[:1].upper() == "C" or line.startswith("*"):
            kept.append(line)
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise ReduceError(f"line {number}: not a capacitor of two nets and a value: {line!r}")
        name, first, second, value = match.groups()
        try:
            farads = float(value)
        except ValueError:
            raise ReduceError(f"line {number}: {value!r} is not a number in farads") from None
        if farads < 0:
            raise ReduceError(f"line {number}: negative capacitance {farads:g}")
        if ground in (first, second) or farads >= threshold:
            kept.append(line)
            continue
        for net in (first, second):
            grounded[net] = grounded.get(net, 0.0) + farads
        moved += 1

    # add the grounded share of each net ahead of .ends
    added = [f"Cg{index} {net} {ground} {farads:.6g}" for index, (net, farads) in enumerate(sorted(grounded.items()))]
    end = next(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    return "\n".join(kept[:end] + added + kept[end:]) + "\n", moved


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--threshold", type=float, default=THRESHOLD_F)
    arguments = parser.parse_args(argv)
    try:
        text = Path(arguments.source).read_text()
        reduced, moved = reduce(text, arguments.threshold)
    except (OSError, ReduceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    header = f"* couplings below {arguments.threshold:g} F moved to {GROUND} by scripts/reduce_extraction.py\n"
    Path(arguments.target).write_text(header + reduced)
    print(f"reduce_extraction: {moved} couplings below {arguments.threshold:g} F grounded, wrote {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
