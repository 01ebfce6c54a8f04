import argparse
import os
import sys
from collections import Counter, defaultdict

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python"),
             os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402, F401  registers SG13_dev
import core_netlist  # noqa: E402


def unit_sizes(unit):
    sizes = dict(token.split("=", 1) for token in unit.split()[1:])
    return {key: sizes[key] for key in ("w", "l")}


def microns(value):
    return float(value.removesuffix("u"))


# unit sizes in um, as in the netlist
RES_SIZES = unit_sizes(core_netlist.RES_UNIT)
RES_WIDTH, RES_LENGTH = microns(RES_SIZES["w"]), microns(RES_SIZES["l"])
PMOS_SIZES = unit_sizes(core_netlist.PMOS_UNIT)
PMOS_WIDTH, PMOS_LENGTH = microns(PMOS_SIZES["w"]), microns(PMOS_SIZES["l"])
EMITTER_PITCH = 1.85

# pitches and spacing, um
NPN_PITCH_X = 11.2
NPN_PITCH_Y = 8.0
RES_PITCH = 2.0
PMOS_PITCH_X = PMOS_LENGTH + 1.6
TRACK_PITCH = 1.6

# rppd head centre beyond the body, first strap beyond the head, strap pitch
HEAD = 0.28
HEAD_CLEARANCE = 0.9
STRAP_PITCH = 0.6

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
}
LABEL_LAYER = (30, 25)
VIA_LAYERS = ("Via1", "Via2", "Via3")

CHANNEL = ["VSS", "VA", "VB", "VC", "VL", "VREF", "VG", "VDD"]
COLLECTOR_X = {"VDD": -2.0, "VG": -3.0, "VREF": -4.0, "VB": -5.0, "VA": -6.0, "VC": -7.0}

# npn 8 x 8 with a dummy ring, Q1 at the corners of the middle 4 x 4
Q1_UNITS = [(2, 2), (2, 5), (5, 2), (5, 5)]
NPN_NETS = {(i, j): "VSS" if min(i, j) == 0 or max(i, j) == 7 else ("VA" if (i, j) in Q1_UNITS else "VC")
            for i in range(8) for j in range(8)}

# dummies take three emitters like Q2, so that an edge unit of Q2 sees the same
# neighbour, emitter spacing and ring gap on every side as an inner one
NPN_EMITTERS = {slot: 1 if slot in Q1_UNITS else 3 for slot in NPN_NETS}

# pmos 2 rows of 16 between end dummies, MP1 and MP2 cross-coupled on the middle four columns
PMOS_ROWS, PMOS_COLUMNS = 2, 18
PMOS_NETS = {}
for row in range(PMOS_ROWS):
    for column in range(PMOS_COLUMNS):
        if column in (0, PMOS_COLUMNS - 1):
            PMOS_NETS[row, column] = "VDD"
        elif abs(2 * column + 1 - PMOS_COLUMNS) < 4:
            PMOS_NETS[row, column] = "VA" if (row + column) % 2 == 0 else "VB"
        else:
            PMOS_NETS[row, column] = "VREF"

# chain: top port, bottom port, units
CHAINS = {
    "R2A": ("VA", "VSS", core_netlist.R2_UNITS),
    "R2B": ("VB", "VSS", core_netlist.R2_UNITS),
    "R4": ("VREF", "VSS", core_netlist.R4_UNITS),
    "R1F": ("VL", "VC", core_netlist.R1_FIXED_UNITS),
}
MATCHED = ("R2A", "R2B")


class LayoutError(Exception):
    pass


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("hawref_core")
        self.cells = {}
        self.log = None

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(index).insert(shape)
        if self.log is not None:
            self.log.append((layer, shape))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        if self.log is not None:
            self.log.append((None, cell))

    def via(self, bottom, top, x, y, columns=1):
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=1)
        self.place(cell, x, y)

        # pad the middle layers, because the stack's own landing is under the minimum area
        metals = ["Metal1", "Metal2", "Metal3", "Metal4"]
        for metal in metals[metals.index(bottom) + 1:metals.index(top)]:
            self.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, net, x, y):
        index = self.layout.layer(*LABEL_LAYER)
        self.top.shapes(index).insert(db.DText(net, db.DTrans(x, y)))

    def measure(self, log):
        # cuts and metals of the logged shapes and cells, and the wire length
        # as the sum of the boxes' long sides
        cuts, metals, length = Counter(), set(), 0.0
        for layer, item in log:
            if layer is None:
                for name in LAYERS:
                    index = self.layout.find_layer(*LAYERS[name])
                    count = 0 if index is None else item.shapes(index).size()
                    if name in VIA_LAYERS and count:
                        cuts[name] += count
                    elif count and name.startswith("Metal"):
                        metals.add(name)
            else:
                metals.add(layer)
                length += max(item.width(), item.height())
        return tuple(sorted(cuts.items())), tuple(sorted(metals)), length


