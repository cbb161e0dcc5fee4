#!/usr/bin/env python3
# ============================================================================
# merge_extracted.py    Parallel units of an extraction merged by group
# ============================================================================

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

GENERATED = "* {cell}, merged from Magic's C-only extraction by layout/merge_extracted.py"

DEVICE = re.compile(r"sky130_fd_pr__[np]fet_\w+")
GEOMETRY = ("ad", "as", "pd", "ps")

# Widths and lengths of the same unit agree to this fraction
SIZE_TOLERANCE = 1e-3


class MergeError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    values: dict


@dataclass
class Netlist:
    ports: list
    devices: list = field(default_factory=list)
    others: list = field(default_factory=list)


# ============================================================================
# Reading
# ============================================================================

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)",
                         word.lower())
    if not match:
        raise MergeError(f"'{word}' is not a number")
    return float(match[1]) * SCALES[match[2]]


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuit(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MergeError(f"cannot read {path}: {error.strerror}") from None

    netlist, inside = None, False
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            netlist, inside = Netlist(ports=words[2:]), True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            device = parse_device(line)
            if device:
                netlist.devices.append(device)
            else:
                check_wire(line)
                netlist.others.append(line)
    if netlist is None:
        raise MergeError(f"{path} has no .subckt {cell}")
    if inside:
        raise MergeError(f"{path} ends inside .subckt {cell}")
    return netlist


def parse_device(line):
    words = line.split()
    if words[0][0].upper() != "X":
        return None
    models = [index for index, word in enumerate(words) if DEVICE.fullmatch(word)]
    if not models:
        return None
    place = models[0]
    if place != 5:
        raise MergeError(f"'{line[:80]}' does not have four nodes before its model")
    values = {}
    for word in words[place + 1:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise MergeError(f"'{word}' in '{line[:80]}' is not key=value")
        values[key.lower()] = number(value)
    for key in ("w", "l"):
        if key not in values:
            raise MergeError(f"'{line[:80]}' has no {key}")
    return Device(words[0], words[1:5], words[place], values)


def check_wire(line):
    words = line.split()
    if words[0][0].upper() in "CR":
        if len(words) < 4:
            raise MergeError(f"'{line[:80]}' has no value")
        number(words[3])


# ============================================================================
# Matching
# ============================================================================

def same_size(first, second):
    return all(abs(first.values[key] - second.values[key])
               <= SIZE_TOLERANCE * second.values[key] for key in ("w", "l"))


def orders(nodes):
    """The two terminal orders of a MOSFET, drain and source exchanged."""
    drain, gate, source, body = nodes
    return [(drain, gate, source, body), (source, gate, drain, body)]


def fits(drawn, wanted, names):
    """The schematic nodes that the drawn nodes take, or None."""
    for order in orders(drawn):
        taken, known = {}, set(names.values())
        for net, target in zip(order, wanted):
            if net in names:
                if names[net] != target:
                    break
            elif taken.get(net, target) != target or target in known:
                break
            else:
                taken[net] = target
        else:
            return order, taken
    return None


def oriented(device, names, wanted):
    """The unit with its drain on the schematic's drain net, junctions included."""
    if names.get(device.nodes[0]) == wanted.nodes[0]:
        return device
    values = dict(device.values)
    for drain, source in (("ad", "as"), ("pd", "ps")):
        if drain in values and source in values:
            values[drain], values[source] = values[source], values[drain]
    drain, gate, source, body = device.nodes
    return Device(device.name, [source, gate, drain, body], device.model, values)


def merge(schematic, extracted):
    if [port.lower() for port in schematic.ports] != [port.lower() for port in extracted.ports]:
        raise MergeError(f"the ports differ: {' '.join(extracted.ports)} against {' '.join(schematic.ports)}")
    names = {port: port for port in schematic.ports}

    # Drawn units that share every node are one group
    groups = defaultdict(list)
    for device in extracted.devices:
        groups[(device.model, *sorted([device.nodes[0], device.nodes[2]]), device.nodes[1], device.nodes[3])].append(device)
    groups = list(groups.values())

    # Inner nets take the schematic's names from units whose other nodes
    # are known, so the loop runs until nothing more can be placed.
    placed = {}
    while True:
        progress = False
        for group in groups:
            first = group[0]
            key = id(group)
            if key in placed:
                continue
            candidates = []
            for wanted in schematic.devices:
                if wanted.model != first.model or not same_size(first, wanted):
                    continue
                if any(wanted is taken for taken, _ in placed.values()):
                    continue
                found = fits(first.nodes, wanted.nodes, names)
                if found:
                    candidates.append((wanted, found))
            if len(candidates) == 1:
                wanted, (order, taken) = candidates[0]
                names.update(taken)
                placed[key] = (wanted, [oriented(device, names, wanted) for device in group])
                progress = True
        if not progress:
            break

    unplaced = [group[0] for group in groups if id(group) not in placed]
    if unplaced:
        sample = unplaced[0]
        raise MergeError(f"{len(unplaced)} drawn groups match no schematic device, "
                         f"for example {sample.name} on {' '.join(sample.nodes)}")

    merged = []
    for wanted in schematic.devices:
        units = [device for other, group in placed.values() if other is wanted for device in group]
        expected = round(wanted.values.get("m", 1))
        if len(units) != expected:
            raise MergeError(f"{wanted.name} has {len(units)} drawn units, and the schematic {expected}")
        values = {"w": wanted.values["w"], "l": wanted.values["l"]}
        for key in GEOMETRY:
            drawn = [device.values[key] for device in units if key in device.values]
            if drawn:
                values[key] = sum(drawn) / len(drawn)
        values["m"] = values["mult"] = len(units)
        merged.append(Device(wanted.name, wanted.nodes, wanted.model, values))
    return merged, names


# ============================================================================
# Writing
# ============================================================================

def renamed(line, names):
    words = line.split()
    if words[0][0].upper() in "CR" and len(words) >= 4:
        words[1:3] = [names.get(net, net) for net in words[1:3]]
    return " ".join(words)


def write(path, cell, schematic, merged, names, others):
    lines = [GENERATED.format(cell=cell), f".subckt {cell} {' '.join(schematic.ports)}"]
    for device in merged:
        sizes = " ".join(f"{key}={device.values[key]:.6g}" for key in ("w", "l", *GEOMETRY, "m", "mult")
                         if key in device.values)
        lines.append(f"{device.name} {' '.join(device.nodes)} {device.model} {sizes}")
    lines += [renamed(line, names) for line in others]
    lines += [f".ends {cell}", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def capacitance(lines):
    total = 0.0
    for line in lines:
        words = line.split()
        if words[0][0].upper() == "C" and len(words) >= 4 and words[1] != words[2]:
            total += number(words[3])
    return total


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel units of an extracted cell by schematic group.")
    parser.add_argument("--cell", default="pharb_core")
    parser.add_argument("--schematic", type=Path, default=Path("spice/pharb_core.spice"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted/pharb_core.spice"))
    parser.add_argument("--out", type=Path, default=Path("build/extracted/pharb_core_merged.spice"))
    arguments = parser.parse_args(argv)

    try:
        schematic = read_subcircuit(arguments.schematic, arguments.cell)
        extracted = read_subcircuit(arguments.extracted, arguments.cell)
        merged, names = merge(schematic, extracted)
        write(arguments.out, arguments.cell, schematic, merged, names, extracted.others)
    except MergeError as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1

    units = sum(device.values["m"] for device in merged)
    print(f"{len(extracted.devices)} drawn units merged into {len(merged)} devices ({units:g} units), "
          f"{capacitance(extracted.others) * 1e15:.1f} fF of wiring kept, written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
