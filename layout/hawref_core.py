import argparse
import os
import sys

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402, F401  registers SG13_dev

# unit sizes in um, as in the netlist
R2_LENGTH = 67.67
R4_LENGTH = 21.72
RES_WIDTH = 1.0
PMOS_WIDTH = 4.0
PMOS_LENGTH = 8.0
EMITTER_PITCH = 1.85

# pitches and spacing, um
NPN_PITCH_X = 11.2
NPN_PITCH_Y = 8.0
RES_PITCH = 2.0
PMOS_PITCH_X = PMOS_LENGTH + 1.6
TRACK_PITCH = 1.6

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
}
LABEL_LAYER = (30, 25)

CHANNEL = ["VSS", "VA", "VB", "VC", "VREF", "VG", "VDD"]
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


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("hawref_core")
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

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


def draw_resistors(drawing, x0, top, track_y):
    column = ["dummy"] + ["A", "B"] * 24 + ["dummy", "dummy4"] + ["R4"] * 7 + ["dummy4"]
    length = {"A": R2_LENGTH, "B": R2_LENGTH, "dummy": R2_LENGTH, "R4": R4_LENGTH, "dummy4": R4_LENGTH}
    head = {}
    for position, kind in enumerate(column):
        x = x0 + position * RES_PITCH
        cell = drawing.pcell("rppd", w=f"{RES_WIDTH}u", l=f"{length[kind]}u")
        drawing.place(cell, x, top - length[kind])
        head[position, "top"] = (x + 0.5, top + 0.28)
        head[position, "bottom"] = (x + 0.5, top - length[kind] - 0.28)

    def chain(positions, strap):
        # the first unit's free end is at the top, so the joins alternate bottom, top
        for k in range(len(positions) - 1):
            end = "bottom" if k % 2 == 0 else "top"
            strap(head[positions[k], end], head[positions[k + 1], end], 1 if end == "top" else -1)

    def strap_metal2(start, stop, sign):
        for x, y in (start, stop):
            drawing.via("Metal1", "Metal2", x, y, columns=2)
        drawing.box("Metal2", start[0] - 0.35, start[1] - 0.15, stop[0] + 0.35, stop[1] + 0.15)

    def strap_metal3(start, stop, sign):
        # one step out from the heads, clear of the other chain's Metal2 straps
        y = start[1] + sign * 1.0
        for x, _ in (start, stop):
            drawing.box("Metal1", x - 0.15, start[1], x + 0.15, y + sign * 0.15)
            drawing.via("Metal1", "Metal3", x, y)
        drawing.box("Metal3", start[0] - 0.2, y - 0.2, stop[0] + 0.2, y + 0.2)

    def strap_metal1(start, stop, sign):
        drawing.box("Metal1", start[0] - 0.48, start[1] - 0.15, stop[0] + 0.48, stop[1] + 0.15)

    chain(list(range(1, 49, 2)), strap_metal2)
    chain(list(range(2, 49, 2)), strap_metal3)
    chain(list(range(51, 58)), strap_metal1)

    # dummies and the grounded ends
    strap_metal1(head[47, "top"], head[50, "top"], 1)
    strap_metal1(head[57, "bottom"], head[58, "bottom"], -1)
    for position, x in ((0, -1.0), (49, 1.0), (58, 1.0)):
        line = head[position, "top"][0] + x
        drawing.box("Metal1", line - 0.15, head[position, "bottom"][1] - 0.15, line + 0.15, head[position, "top"][1] + 0.15)
        for end in ("top", "bottom"):
            drawing.box("Metal1", head[position, end][0], head[position, end][1] - 0.15, line, head[position, end][1] + 0.15)
    drawing.box("Metal1", head[49, "top"][0] + 1.0, head[50, "bottom"][1] - 0.15, head[50, "bottom"][0], head[50, "bottom"][1] + 0.15)

    # free ends up to the channel
    reach = {}
    for position, net in ((0, "VSS"), (1, "VA"), (2, "VB"), (49, "VSS"), (51, "VREF"), (58, "VSS")):
        x, y = head[position, "top"]
        drawing.box("Metal1", x - 0.15, y, x + 0.15, track_y[net] + 0.15)
        drawing.via("Metal1", "Metal3", x, track_y[net])
        reach[net] = x
    return reach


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
    npn_x0, npn_y0 = 7.85, 6.0
    res_top = 3.0 + R2_LENGTH
    npn_top = npn_y0 + 7 * NPN_PITCH_Y + 5.56
    channel = max(res_top + 2.5, npn_top + 2.0)
    track_y = {net: channel + k * TRACK_PITCH for k, net in enumerate(CHANNEL)}

    npn_right = draw_npn_array(drawing, npn_x0, npn_y0, track_y)
    reach = draw_resistors(drawing, npn_right + 3.0, res_top, track_y)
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