def draw_npn_array(drawing, x0, y0, track_y):
    npn = {emitters: drawing.pcell("npn13G2", Nx=str(emitters)) for emitters in (1, 3)}
    centre = {(i, j): (x0 + i * NPN_PITCH_X, y0 + j * NPN_PITCH_Y) for i in range(8) for j in range(8)}

    # the cell's origin is its first emitter, and its emitters run to the right,
    # so a unit is centred on its slot by half its emitter row. the cell has its
    # collector bar above the emitters, its base bar below, both in Metal1, and
    # the emitters on Metal2. collector and base join right of the last emitter
    last_emitter = {}
    for (i, j), net in NPN_NETS.items():
        emitters = NPN_EMITTERS[i, j]
        x = centre[i, j][0] - (emitters - 1) * EMITTER_PITCH / 2
        y = centre[i, j][1]
        last_emitter[i, j] = x + (emitters - 1) * EMITTER_PITCH
        join = last_emitter[i, j]
        drawing.place(npn[emitters], x, y)
        drawing.box("Metal1", join + 0.6, y - 1.26, join + 2.1, y + 1.25)

        # the cell's own p+ ring is a substrate tie only once contacted. the middle
        # units lie farther than 20 um from the outer ring (LU.b), so every unit
        # gets contacts on the left of its ring, strapped to its emitter on VSS
        for contact in (-0.36, 0.0, 0.36):
            drawing.box("Cont", x - 2.98, y + contact - 0.08, x - 2.82, y + contact + 0.08)
        drawing.box("Metal1", x - 3.1, y - 0.5, x - 2.7, y + 0.5)
        drawing.box("Metal1", x - 2.7, y - 0.2, x - 0.3, y + 0.2)
        if net == "VSS":
            drawing.via("Metal1", "Metal2", join + 0.76, y)
        elif net == "VA":
            drawing.box("Metal1", join + 1.5, y + 1.0, join + 2.1, y + 2.6)
            drawing.via("Metal1", "Metal3", join + 1.8, y + 2.3)
        else:
            drawing.box("Metal1", join + 1.5, y - 1.0, join + 2.1, y - 2.6)
            drawing.via("Metal1", "Metal3", join + 1.8, y - 2.3)

    # row tracks to the collectors at the left
    for j in range(1, 7):
        y = centre[0, j][1]
        for net, offset in (("VA", 2.3), ("VC", -2.3)):
            units = [last_emitter[i, j] for i in range(8) if NPN_NETS[i, j] == net]
            if units:
                drawing.box("Metal3", COLLECTOR_X[net] - 0.3, y + offset - 0.3, max(units) + 2.1, y + offset + 0.3)
                drawing.via("Metal3", "Metal4", COLLECTOR_X[net], y + offset)
    for net, offset in (("VA", 2.3), ("VC", -2.3)):
        rows = [centre[0, j][1] + offset for j in range(1, 7) if any(NPN_NETS[i, j] == net for i in range(8))]
        drawing.box("Metal4", COLLECTOR_X[net] - 0.2, min(rows) - 0.2, COLLECTOR_X[net] + 0.2, track_y[net])
        drawing.via("Metal3", "Metal4", COLLECTOR_X[net], track_y[net])

    # substrate tie ring, joined at the corners in Metal1
    half_width = 3.35 + EMITTER_PITCH
    left, right = x0 - half_width - 1.78, x0 + 7 * NPN_PITCH_X + half_width + 1.0
    bottom, top = y0 - 5.11, y0 + 7 * NPN_PITCH_Y + 4.78
    drawing.place(drawing.pcell("ptap1", w=f"{right + 0.78 - left:.3f}u", l="0.78u"), left, bottom)
    drawing.place(drawing.pcell("ptap1", w=f"{right + 0.78 - left:.3f}u", l="0.78u"), left, top)
    side = drawing.pcell("ptap1", w="0.78u", l=f"{top - bottom - 1.58:.3f}u")
    for x in (left, right):
        drawing.place(side, x, bottom + 1.18)
        drawing.box("Metal1", x + 0.23, bottom + 0.09, x + 0.55, top + 0.69)

    # emitters and dummies to the ring by columns
    for i in range(8):
        x = centre[i, 0][0]
        drawing.box("Metal2", x - 0.5, bottom + 0.14, x + 0.5, top + 0.64)
        for y in (bottom + 0.39, top + 0.39):
            drawing.via("Metal1", "Metal2", x, y, columns=2)

    drawing.box("Metal1", x0 + NPN_PITCH_X / 2 - 0.25, top + 0.3, x0 + NPN_PITCH_X / 2 + 0.25, track_y["VSS"] + 0.3)
    drawing.via("Metal1", "Metal3", x0 + NPN_PITCH_X / 2, track_y["VSS"])
    return right + 0.78


