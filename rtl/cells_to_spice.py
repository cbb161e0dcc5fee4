#!/usr/bin/env python3
# ============================================================================
# cells_to_spice.py    Kit transistor-cell view of the routed trim logic
# ============================================================================
"""Write the routed trim logic as the kit's transistor cells inside pharb_trim_io.

The XSPICE gates draw no supply current, so a bench that must count the
logic's own current includes this view in place of spice/pharb_trim_io.spice
and the gate netlist.
"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

OUTPUTS = ["LNA", "MIX", "VCO", "BB"]
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"1'b0": "VSS", "1'h0": "VSS", "1'b1": "VDD", "1'h1": "VDD"}

# Logic port bits to pins, and to the buffer inputs of the outputs
INPUTS = {"clk": "CLK", "rst_n": "RST_N", "cal_en": "CAL_EN", "cmp": "CMP",
          **{f"en[{index}]": f"EN_{name}" for index, name in enumerate(OUTPUTS)},
          **{f"ratio[{2 * index + bit}]": f"RATIO_{name}{bit}"
             for index, name in enumerate(OUTPUTS) for bit in range(2)}}
BUFFERED = {**{f"code[{bit}]": f"B{bit}" for bit in range(8)},
            **{name: name.upper() for name in ("half", "cap_rst", "rep_en", "strobe", "done", "hold")},
            **{f"sub[{4 * index + group}]": f"S_{name}{group}"
               for index, name in enumerate(OUTPUTS) for group in range(4)}}

PORTS = (["VDD", "VSS", "CLK", "RST_N", "CAL_EN", "CMP"] + [f"EN_{name}" for name in OUTPUTS]
         + [f"RATIO_{name}{bit}" for name in OUTPUTS for bit in range(2)]
         + [f"B{bit}" for bit in range(8)] + ["HALF", "CAP_RST", "REP_EN", "STROBE", "DONE", "HOLD"]
         + [f"S_{name}{group}" for name in OUTPUTS for group in range(4)])

BUFFER = "sky130_fd_sc_hd__buf_2"
TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bdhoBDHO][0-9a-fA-FxzXZ_]+|\d+|\S")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit cell library
# ----------------------------------------------------------------------------
def library(path):
    """Pin order of every cell, and whether its subcircuit holds a device."""
    cells = {}
    name = None
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read the cell library: {error}") from None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name and keyword[0] in "xmrcdq":
            cells[name]["devices"] += 1
    if not cells:
        raise NetlistError(f"{path} defines no subcircuit")
    return cells


# ----------------------------------------------------------------------------
# Routed netlist
# ----------------------------------------------------------------------------
def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return [token[1:] if token.startswith("\\") else token for token in TOKEN.findall(text)]


def parse(text, top="pharb_trim"):
    """Ports, instances and assignments of the top module of a flat netlist."""
    words = tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise NetlistError("netlist ends early")
        word = words[position]
        if expected is not None and word != expected:
            raise NetlistError(f"expected '{expected}', found '{word}'")
        position += 1
        return word

    def statement():
        body = []
        while words[position] != ";":
            body.append(take())
        take(";")
        return body

    def net():
        name = take()
        if name in CONSTANTS or name == "{":
            if name == "{":
                raise NetlistError("concatenations are not supported")
            return name
        if position < len(words) and words[position] == "[":
            take("[")
            index = take()
            take("]")
            return f"{name}[{index}]"
        return name

    while position < len(words) and words[position] != "module":
        position += 1
    take("module")
    if take() != top:
        raise NetlistError(f"the first module is not {top}")
    statement()

    ports, instances, assigns = {}, [], []
    while True:
        word = words[position] if position < len(words) else None
        if word is None:
            raise NetlistError("no endmodule")
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            body = statement()
            kind, rest = body[0], body[1:]
            width = None
            if rest[:1] == ["["]:
                width = (int(rest[1]), int(rest[3]))
                rest = rest[5:]
            for name in (item for item in rest if item != ","):
                if kind == "wire":
                    continue
                bits = [name] if width is None else [
                    f"{name}[{index}]" for index in range(min(width), max(width) + 1)]
                for bit in bits:
                    ports[bit] = kind
        elif word == "assign":
            take("assign")
            left = net()
            take("=")
            right = net()
            take(";")
            assigns.append((left, right))
        else:
            cell = take()
            name = take()
            take("(")
            pins = {}
            while words[position] != ")":
                if words[position] == ",":
                    take(",")
                    continue
                take(".")
                pin = take()
                take("(")
                pins[pin] = None if words[position] == ")" else net()
                take(")")
            take(")")
            take(";")
            instances.append((cell, name, pins))
    return ports, instances, assigns


# ----------------------------------------------------------------------------
# SPICE view
# ----------------------------------------------------------------------------
def spice(ports, instances, assigns, cells):
    """Subcircuit lines, with the cells that have no transistor model counted."""
    missing = set(INPUTS) | set(BUFFERED)
    missing -= set(ports)
    if missing or set(ports) - set(INPUTS) - set(BUFFERED):
        raise NetlistError(f"ports {sorted(ports)} are not those of pharb_trim")

    # Nets joined by assignments
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for left, right in assigns:
        parent[root(left)] = root(right)

    fixed = {**INPUTS, **{bit: BUFFERED[bit].lower() + "_a" for bit in BUFFERED}, **CONSTANTS}
    named = {}
    for net, node in fixed.items():
        group = root(net)
        if group in named and named[group] != node:
            raise NetlistError(f"{net} is joined to {named[group]}, which needs a device between them")
        named[group] = node

    used = set(named.values())

    def node(net):
        group = root(net)
        if group not in named:
            base = re.sub(r"[^\w]", "_", group)
            if base[0].isdigit() or base.lower() in ("gnd", "vdd", "vss"):
                base = "n" + base
            candidate, suffix = base, 1
            while candidate in used or candidate.upper() in PORTS:
                candidate, suffix = f"{base}_{suffix}", suffix + 1
            named[group] = candidate
            used.add(candidate)
        return named[group]

    lines, left_out = [], Counter()
    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{name}: {cell} is not in the kit's cell library")
        if cells[cell]["devices"] == 0:
            left_out[cell] += 1
            continue
        unknown = set(pins) - set(cells[cell]["pins"])
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {sorted(unknown)[0]}")
        instance = "x" + re.sub(r"[^\w]", "_", name)
        nodes = []
        for pin in cells[cell]["pins"]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pins.get(pin) is None:
                nodes.append(f"{instance}_{pin.lower()}_open")
            else:
                nodes.append(node(pins[pin]))
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
    return lines, left_out


def wrap(words, first, indent="+ ", width=79):
    lines, line = [], first
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line.strip() else line + word
    return lines + [line]


def buffers():
    width = max(len(pin) for pin in BUFFERED.values())
    return [f"x{pin.lower():<{width}} {pin.lower() + '_a':<{width + 2}} VSS VSS VDD VDD {pin:<{width}} {BUFFER}"
            for pin in BUFFERED.values()]


def io_ports(path):
    """Port list of pharb_trim_io in the XSPICE view."""
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+pharb_trim_io\s+(.*?)^(?!\+)", text, flags=re.S | re.M)
    if not match:
        raise NetlistError(f"{path} has no pharb_trim_io")
    return match.group(1).replace("+", " ").split()


def write(netlist, cells_path, out, io_view):
    if io_view and io_ports(io_view) != PORTS:
        raise NetlistError(f"the ports of pharb_trim_io in {io_view} have moved")
    cells = library(cells_path)
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the routed netlist: {error}") from None
    lines, left_out = spice(*parse(text), cells)
    counted = ", ".join(f"{count} {cell}" for cell, count in sorted(left_out.items())) or "none"

    text = ["* Generated by rtl/cells_to_spice.py from the routed netlist of make flow",
            f"* ({netlist}). Do not edit.", "*",
            "* The deck includes the kit's sky130_fd_sc_hd.spice and its models.",
            f"* Cells that hold no transistor (taps), left out: {counted}", ""]
    text += wrap(PORTS, ".subckt pharb_trim_io")
    text += ["", "* Routed logic"] + lines
    text += ["", "* Output buffers"] + buffers()
    text += ["", ".ends pharb_trim_io", ""]
    Path(out).write_text("\n".join(text))
    return len(lines), sum(left_out.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", required=True, help="6_final.v of the flow")
    parser.add_argument("--cells", required=True, help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("--io", help="spice/pharb_trim_io.spice, whose ports must match")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        written, left_out = write(args.netlist, args.cells, args.out, args.io)
    except NetlistError as error:
        sys.exit(f"cells_to_spice: {error}")
    print(f"{written} cells written to {args.out}, {left_out} without a transistor left out")


if __name__ == "__main__":
    main()
