# ============================================================================
# pharb_core.py    Drawn matched unit array of PHARB
# ============================================================================

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# ============================================================================
# Layers
# ============================================================================

NWELL      = (64, 20)
DIFF       = (65, 20)
TAP        = (65, 44)
POLY       = (66, 20)
LICON      = (66, 44)
NPC        = (95, 20)
NSDM       = (93, 44)
PSDM       = (94, 20)
LI1        = (67, 20)
MCON       = (67, 44)
MET1       = (68, 20)
VIA1       = (68, 44)
MET2       = (69, 20)
VIA2       = (69, 44)
MET3       = (70, 20)
MET3_LABEL = (70, 5)

# ============================================================================
# Rules and spacings (nm, every value on the 5 nm grid)
# ============================================================================

GRID          = 5
SOURCE_DRAIN  = 290    # diffusion past the gate, kept equal to as = 0.29*w of the schematic
CONTACT       = 170    # licon.1, mcon.1
CONTACT_PITCH = 360    # mcon.2 spacing of 190 sets it, licon follows so the two stack
CONTACT_GATE  = 55     # licon.11
DIFF_CONTACT  = 60     # licon.5c, diffusion around a contact
LI_END        = 80     # li.5, li1 past a contact at a strip's end
M1_CONTACT    = 30     # m1 around mcon on the long sides
M1_END        = 60     # m1 around mcon at the ends
POLY_END      = 130    # poly.8
GATE_CONTACT  = 260    # licon.14 asks 190 and licon.9 235 to p diffusion
POLY_AROUND   = 80     # licon.8a
NPC_AROUND    = 100    # npc around the poly contact
GATE_LI       = 160    # li1 past the poly contact, for li.6 area
GATE_M1       = 90     # met1 past the gate mcon, for m1.6 area
IMPLANT       = 135    # nsdm and psdm past diffusion (125 asked); the two implants meet here
STUB          = 300    # met1 stub, a via1 with 75 each side
M1_SPACE      = 140    # m1.2
VIA1_SIZE     = 150
VIA1_END      = 85     # via.5a and m2 alike, on the long side of a stub or track
VIA2_SIZE     = 200
TRACK         = 300    # met2 track, holds via1 and via2 with room
TRACK_PITCH   = 440    # m2.2 spacing of 140
DRAIN_PITCH   = 600    # nfet drain tracks, 300 apart to halve their coupling
FIRST_TRACK   = 580    # lowest track centre, so a drain stub clears the source pad by m1.2
SHIELDED_DRAIN = 2480  # first drain track of a shielded array, 40 past the gate poly
SECOND_GATE   = 1640   # second gate track of a row, clear above the gate pads
COVERED_DRAIN = 2980   # first drain track of a separated array, its plate 145 past the drain pads
TAP_HEIGHT    = 340
TAP_GAP       = 300    # difftap.3 asks 270 from the unit's diffusion
TAP_CONTACT   = 500    # contact pitch along a tap strip
TAP_END       = 200    # licon.7 asks 120 of tap past its last contact
TAP_IMPLANT   = 125    # psdm and nsdm past a tap strip
BODY_LEFT     = 600    # tap strip past the first unit's poly end
BODY_RIGHT    = 700    # tap strip past the last unit's diffusion, beyond its poly head
RAIL_BOTTOM   = -615
RAIL_TOP      = -105   # one m1 space below the source pad
STRAP         = 600
STRAP_PITCH   = 1200   # m3.2 is 300
STRAP_GAP     = 1000   # between the array's last shape and its first strap
HOP           = 160    # met1 and met2 past the via1 where a track drops to met1
SHIELD_GAP    = 300    # met2 strip to a strap's landing pad
WELL_AROUND   = 600    # nwell past ntap and pdiff (180 asked)
ARRAY_GAP     = 12000  # between the nfet straps and the pfet straps


def snap(value):
    return int(round(value / GRID)) * GRID


def box(layer_shapes, left, bottom, right, top):
    layer_shapes.insert(db.Box(snap(left), snap(bottom), snap(right), snap(top)))


# ============================================================================
# Unit transistor
# ============================================================================
# Channel along y, source at the bottom and drain at the top. Each unit
# holds its own diffusion, gate contact and contact pads, and every unit is
# placed in the same orientation, so the halo-implanted source always faces
# the tap strip below it.

@dataclass
class Unit:
    cell: db.Cell
    width: int
    height: int
    pitch_x: int
    drain_stub: tuple
    gate_stub: tuple
    source_pad: tuple
    drain_pad: tuple
    gate_pad: tuple