def spread(count, slots):
    return [(k + 1) * count // slots - k * count // slots for k in range(slots)]


def arrange_resistors():
    r2, r4, r1f = (CHAINS[chain][2] for chain in ("R2A", "R4", "R1F"))
    if CHAINS["R2B"][2] != r2 or r2 % 4 != 3 or r4 % 2 == 0 or r4 < 3 or r1f % 2:
        raise LayoutError(f"the resistor array takes equal R2A and R2B of 3 modulo 4 units, an odd R4 of at least "
                          f"3 and an even R1F, not {r2}, {CHAINS['R2B'][2]}, {r4} and {r1f}")
    a, b = MATCHED

    # outer rows, the bottom one begun with B so that the straps of both chains
    # come out equally long
    def middle_units(groups):
        return 1 + 2 * (r2 - 8 * groups) + r4 - 3 + r1f

    groups = min(range((r2 - 3) // 8 + 1), key=lambda count: max(1 + 8 * count, middle_units(count)))
    top = [(a, b, b, a)[k % 4] for k in range(4 * groups)]
    bottom = [(b, a, a, b)[k % 4] for k in range(4 * groups)]

    # middle row: A B B R4 A A B around the centre gives R2A and R2B an odd
    # count each about the same centroid. rings of ABBA on the left and BAAB
    # on the right follow, with the R4 and R1F pairs between the rings
    rings = (r2 - 8 * groups - 3) // 4
    pairs = (r4 - 3) // 2 + r1f // 2
    inserts = iter("R4" if mark else "R1F" for mark in spread((r4 - 3) // 2, pairs))
    left, right = [b, b, a], [a, a, b]
    for ring, count in enumerate(spread(pairs, rings + 1)):
        for _ in range(count):
            unit = next(inserts)
            left.append(unit)
            right.append(unit)
        if ring < rings:
            left += [a, b, b, a]
            right += [b, a, a, b]

    sides = [(top, top), (left, right), (bottom, bottom)]
    half = max(len(side) for pair in sides for side in pair) + 1
    slots = {}
    for row, (left_side, right_side) in enumerate(sides):
        slots[row, 0] = "R4"
        for column in range(1, half + 1):
            slots[row, -column] = left_side[column - 1] if column <= len(left_side) else "dummy"
            slots[row, column] = right_side[column - 1] if column <= len(right_side) else "dummy"

    drawn = Counter(slots.values())
    for chain, (_, _, units) in CHAINS.items():
        if drawn[chain] != units:
            raise LayoutError(f"{chain}: {drawn[chain]} units arranged, {units} in the netlist")
    return slots, half


def chain_units(slots, chain):
    # a serpentine from the top row, entered on the side that lets each row
    # hand over to the next through the channel between them
    rows = sorted({row for (row, _), name in slots.items() if name == chain})
    units = []
    for k, row in enumerate(rows):
        columns = sorted(column for (line, column), name in slots.items() if line == row and name == chain)
        units += [(row, column) for column in (columns[::-1] if k % 2 else columns)]

    first = sum(1 for row, _ in units if row == rows[0])
    side = "top" if len(rows) == 1 or first % 2 else "bottom"
    ends = []
    for k, (row, column) in enumerate(units):
        if k and row != units[k - 1][0]:
            if row != units[k - 1][0] + 1 or ends[-1][1] != "bottom":
                raise LayoutError(f"{chain} cannot pass from row {units[k - 1][0]} to row {row} between units")
            side = "top"
        exit_side = "bottom" if side == "top" else "top"
        ends.append((side, exit_side))
        side = exit_side
    return units, ends


class Joint:
    def __init__(self, chain, start, stop):
        self.chain = chain
        self.heads = (start, stop)
        (row, column, side), (other_row, other_column, _) = start, stop
        self.channel = row + (side == "bottom")
        if row != other_row:
            self.zone = "cross"
        else:
            self.zone = "upper" if side == "bottom" else "lower"
        self.span = (min(column, other_column), max(column, other_column))
        self.track = None
        self.stack = None
        self.length = 0.0


ZONES = ("upper", "cross", "lower")


def assign_tracks(joints):
    # left-edge packing per zone
    zones = defaultdict(list)
    for joint in joints:
        zones[joint.channel, joint.zone].append(joint)
    counts = {}
    for key, members in zones.items():
        ends = []
        for joint in sorted(members, key=lambda item: item.span):
            left, right = joint.span
            joint.track = next((k for k, end in enumerate(ends) if end < left), len(ends))
            if joint.track == len(ends):
                ends.append(right)
            else:
                ends[joint.track] = right
        counts[key] = len(ends)
    return counts


class ResistorArray:
    def __init__(self):
        self.slots, self.half = arrange_resistors()
        self.rows = 1 + max(row for row, _ in self.slots)
        self.chains = {chain: chain_units(self.slots, chain) for chain in CHAINS}
        self.joints = []
        for chain, (units, ends) in self.chains.items():
            for k in range(len(units) - 1):
                start = (*units[k], ends[k][1])
                stop = (*units[k + 1], ends[k + 1][0])
                self.joints.append(Joint(chain, start, stop))
        self.tracks = assign_tracks(self.joints)

        # the rows keep equal pitches, or the outer rows would pull each
        # chain's centroid off the middle row
        inner = max(sum(self.tracks.get((channel, zone), 0) for zone in ZONES) for channel in range(1, self.rows))
        edge = max(self.tracks.get((0, "lower"), 0), self.tracks.get((self.rows, "upper"), 0))
        self.inner_gap = 2 * HEAD_CLEARANCE + STRAP_PITCH * (inner - 1)
        self.edge_gap = HEAD_CLEARANCE + STRAP_PITCH * (edge - 1) + 0.5
        self.row_pitch = RES_LENGTH + 2 * HEAD + self.inner_gap
        self.height = 2 * self.edge_gap + (self.rows - 1) * self.row_pitch + RES_LENGTH + 2 * HEAD

    def head(self, row, column, side):
        x = self.x0 + (column + self.half) * RES_PITCH + RES_WIDTH / 2
        y = self.y0 + self.edge_gap + (self.rows - 1 - row) * self.row_pitch
        return x, y + (RES_LENGTH + 2 * HEAD if side == "top" else 0.0)

    def track_y(self, joint):
        if joint.zone == "lower":
            return self.head(joint.channel, 0, "top")[1] + HEAD_CLEARANCE + STRAP_PITCH * joint.track
        above = joint.track + (self.tracks[joint.channel, "upper"] if joint.zone == "cross" else 0)
        return self.head(joint.channel - 1, 0, "bottom")[1] - HEAD_CLEARANCE - STRAP_PITCH * above

    def check_centroids(self):
        centre = self.head(self.rows // 2, 0, "bottom")
        for chain in CHAINS:
            units = [self.head(row, column, "bottom") for (row, column), name in self.slots.items() if name == chain]
            x = sum(x for x, _ in units) / len(units)
            y = sum(y for _, y in units) / len(units)
            if abs(x - centre[0]) > 1e-6 or abs(y - centre[1]) > 1e-6:
                raise LayoutError(f"{chain}: centroid {x - centre[0]:.3f}, {y - centre[1]:.3f} um off the centre")

    def check_stubs(self):
        # a column may carry a stub from the row above and one from the row
        # below into the same channel, and these must not meet
        reach = defaultdict(dict)
        for joint in self.joints:
            for row, column, side in joint.heads:
                reach[joint.channel, column][side] = self.track_y(joint)
        for (channel, column), ends in reach.items():
            if len(ends) == 2 and ends["bottom"] - ends["top"] < STRAP_PITCH - 1e-6:
                raise LayoutError(f"stubs meet in channel {channel} at column {column}")

    def draw_joint(self, drawing, joint):
        y = self.track_y(joint)
        heads = [self.head(*head) for head in joint.heads]
        drawing.log = []
        for x, head_y in heads:
            drawing.box("Metal1", x - 0.14, head_y, x + 0.14, y)
            drawing.via("Metal1", "Metal2", x, y, columns=2)
        drawing.box("Metal2", min(x for x, _ in heads) - 0.35, y - 0.15, max(x for x, _ in heads) + 0.35, y + 0.15)
        cuts, metals, joint.length = drawing.measure(drawing.log)
        joint.stack = (cuts, metals)
        drawing.log = None

    def draw(self, drawing, x0, y0, track_y):
        self.x0, self.y0 = x0, y0
        self.check_centroids()
        self.check_stubs()
        # units and joints
        unit = drawing.pcell("rppd", **RES_SIZES)
        for (row, column), name in self.slots.items():
            x, y = self.head(row, column, "bottom")
            drawing.place(unit, x - RES_WIDTH / 2, y + HEAD)

        for joint in self.joints:
            self.draw_joint(drawing, joint)
        check_joints(self.joints)

        # ports, by Metal4 except from the top row's upper heads
        reach = defaultdict(float)
        drops = set()
        for chain, (units, ends) in self.chains.items():
            top_port, bottom_port, _ = CHAINS[chain]
            for net, (row, column), side in ((top_port, units[0], ends[0][0]), (bottom_port, units[-1], ends[-1][1])):
                x, y = self.head(row, column, side)
                if row == 0 and side == "top":
                    drawing.box("Metal1", x - 0.15, y, x + 0.15, track_y[net] + 0.15)
                    drawing.via("Metal1", "Metal3", x, track_y[net])
                else:
                    if column in drops:
                        raise LayoutError(f"two port drops on column {column}")
                    drops.add(column)
                    drawing.box("Metal4", x - 0.18, y, x + 0.18, track_y[net])
                    drawing.via("Metal3", "Metal4", x, track_y[net])
                    drawing.via("Metal1", "Metal4", x, y, columns=2)
                reach[net] = max(reach[net], x)

        # end dummies to the VSS spines
        spines = {-1: self.head(0, -self.half, "top")[0] - 1.0, 1: self.head(0, self.half, "top")[0] + 1.0}
        for sign, spine in spines.items():
            bottom = self.head(self.rows - 1, 0, "bottom")[1]
            drawing.box("Metal1", spine - 0.15, bottom - 0.15, spine + 0.15, track_y["VSS"] + 0.15)
            drawing.via("Metal1", "Metal3", spine, track_y["VSS"])
            for row in range(self.rows):
                column = sign * self.half
                while self.slots[row, column - sign] == "dummy":
                    column -= sign
                for side in ("top", "bottom"):
                    x, y = self.head(row, column, side)
                    drawing.box("Metal1", spine, y - 0.15, x - sign * 0.48, y + 0.15)
        reach["VSS"] = max(reach["VSS"], spines[1])
        return reach


def check_joints(joints):
    stacks, lengths = defaultdict(set), Counter()
    for joint in joints:
        stacks[joint.chain].add(joint.stack)
        lengths[joint.chain] += joint.length
    for chain, found in stacks.items():
        if len(found) > 1:
            raise LayoutError(f"{chain}: joints drawn in {len(found)} different ways, {sorted(found)}")
    a, b = MATCHED
    if stacks[a] != stacks[b]:
        raise LayoutError(f"{a} joints drawn as {stacks[a]}, {b} joints as {stacks[b]}")
    if abs(lengths[a] - lengths[b]) > 0.01 * max(lengths[a], lengths[b]):
        raise LayoutError(f"joint straps of {lengths[a]:.2f} um in {a} and {lengths[b]:.2f} um in {b}, "
                          f"more than 1 % apart")


def draw_pmos_array(drawing, x0, y0, track_y):
    w, l = PMOS_WIDTH, PMOS_LENGTH
    active = l + 0.68
    row_pitch = w + 5.2
    pmos = drawing.pcell("pmos", w=f"{w}u", l=f"{l}u", ng="1")
    offsets = {"VDD": -1.1, "VA": -1.9, "VB": -2.7, "VREF": -3.5}
    right = x0 + (PMOS_COLUMNS - 1) * PMOS_PITCH_X + active

    for row in range(PMOS_ROWS):
        y = y0 + row * row_pitch
        for column in range(PMOS_COLUMNS):
            net = PMOS_NETS[row, column]
            x = x0 + column * PMOS_PITCH_X
            source, drain = x + 0.15, x + active - 0.15
            drawing.place(pmos, x, y)

            # gate contacts on a poly extension above the channel
            drawing.box("GatPoly", x + 0.34, y + w, x + 0.34 + l, y + w + 0.9)
            contact = x + 0.6
            while contact + 0.16 <= x + 0.34 + l - 0.26:
                drawing.box("Cont", contact, y + w + 0.445, contact + 0.16, y + w + 0.605)
                contact += 0.4
            drawing.box("Metal1", x + 0.54, y + w + 0.2, x + active - 0.54, y + w + 0.85)

            drawing.box("Metal1", source - 0.08, y + offsets["VDD"], source + 0.08, y)
            drawing.via("Metal1", "Metal2", source, y + offsets["VDD"])
            if net == "VDD":
                drawing.box("Metal1", x + 0.07, y + w + 0.2, x + active - 0.07, y + w + 0.85)
                for strip in (source, drain):
                    drawing.box("Metal1", strip - 0.08, y + w, strip + 0.08, y + w + 0.85)
            else:
                drawing.box("Metal1", drain - 0.08, y + offsets[net], drain + 0.08, y)
                drawing.via("Metal1", "Metal2", drain, y + offsets[net])
                drawing.via("Metal1", "Metal2", x + active / 2, y + w + 0.525, columns=2)

        # row tracks, each only as long as its last unit, and the gate bus
        for net, offset in offsets.items():
            end = max(x0 + column * PMOS_PITCH_X + (active - 0.15 if net != "VDD" else 0.15)
                      for column in range(PMOS_COLUMNS) if net in ("VDD", PMOS_NETS[row, column]))
            drawing.box("Metal2", COLLECTOR_X[net] - 0.3, y + offset - 0.2, end + 0.3, y + offset + 0.2)
            drawing.via("Metal2", "Metal4", COLLECTOR_X[net], y + offset)
        drawing.box("Metal2", COLLECTOR_X["VG"] - 0.3, y + w + 0.3, right - PMOS_PITCH_X, y + w + 0.75)
        drawing.via("Metal2", "Metal4", COLLECTOR_X["VG"], y + w + 0.525)

    # well ties above and below, so that every pmos lies within 20 um of one (LU.a)
    ties = (y0 - 5.2, y0 + (PMOS_ROWS - 1) * row_pitch + w + 2.0)
    tie = drawing.pcell("ntap1", w=f"{right - x0:.3f}u", l="1u")
    for tie_y in ties:
        drawing.place(tie, x0, tie_y)
        drawing.box("Metal2", COLLECTOR_X["VDD"] - 0.3, tie_y + 0.3, right - 0.3, tie_y + 0.7)
        drawing.via("Metal2", "Metal4", COLLECTOR_X["VDD"], tie_y + 0.5)
        x = x0 + 1.0
        while x < right - 1.0:
            drawing.via("Metal1", "Metal2", x, tie_y + 0.5, columns=2)
            x += 10.0
    drawing.box("NWell", x0 - 1.0, ties[0] - 0.5, right + 1.0, ties[1] + 1.5)

    top = {"VDD": ties[1] + 0.5, "VG": y0 + (PMOS_ROWS - 1) * row_pitch + w + 0.525}
    for net in ("VA", "VB", "VREF"):
        top[net] = y0 + (PMOS_ROWS - 1) * row_pitch + offsets[net]
    for net, y in top.items():
        drawing.box("Metal4", COLLECTOR_X[net] - 0.2, track_y[net], COLLECTOR_X[net] + 0.2, y + 0.2)
        drawing.via("Metal3", "Metal4", COLLECTOR_X[net], track_y[net])
    return right


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    drawing = Drawing()
    resistors = ResistorArray()
    npn_x0, npn_y0 = 7.85, 6.0
    res_bottom = 0.9
    npn_top = npn_y0 + 7 * NPN_PITCH_Y + 5.56
    channel = max(res_bottom + resistors.height + 1.5, npn_top + 2.0)
    track_y = {net: channel + k * TRACK_PITCH for k, net in enumerate(CHANNEL)}

    npn_right = draw_npn_array(drawing, npn_x0, npn_y0, track_y)
    reach = resistors.draw(drawing, npn_right + 3.0, res_bottom, track_y)
    draw_pmos_array(drawing, 1.0, track_y["VDD"] + 7.0, track_y)

    # channel tracks, each labelled at its left end
    for net, y in track_y.items():
        left = min(COLLECTOR_X.get(net, 0.0), 0.0) - 0.3
        drawing.box("Metal3", left, y - 0.4, reach.get(net, 0.0) + 0.5, y + 0.4)
        drawing.label(net, left + 0.2, y)

    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    drawing.layout.write(args.out)


if __name__ == "__main__":
    main()
