# ============================================================================
# coupling.py    Coupling between the mirror outputs' nets
# ============================================================================

import argparse
import sys
from collections import defaultdict
from itertools import combinations
from pathlib import Path

from merge_extracted import MergeError, joined_lines, number

OUTPUTS = ("LNA", "MIX", "VCO", "BB")
PARTS   = 4
OTHERS  = ("VBP", "DM", "DREP", "DC")
MIRRORS = ("DM", "DREP", "DC")

# VBPO holds about 20 pF of gate, so 200 fF from VBP passes 1% of a 60 mV
# step while the outputs are held.
GATES_LIMIT   = 200.0

# DREP swings by about 1 V when the replica is steered and DM moves with
# every trial, while each output must hold its current within 1%.
MIRRORS_LIMIT = 1.0


def drains(output):
    return [f"D{output}{part}" for part in range(PARTS)]


def read_capacitors(path):
    """Capacitance between each unordered pair of different nets, in fF."""
    between = defaultdict(float)
    for line in joined_lines(Path(path).read_text()):
        words = line.split()
        if words[0][0].upper() != "C" or len(words) < 4 or words[1] == words[2]:
            continue
        between[frozenset(words[1:3])] += number(words[3]) * 1e15
    return between


def total(between, first, second):
    pairs = [(one, other, between.get(frozenset((one, other)), 0.0)) for one in first for other in second]
    largest = max(pairs, key=lambda pair: pair[2])
    return sum(value for _, _, value in pairs), largest


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the coupling between the outputs' nets of an extraction.")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted/pharb_core.spice"))
    arguments = parser.parse_args(argv)

    try:
        between = read_capacitors(arguments.extracted)
    except (OSError, MergeError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1

    # Output against output
    print(f"{'outputs':<10} {'total fF':>9}   {'largest pair':<14} {'fF':>7}")
    for first, second in combinations(OUTPUTS, 2):
        value, (one, other, most) = total(between, drains(first), drains(second))
        print(f"{first + '-' + second:<10} {value:9.2f}   {one + '-' + other:<14} {most:7.2f}")

    # Output against the gate and the other mirror drains
    over = []
    print()
    print((f"{'output':<10}" + "".join(f" {net + ' fF':>9} " for net in OTHERS)).rstrip())
    for output in OUTPUTS:
        line = f"{output:<10}"
        for net in OTHERS:
            value = total(between, drains(output), [net])[0]
            flagged = net in MIRRORS and value > MIRRORS_LIMIT
            line += f" {value:9.2f}" + ("*" if flagged else " ")
            if flagged:
                over.append((output, net, value))
        print(line.rstrip())
    print(f"* above {MIRRORS_LIMIT:.0f} fF from an output's drains to {', '.join(MIRRORS)}")

    # The outputs' gate against the master's gate and the mirror drains
    gates = between.get(frozenset(("VBP", "VBPO")), 0.0)
    print()
    print(f"{'gates':<10} {'total fF':>9}   {'limit fF':>9}")
    print(f"{'VBP-VBPO':<10} {gates:9.2f}   {GATES_LIMIT:9.2f}")
    print()
    print(f"{'VBPO':<10}" + "".join(f" {name + ' fF':>9}" for name in (*OUTPUTS, *MIRRORS)))
    values = [total(between, drains(output), ["VBPO"])[0] for output in OUTPUTS]
    values += [total(between, [net], ["VBPO"])[0] for net in MIRRORS]
    print(f"{'':<10}" + "".join(f" {value:9.2f}" for value in values))
    for output, net, value in over:
        print(f"coupling: {output}-{net} is {value:.2f} fF, above {MIRRORS_LIMIT:.0f} fF", file=sys.stderr)
    if gates >= GATES_LIMIT:
        print(f"coupling: VBP-VBPO is {gates:.2f} fF, at or above {GATES_LIMIT:.0f} fF", file=sys.stderr)
    return 1 if over or gates >= GATES_LIMIT else 0


if __name__ == "__main__":
    sys.exit(main())