def draw_unit(layout, name, width, length, pfet):
    cell = layout.create_cell(name)
    shapes = {layer: cell.shapes(layout.layer(*layer)) for layer in (DIFF, POLY, LICON, NPC, NSDM, PSDM, LI1, MCON, MET1)}
    height = 2 * SOURCE_DRAIN + length
    gate_bottom, gate_top = SOURCE_DRAIN, SOURCE_DRAIN + length

    box(shapes[DIFF], 0, 0, width, height)
    box(shapes[PSDM if pfet else NSDM], -IMPLANT, -IMPLANT, width + IMPLANT, height + IMPLANT)

    # Gate, contacted beside the diffusion
    contact_left = width + GATE_CONTACT
    contact_bottom = snap((gate_bottom + gate_top - CONTACT) / 2)
    box(shapes[POLY], -POLY_END, gate_bottom, contact_left + CONTACT + POLY_AROUND, gate_top)
    box(shapes[LICON], contact_left, contact_bottom, contact_left + CONTACT, contact_bottom + CONTACT)
    box(shapes[NPC], contact_left - NPC_AROUND, contact_bottom - NPC_AROUND,
        contact_left + CONTACT + NPC_AROUND, contact_bottom + CONTACT + NPC_AROUND)
    box(shapes[LI1], contact_left, contact_bottom - GATE_LI, contact_left + CONTACT, contact_bottom + CONTACT + GATE_LI)
    box(shapes[MCON], contact_left, contact_bottom, contact_left + CONTACT, contact_bottom + CONTACT)
    gate_centre = contact_left + CONTACT // 2
    gate_stub = (gate_centre - STUB // 2, gate_centre + STUB // 2)
    gate_pad = (gate_stub[0], contact_bottom - GATE_M1, gate_stub[1], contact_bottom + CONTACT + GATE_M1)
    box(shapes[MET1], *gate_pad)

    # Source and drain contact rows
    count = (width - 2 * DIFF_CONTACT + CONTACT_PITCH - CONTACT) // CONTACT_PITCH
    first = snap((width - (count * CONTACT_PITCH - (CONTACT_PITCH - CONTACT))) / 2)
    columns = [first + index * CONTACT_PITCH for index in range(count)]
    source_row = gate_bottom - CONTACT_GATE - CONTACT
    drain_row = gate_top + CONTACT_GATE
    for row in (source_row, drain_row):
        for left in columns:
            box(shapes[LICON], left, row, left + CONTACT, row + CONTACT)
        box(shapes[LI1], columns[0] - LI_END, row, columns[-1] + CONTACT + LI_END, row + CONTACT)

    # Source and drain pads over every contact
    for row in (source_row, drain_row):
        for left in columns:
            box(shapes[MCON], left, row, left + CONTACT, row + CONTACT)
    source_pad = (columns[0] - M1_END, source_row - M1_CONTACT, columns[-1] + CONTACT + M1_END, source_row + CONTACT + M1_CONTACT)
    drain_pad = (columns[0] - M1_END, drain_row - M1_CONTACT, columns[-1] + CONTACT + M1_END, drain_row + CONTACT + M1_CONTACT)
    box(shapes[MET1], *source_pad)
    box(shapes[MET1], *drain_pad)
    drain_centre = snap((drain_pad[0] + drain_pad[2]) / 2)
    drain_stub = (drain_centre - STUB // 2, drain_centre + STUB // 2)

    # One micron past the diffusion leaves 360 from the poly head to the
    # next unit's poly (poly.2 asks 210) and 400 in met1.
    pitch_x = width + 1000
    return Unit(cell, width, height, pitch_x, drain_stub, gate_stub, source_pad, drain_pad, gate_pad)


# ============================================================================
# Groups and dealing of slots
# ============================================================================
# A quarter slot stands for its four mirror images about both centre lines,
# so every group of a multiple of four units has its centroid exactly on
# the array's centre. The groups marked near_centre take the innermost
# quarter slots. The rest are dealt outwards by distance from the centre,
# each slot to the group furthest behind its share, so that every group has
# close to its share of each ring of distance and a quadratic gradient
# averages out as well as a linear one. Slots left over at the outside are
# fillers.

@dataclass
class Group:
    name: str
    units: int
    drain: str
    near_centre: bool = False
    gate: str = ""         # the array's gate unless given


@dataclass
class Array:
    name: str
    pfet: bool
    columns: int           # inner slots, without the dummy ring
    rows: int
    groups: list
    rail: str
    gate: str
    shield: bool = False   # the gate track and the gates lie under rail metal
    packed: bool = False   # a row's drain tracks are stacked from the groups it holds
    separate: bool = False # rail tracks and straps part the drains of different families
    unit: Unit | None = None
    pitch_y: int = 0
    slots: dict = field(default_factory=dict)   # (row, column) inner: (group, position)


NFET_FULL = [Group("diode", 592, "VBN"), Group("base", 544, "DB"),
             Group("bit0", 8, "D0", near_centre=True), Group("bit1", 16, "D1", near_centre=True),
             Group("bit2", 32, "D2", near_centre=True), Group("bit3", 64, "D3", near_centre=True),
             Group("bit4", 128, "D4"), Group("bit5", 256, "D5"),
             Group("bit6", 512, "D6"), Group("bit7", 1024, "D7"), Group("half", 4, "DH", near_centre=True)]
OUTPUTS   = ("lna", "mix", "vco", "bb")
PFET_FULL = ([Group("master", 48, "DM")]
             + [Group(f"{output}{part}", 24, f"D{output.upper()}{part}", gate="VBPO") for output in OUTPUTS for part in range(4)]
             + [Group("replica", 48, "DREP"), Group("copy", 4, "DC", near_centre=True)])


def arrays(small):
    if small:
        nfet = [Group(one.name, 4, one.drain, near_centre=one.near_centre) for one in NFET_FULL]
        pfet = [Group(one.name, 4, one.drain, one.near_centre, one.gate) for one in PFET_FULL]
        return (Array("nfet", False, 8, 6, nfet, "VSS", "VBN", shield=True),
                Array("pfet", True, 10, 8, pfet, "VDD", "VBP", shield=True, packed=True, separate=True))
    return (Array("nfet", False, 64, 50, NFET_FULL, "VSS", "VBN", shield=True),
            Array("pfet", True, 10, 50, PFET_FULL, "VDD", "VBP", shield=True, packed=True, separate=True))


def family(group):
    """The four sub-groups of an output are one family, every other group is its own."""
    return next((output for output in OUTPUTS if group.name.startswith(output)), group.name)


def deal(array):
    half_columns, half_rows = array.columns // 2, array.rows // 2
    pitch_x, pitch_y = array.unit.pitch_x, array.pitch_y
    quarter = sorted(((row, column) for row in range(half_rows) for column in range(half_columns)),
                     key=lambda slot: (((slot[1] + 0.5) * pitch_x) ** 2 + ((slot[0] + 0.5) * pitch_y) ** 2, slot))
    wanted = {group.name: group.units // 4 for group in array.groups}
    if any(group.units % 4 for group in array.groups) or sum(wanted.values()) > len(quarter):
        sys.exit(f"{array.name}: the groups do not fill whole quarter slots")

    owner = {}
    free = list(quarter)
    for group in array.groups:
        if group.near_centre:
            for _ in range(wanted[group.name]):
                owner[free.pop(0)] = group.name
    spread = [group for group in array.groups if not group.near_centre]
    total = sum(wanted[group.name] for group in spread)
    given = {group.name: 0 for group in spread}
    for dealt, slot in enumerate(free[:total]):
        name = max(spread, key=lambda group: (wanted[group.name] * (dealt + 1) / total - given[group.name], group.units)).name
        given[name] += 1
        owner[slot] = name

    for (row, column), name in owner.items():
        images = [(half_rows - 1 - row, half_columns - 1 - column), (half_rows + row, half_columns + column),
                  (half_rows - 1 - row, half_columns + column), (half_rows + row, half_columns - 1 - column)]
        for place in images:
            array.slots[place] = (name, "unit")


def centroids(array):
    offsets = {}
    for group in array.groups:
        places = [place for place, (name, _) in array.slots.items() if name == group.name]
        rows = sum(row for row, _ in places) / len(places)
        columns = sum(column for _, column in places) / len(places)
        offsets[group.name] = ((columns - (array.columns - 1) / 2) * array.unit.pitch_x / 1000,
                               (rows - (array.rows - 1) / 2) * array.pitch_y / 1000)
    return offsets


# ============================================================================
# Array drawing
# ============================================================================
# Rows are the inner rows with one dummy row below and above, and every row
# carries one dummy unit at each end. Below each row runs a tap strip under
# the supply rail in met1; one more strip closes the top. Each inner row has
# one met2 track a net: the gates, then each group's drain. A unit reaches its tracks through met1 stubs over its own area.
# Rails and tracks run on past the array to the met3 straps at both edges.
#
# The pfet array has 19 drains, and a track for each over every row would
# set a row pitch near 10 um. Its tracks are packed instead:
# a row stacks the gates and then the drains of the groups it holds, at most
# one for each column of its half, so a net's track moves from row to row
# and each strap takes it where it lies.
#
# The outputs' gates are on VBPO and the master's, the replica's and the
# copy's on VBP. While the search runs VBPO is held apart and VBP steps by up
# to 60 mV a trial, and 0.8 mV on VBPO already moves the outputs by 1%, so
# the two gate nets never run side by side. A row that holds both carries
# VBP on the lowest track and VBPO above the gate pads, with a met2 strip on
# the rail between them and doubled in met1 beside the array, and each gate
# net has its own strap between two rail straps. A row carries only the gate
# tracks of the groups it holds.
#
# A drain track is drawn only in the rows that hold its group. Every step of
# the search moves the switched drain tracks between OUT and DUMP, about
# 45 mV apart at the slow cold corner, and the charge lands on the master,
# so bits 0 to 3 and the half element keep to the rows at the centre.
#
# In the nfet array VBN is shielded. Its gate capacitance of about 100 pF
# settles in half a microsecond through the DAC diode, so a drain track that
# moves with the code couples a trial's step straight into the next trial's
# current: 2.7 pF from the base track beside VBN cost 6% of trim at tt. The
# rail is doubled in met2, a met2 plate on the rail net covers the gates
# above the VBN track, and the drain tracks start above the gate poly, so
# no drain stub crosses a gate.
#
# In the pfet array the drains of different families are kept apart. An
# output's sub-group switch drops its drain by about 0.23 V in a nanosecond,
# and through the tracks beside it that step pulled the other outputs by up
# to 41% for 20 ns. A family is an output's four sub-groups, or any other
# group alone. Within a row the tracks of one family are stacked together,
# and a met2 track on the rail lies between two families. The plate over the
# gates reaches past the drain pads as well, so no drain track runs over
# another group's pad. The straps carry a rail strap between two families in
# the same way, and a rail strap closes each bank on the array's side.
# Beside the array each track drops to met1 and runs to its own strap under a
# met2 plate on the rail, because a met2 track crossing the met3 straps of
# every other net added about 20 fF between each two outputs. There the rail
# tracks and the plate are doubled in met1, to keep the met1 runs of two
# families apart.
#
# A stub passing under another family's track couples to it through the
# crossing, about 0.1 fF each, and such crossings gave up to 10 fF between
# an output and the master. A row's families are therefore stacked in the
# order of their units from the edges inwards, the family whose units lie
# furthest out lowest, and each drain track runs in from both edges only as
# far as its innermost unit. A stub then crosses another family's track only
# where two families interleave in a row, as the master and the replica do.
# A track whose units reach the centre columns runs right across, and a
# drain that never does is joined across by a track along the bottom or top
# dummy row. The spare places of a row go to rail tracks where the outputs
# meet the master, the replica or the copy, which lifts the upper family's
# tracks away from the other's drain pads.

def gate_of(array, group):
    return group.gate or array.gate


def gate_nets(array):
    return list(dict.fromkeys([array.gate] + [gate_of(array, group) for group in array.groups]))


def track_nets(array):
    # The diode's drain is the gate net, so it shares the gate track
    nets = gate_nets(array) + [group.drain for group in array.groups]
    return list(dict.fromkeys(nets))


def drain_nets(array):
    return [net for net in track_nets(array) if net not in gate_nets(array)]


def drain_tracks(array):
    """The first drain track's centre and the drain track pitch."""
    if array.separate:
        return COVERED_DRAIN, TRACK_PITCH
    return (SHIELDED_DRAIN, DRAIN_PITCH) if array.shield else (FIRST_TRACK + TRACK_PITCH, TRACK_PITCH)


def parted(array, nets):
    """The nets in order, with the rail between two drains of different families."""
    families = {group.drain: family(group) for group in array.groups}
    order = []
    for net in nets:
        if array.separate and order and families[order[-1]] != families[net]:
            order.append(array.rail)
        order.append(net)
    return order


def spread(array, order):
    """A separated row's spare places, as rail tracks where the outputs meet the other groups."""
    if not array.separate:
        return order
    outputs = {group.drain: family(group) in OUTPUTS for group in array.groups}
    for index in range(1, len(order) - 1):
        below, above = order[index - 1], order[index + 1]
        if order[index] == array.rail and below != array.rail and outputs[below] != outputs[above]:
            return order[:index] + [array.rail] * (drain_places(array) - len(order)) + order[index:]
    return order


def depths(array, row):
    """Columns of each drain net's units in an inner row, counted in from the nearer edge."""
    drains = {group.name: group.drain for group in array.groups}
    found = {}
    for (slot_row, column), (name, _) in array.slots.items():
        if slot_row == row - 1:
            found.setdefault(drains[name], set()).add(min(column, array.columns - 1 - column))
    return found


def outward_first(array, row, nets):
    """A packed row's drains by family, the family whose units lie furthest out lowest."""
    depth = {net: max(columns) for net, columns in depths(array, row).items()}
    families = {group.drain: family(group) for group in array.groups}
    inmost = {}
    for net in nets:
        inmost[families[net]] = max(inmost.get(families[net], -1), depth[net])
    return sorted(nets, key=lambda net: (inmost[families[net]], families[net], depth[net]))


def reach(array, row, net):
    """How far in from each edge a drain track runs: to its innermost unit, or right across."""
    inmost = max(depths(array, row)[net])
    if not array.separate or inmost == array.columns // 2 - 1:
        return None
    return inmost


def links(array):
    """Tracks along the bottom and top dummy rows for the drains whose track never runs right across."""
    across = {net for row in range(1, array.rows + 1) for net in depths(array, row) if reach(array, row, net) is None}
    order = parted(array, [net for net in drain_nets(array) if net not in across])
    if not order:
        return [], []
    splits = [index for index, net in enumerate(order) if net == array.rail] or [len(order)]
    split = min(splits, key=lambda index: max(index, len(order) - index - 1))
    bottom, top = order[:split], order[split + 1:]
    last = FIRST_TRACK + (max(len(bottom), len(top)) - 1) * TRACK_PITCH
    if last + VIA1_SIZE // 2 + VIA1_END + M1_SPACE - RAIL_BOTTOM > array.pitch_y:
        sys.exit(f"{array.name}: {len(order)} link tracks do not fit in two dummy rows")
    return ([(net, FIRST_TRACK + index * TRACK_PITCH) for index, net in enumerate(bottom)],
            [(net, FIRST_TRACK + index * TRACK_PITCH) for index, net in enumerate(top)])


def track_rows(array):
    """Every row with tracks: the inner rows, and the dummy rows that carry links."""
    bottom, top = links(array)
    return [0] * bool(bottom) + list(range(1, array.rows + 1)) + [array.rows + 1] * bool(top)


def track_stack(array, row):
    """Nets and centres of a row's tracks, above the row's base."""
    if not 0 < row <= array.rows:
        return links(array)[row > 0]
    held = row_nets(array, row)
    gates = [net for net in gate_nets(array) if net in held]
    others = [net for net in (held if array.packed else track_nets(array)) if net not in gates]
    if array.packed:
        others = outward_first(array, row, others)
    first, pitch = drain_tracks(array)
    stack = list(zip(gates, (FIRST_TRACK, SECOND_GATE)))
    stack += [(net, first + index * pitch) for index, net in enumerate(spread(array, parted(array, others)))]
    return [(net, centre) for net, centre in stack if net in held or net == array.rail]


def track_places(array, row):
    """Track centres of an inner row's gate and drains."""
    return {net: centre for net, centre in track_stack(array, row) if net != array.rail}


def strap_nets(array):
    """Straps from the outside in on the left, and from the inside out on the right."""
    straps = [array.rail]
    for gate in gate_nets(array):
        straps += [gate, array.rail] if array.separate else [gate]
    return straps + parted(array, drain_nets(array)) + [array.rail] * array.separate


def row_nets(array, row):
    """The tracks of an inner row: the gate and the drain of each group in it."""
    groups = {group.name: group for group in array.groups}
    names = {name for (slot_row, _), (name, _) in array.slots.items() if slot_row == row - 1}
    held = {net for name in names for net in (gate_of(array, groups[name]), groups[name].drain)}
    return [net for net in track_nets(array) if net in held]


def shield_spans(array, row):
    """The met2 plates on the rail between two gate tracks and above the last one."""
    if not 0 < row <= array.rows:
        return []
    gates = [place for net, place in track_stack(array, row) if net in gate_nets(array)]
    spans, bottom = [], FIRST_TRACK + TRACK // 2 + M1_SPACE
    for place in gates[1:]:
        spans.append((bottom, place - TRACK // 2 - M1_SPACE))
        bottom = place + TRACK // 2 + M1_SPACE
    return spans + [(bottom, drain_tracks(array)[0] - TRACK // 2 - M1_SPACE)]


def crossings(array):
    """Stubs that pass under the drain track of another family, by the pair of families."""
    groups = {group.name: group for group in array.groups}
    families = {group.drain: family(group) for group in array.groups}
    found = {}
    for row in range(1, array.rows + 1):
        places = track_places(array, row)
        for (slot_row, column), (name, _) in array.slots.items():
            if slot_row != row - 1:
                continue
            own = groups[name].drain
            depth = min(column, array.columns - 1 - column)
            for net, place in places.items():
                if net not in families or families[net] == families[own] or place > places[own]:
                    continue
                inmost = reach(array, row, net)
                if inmost is None or depth <= inmost:
                    pair = tuple(sorted((families[own], families[net])))
                    found[pair] = found.get(pair, 0) + 1
    return found


def drain_places(array):
    """Drain tracks a row has room for, the rail tracks between families included."""
    # Mirror images share a row, so a packed row holds the groups of at
    # most half its columns, and in the worst case each of another family.
    drains = len(drain_nets(array))
    if array.packed:
        drains = min(drains, array.columns // 2)
    if array.separate:
        families = {family(group) for group in array.groups if group.drain != array.gate}
        drains += min(drains, len(families)) - 1
    return drains


def row_pitch(array):
    drains = drain_places(array)
    first, pitch = drain_tracks(array)
    last = first + (drains - 1) * pitch if drains else FIRST_TRACK
    tracks = last + VIA1_SIZE // 2 + VIA1_END + M1_SPACE - RAIL_BOTTOM

    # The next row's tap strip keeps the same gap to the diffusion as its own
    devices = array.unit.height + 2 * TAP_GAP + TAP_HEIGHT
    return (max(tracks, devices) + 99) // 100 * 100


def via1(shapes, x, y):
    half = VIA1_SIZE // 2
    box(shapes[VIA1], x - half, y - half, x + half, y + half)


def via2(shapes, x, y):
    half = VIA2_SIZE // 2
    box(shapes[VIA2], x - half, y - half, x + half, y + half)


def draw_array(layout, top, array, origin_x, origin_y):
    unit = array.unit
    layers = (NWELL, TAP, NSDM, PSDM, LICON, LI1, MCON, MET1, VIA1, MET2, VIA2, MET3, MET3_LABEL)
    shapes = {layer: top.shapes(layout.layer(*layer)) for layer in layers}
    all_rows, all_columns = array.rows + 2, array.columns + 2
    pitch_x, pitch_y = unit.pitch_x, array.pitch_y

    body_left = origin_x - BODY_LEFT
    body_right = origin_x + (all_columns - 1) * pitch_x + unit.width + BODY_RIGHT
    straps = strap_nets(array)
    strap_span = len(straps) * STRAP_PITCH
    left_straps = body_left - STRAP_GAP - strap_span
    right_straps = body_right + STRAP_GAP
    wire_left, wire_right = left_straps, right_straps + strap_span
    hops = {left_straps: body_left - STRAP_GAP // 2, right_straps: body_right + STRAP_GAP // 2}
    tap_implant = NSDM if array.pfet else PSDM

    # A separated array's met2 ends at the hops, a plate's gap short of the
    # rail plate over the straps. Joined to that plate it would count as wide
    # metal, which needs 280 to the tracks beside it.
    if array.separate:
        metal2_left, metal2_right = hops[left_straps] - HOP, hops[right_straps] + HOP
    else:
        metal2_left, metal2_right = wire_left, wire_right

    # Tap strips and rails
    for row in range(all_rows + 1):
        base = origin_y + row * pitch_y
        tap_bottom, tap_top = base - TAP_GAP - TAP_HEIGHT, base - TAP_GAP
        box(shapes[TAP], body_left, tap_bottom, body_right, tap_top)
        box(shapes[tap_implant], body_left - TAP_IMPLANT, tap_bottom - TAP_IMPLANT, body_right + TAP_IMPLANT, base - IMPLANT)
        contact_bottom = snap((tap_bottom + tap_top - CONTACT) / 2)
        positions = range(body_left + TAP_END, body_right - TAP_END - CONTACT + 1, TAP_CONTACT)
        for left in positions:
            box(shapes[LICON], left, contact_bottom, left + CONTACT, contact_bottom + CONTACT)
            box(shapes[MCON], left, contact_bottom, left + CONTACT, contact_bottom + CONTACT)
        box(shapes[LI1], positions[0] - LI_END, contact_bottom, positions[-1] + CONTACT + LI_END, contact_bottom + CONTACT)
        box(shapes[MET1], wire_left, base + RAIL_BOTTOM, wire_right, base + RAIL_TOP)
        if array.shield:
            box(shapes[MET2], metal2_left, base + RAIL_BOTTOM, metal2_right, base + RAIL_TOP)
            for column in range(all_columns - 1):
                via1(shapes, origin_x + column * pitch_x + (unit.width + pitch_x) // 2, base + (RAIL_BOTTOM + RAIL_TOP) // 2)

    # Units and their stubs
    drawn = {}
    for row in range(all_rows):
        track_y = track_places(array, row) if 0 < row <= array.rows else {}
        for column in range(all_columns):
            x, y = origin_x + column * pitch_x, origin_y + row * pitch_y
            top.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(db.Vector(x, y))))
            role = array.slots.get((row - 1, column - 1)) if 0 < row <= array.rows and 0 < column <= array.columns else None
            name, position = role if role else ("", "dummy")
            group = next((one for one in array.groups if one.name == name), None)
            drawn[name] = drawn.get(name, 0) + 1
            wire_unit(shapes, unit, x, y, position, group, array, track_y)

    # Tracks over the rows
    margin = (STRAP_PITCH - STRAP) // 2
    edges = {start: [start + index * STRAP_PITCH + margin for index in range(len(straps))] for start in (left_straps, right_straps)}
    rail_straps = [left + STRAP // 2 for start in edges for left, net in zip(edges[start], straps) if net == array.rail]
    for row in track_rows(array):
        base = origin_y + row * pitch_y
        # Rail tracks and plate doubled in met1 beside the array
        if array.separate:
            spans = [(place - TRACK // 2, place + TRACK // 2) for net, place in track_stack(array, row) if net == array.rail]
            for bottom, top in spans + shield_spans(array, row):
                box(shapes[MET1], wire_left, base + bottom, hops[left_straps] + HOP, base + top)
                box(shapes[MET1], hops[right_straps] - HOP, base + bottom, wire_right, base + top)
                for x in [*hops.values(), *rail_straps]:
                    via1(shapes, x, base + (bottom + top) // 2)
        for net, place in track_stack(array, row):
            if not array.separate or net == array.rail:
                box(shapes[MET2], metal2_left, base + place - TRACK // 2, metal2_right, base + place + TRACK // 2)
                continue
            inmost = reach(array, row, net) if 0 < row <= array.rows and net in drain_nets(array) else None
            if inmost is None:
                ends = [(metal2_left, metal2_right)]
            else:
                stub = sum(unit.drain_stub) // 2
                ends = [(metal2_left, origin_x + (inmost + 1) * pitch_x + stub + HOP),
                        (origin_x + (array.columns - inmost) * pitch_x + stub - HOP, metal2_right)]
            for left, right in ends:
                box(shapes[MET2], left, base + place - TRACK // 2, right, base + place + TRACK // 2)
            for start, hop in hops.items():
                lead(shapes, straps, edges[start], net, hop, base + place)
        if array.shield:
            for bottom, top in shield_spans(array, row):
                box(shapes[MET2], metal2_left, base + bottom, metal2_right, base + top)

    # Straps at both edges
    strap_bottom = origin_y + RAIL_BOTTOM
    strap_top = origin_y + all_rows * pitch_y + RAIL_TOP
    labelled = set()
    for side, start in (("left", left_straps), ("right", right_straps)):
        for index, net in enumerate(straps):
            left = start + index * STRAP_PITCH + margin
            centre = left + STRAP // 2
            box(shapes[MET3], left, strap_bottom, left + STRAP, strap_top)
            if net == array.rail:
                for row in range(all_rows + 1):
                    middle = origin_y + row * pitch_y + (RAIL_BOTTOM + RAIL_TOP) // 2
                    via1(shapes, centre, middle)
                    box(shapes[MET2], left, middle - TRACK // 2, left + STRAP, middle + TRACK // 2)
                    via2(shapes, centre, middle)
                    if array.shield and 0 < row <= array.rows:
                        for span in shield_spans(array, row):
                            via2(shapes, centre, origin_y + row * pitch_y + sum(span) // 2)
            for row in track_rows(array):
                for other, place in track_stack(array, row):
                    if other == net:
                        via2(shapes, centre, origin_y + row * pitch_y + place)
            if side == "left" and net not in labelled:
                labelled.add(net)
                text = db.Text(net, db.Trans(db.Vector(centre, (strap_bottom + strap_top) // 2)))
                shapes[MET3_LABEL].insert(text)

    # Rail plate in met2 under each bank of straps, open around the other
    # nets' landing pads. A met1 run crossing the strap of another net
    # coupled to it through the gaps beside a strip of its own width.
    if array.separate:
        pads = db.Region()
        for row in track_rows(array):
            for net, place in track_stack(array, row):
                y = origin_y + row * pitch_y + place
                for left in [edges[start][straps.index(net)] for start in edges] * (net != array.rail):
                    pads.insert(db.Box(left, y - TRACK // 2, left + STRAP, y + TRACK // 2))
        for start, hop in hops.items():
            inner = hop - HOP - SHIELD_GAP if start == left_straps else hop + HOP + SHIELD_GAP
            plate = db.Region(db.Box(min(start, inner), strap_bottom, max(start + strap_span, inner), strap_top))
            shapes[MET2].insert(plate - pads.sized(SHIELD_GAP))

    if array.pfet:
        box(shapes[NWELL], body_left - WELL_AROUND, origin_y - TAP_GAP - TAP_HEIGHT - WELL_AROUND,
            body_right + WELL_AROUND, origin_y + all_rows * pitch_y - TAP_GAP + WELL_AROUND)

    width = (wire_right - wire_left) / 1000
    height = (strap_top - strap_bottom) / 1000
    return wire_left, wire_right, width, height, drawn.get("", 0)


def lead(shapes, straps, edges, net, hop, y):
    """A track's run in met1 from the array's edge to its own strap."""
    own = edges[straps.index(net)]
    half = TRACK // 2
    run = (own, hop + HOP) if hop > own else (hop - HOP, own + STRAP)
    box(shapes[MET1], run[0], y - half, run[1], y + half)
    via1(shapes, hop, y)
    via1(shapes, own + STRAP // 2, y)
    box(shapes[MET2], own, y - half, own + STRAP, y + half)


def wire_unit(shapes, unit, x, y, position, group, array, track_y):
    """Stubs of one unit. A stub runs from the unit's pad to the via on its track."""

    def stub(columns, pad, net):
        centre = y + track_y[net]
        bottom = min(y + pad[1], centre - VIA1_SIZE // 2 - VIA1_END)
        top = max(y + pad[3], centre + VIA1_SIZE // 2 + VIA1_END)
        box(shapes[MET1], x + columns[0], bottom, x + columns[1], top)
        via1(shapes, x + (columns[0] + columns[1]) // 2, centre)

    # Source onto the rail
    source = unit.source_pad
    box(shapes[MET1], x + source[0], y + RAIL_BOTTOM, x + source[2], y + source[3])
    if position == "dummy":
        # Every terminal to the rail: drain stub down onto the source pad,
        # gate stub down onto the rail.
        box(shapes[MET1], x + unit.drain_stub[0], y + source[1], x + unit.drain_stub[1], y + unit.drain_pad[3])
        box(shapes[MET1], x + unit.gate_stub[0], y + RAIL_BOTTOM, x + unit.gate_stub[1], y + unit.gate_pad[3])
        return
    stub(unit.gate_stub, unit.gate_pad, gate_of(array, group))
    stub(unit.drain_stub, unit.drain_pad, group.drain)


# ============================================================================
# Main
# ============================================================================

def off_grid(layout, top):
    for index in layout.layer_indexes():
        for polygon in db.Region(top.begin_shapes_rec(index)).each():
            if any(point.x % GRID or point.y % GRID for point in polygon.each_point_hull()):
                yield layout.get_info(index)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--small", action="store_true", help="a few units a group, for checking the drawing")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pharb_core")
    nfet, pfet = arrays(args.small)
    nfet.unit = draw_unit(layout, "pharb_core_nunit", 4000, 2000, pfet=False)
    pfet.unit = draw_unit(layout, "pharb_core_punit", 5000, 2000, pfet=True)
    for array in (nfet, pfet):
        array.pitch_y = row_pitch(array)
        deal(array)

    # The pfet array sits right of the nfet straps, centred on the nfet rows
    failed, origin_x, origin_y = False, 0, 0
    for array in (nfet, pfet):
        left, right, width, height, dummies = draw_array(layout, top, array, origin_x, origin_y)
        units = sum(group.units for group in array.groups)
        ring = 2 * (array.columns + array.rows) + 4
        print(f"{array.name}: {array.columns + 2} x {array.rows + 2} units at {array.unit.pitch_x / 1000:.2f} x "
              f"{array.pitch_y / 1000:.2f} um, {width:.2f} x {height:.2f} um with straps")
        print(f"{array.name}: {units} units, {dummies} dummies ({ring} ring, {dummies - ring} filler)")
        for name, (dx, dy) in centroids(array).items():
            far = abs(dx) > array.unit.pitch_x / 1000 or abs(dy) > array.pitch_y / 1000
            failed |= far
            print(f"  {name:<8} centroid offset x {dx:+.3f} um, y {dy:+.3f} um" + ("  MORE THAN ONE PITCH" if far else ""))

        # Crossings are reported, not refused, so that a planted fault that
        # moves the dealing still builds.
        if array.separate:
            crossed = crossings(array)
            listed = ", ".join(f"{first}-{second} {count}" for (first, second), count in sorted(crossed.items()))
            print(f"{array.name}: stubs under another family's drain track: {listed or 'none'}")
            mixed = sorted("-".join(pair) for pair in crossed if sum(name in OUTPUTS for name in pair) == 1)
            if mixed:
                print(f"{array.name}: WARNING an output and another group cross: {', '.join(mixed)}")
        if array is nfet:
            origin_x = right + ARRAY_GAP + BODY_LEFT + STRAP_GAP + len(strap_nets(pfet)) * STRAP_PITCH
            spare = (nfet.rows + 2) * nfet.pitch_y - (pfet.rows + 2) * pfet.pitch_y
            origin_y = spare // 200 * 100

    size = top.dbbox()
    print(f"pharb_core: {size.width():.2f} x {size.height():.2f} um")

    if wrong := sorted(set(f"{info.layer}/{info.datatype}" for info in off_grid(layout, top))):
        print(f"off the {GRID} nm grid: {' '.join(wrong)}")
        failed = True
    args.out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.out))
    print(f"wrote {args.out}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
