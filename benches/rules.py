import argparse
import ast
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

import klayout.db as db

# names in the kit's KLayout layer properties (tech/sg13g2.lyp), read at run time.
# that table gives Activ 1/0, nSD.block 7/21, pSD 14/0, NWell 31/0, PWell.block
# 46/21, Cont 6/0, Metal1 8/0, Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5
# 67/0, TopMetal2 134/0, the labels on datatype 25 of each metal, the pins on
# datatype 2, TRANS 26/0 and EmWind 33/0
LAYER_NAMES = {
    "active": "Activ.drawing",
    "nsd_block": "nSD.block",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "via2": "Via2.drawing",
    "metal3": "Metal3.drawing",
    "via3": "Via3.drawing",
    "metal4": "Metal4.drawing",
    "via4": "Via4.drawing",
    "metal5": "Metal5.drawing",
    "topvia1": "TopVia1.drawing",
    "topmetal1": "TopMetal1.drawing",
    "topvia2": "TopVia2.drawing",
    "topmetal2": "TopMetal2.drawing",
    "metal1_text": "Metal1.text",
    "metal2_text": "Metal2.text",
    "metal3_text": "Metal3.text",
    "metal4_text": "Metal4.text",
    "metal5_text": "Metal5.text",
    "topmetal1_text": "TopMetal1.text",
    "topmetal2_text": "TopMetal2.text",
    "metal1_pin": "Metal1.pin",
    "metal2_pin": "Metal2.pin",
    "trans": "TRANS.drawing",
    "emwind": "EmWind.drawing",
}
KIT_LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
KIT_NPN_CODE = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/ihp/npn13G2_code.py"
GDS_HEADER = b"\x00\x06\x00\x02"

# metals and vias from the bottom up
STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
         "topvia1", "topmetal1", "topvia2", "topmetal2"]
METALS = STACK[::2]

LU_B_FIGURE = "lu_b_violations"
LU_B_REACH_UM = 20.0
DISC_SIDES = 256
TIE_NET = "VSS"

NPN_FIGURE = "npn_emitter_mismatches"
NPN_MODEL = "npn13g2"
NPN_TERMINALS = 4
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
               "n": 1e-9, "p": 1e-12, "f": 1e-15}

# figure, layers, width above, run above, least space (um)
WIDE_SPACE_RULES = [
    ("metal1_wide_space_violations", ["metal1"], 0.3, 1.0, 0.22),
    ("metal2_5_wide_space_violations", ["metal2", "metal3", "metal4", "metal5"], 0.39, 1.0, 0.24),
    ("metal_10um_space_violations", ["metal1", "metal2", "metal3", "metal4", "metal5"], 10.0, 10.0, 0.6),
    ("topmetal2_wide_space_violations", ["topmetal2"], 5.0, 50.0, 5.0),
]


class RulesError(Exception):
    pass


def kit_file(relative, what, option):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RulesError(f"PDK_ROOT is not set, so the kit's {what} cannot be found (give {option})")
    return Path(pdk_root) / relative


def default_layer_table():
    return kit_file(KIT_LAYERS, "layer table", "--layers")


def default_npn_code():
    return kit_file(KIT_NPN_CODE, "npn13G2 PCell code", "--npn-code")


def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*",
                         str(text).strip(), re.IGNORECASE)
    if not match:
        raise ValueError(f"{text} is not a number")
    return float(match[1]) * SPICE_SCALE.get((match[2] or "").lower(), 1.0)


def nanometres(text):
    return round(spice_number(text) * 1e9)


def whole_number(text):
    value = spice_number(text)
    if value != int(value) or value < 1:
        raise ValueError(f"{text} is not a whole number of at least 1")
    return int(value)


def read_npn_defaults(path):
    path = Path(path)
    try:
        tree = ast.parse(path.read_text(), str(path))
    except (OSError, UnicodeDecodeError, SyntaxError, ValueError) as error:
        raise RulesError(f"{path}: PCell code not readable ({error})") from None

    # the PCell declares each parameter as specs(name, default, prompt, ...)
    found = {}
    for node in ast.walk(tree):
        if not (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "specs"):
            continue
        if len(node.args) >= 2 and all(isinstance(argument, ast.Constant) for argument in node.args[:2]):
            found.setdefault(node.args[0].value, node.args[1].value)

    missing = [name for name in ("Nx", "le", "we") if name not in found]
    if missing:
        raise RulesError(f"{path}: no default for {', '.join(missing)}")
    try:
        return {"nx": whole_number(found["Nx"]), "le": nanometres(found["le"]), "we": nanometres(found["we"])}
    except ValueError as error:
        raise RulesError(f"{path}: default {error}") from None


def read_layers(path):
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RulesError(f"{path}: layer table not readable ({error})") from None
    if root.tag != "layer-properties":
        raise RulesError(f"{path}: not a KLayout layer table (root element '{root.tag}')")

    sources = {}
    for properties in root.iter("properties"):
        name = (properties.findtext("name") or "").strip()
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", properties.findtext("source") or "")
        if name and match:
            sources.setdefault(name, (int(match[1]), int(match[2])))

    missing = [name for name in LAYER_NAMES.values() if name not in sources]
    if missing:
        raise RulesError(f"{path}: no layer {', '.join(missing)}")
    return {key: sources[name] for key, name in LAYER_NAMES.items()}


def load_cell(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: file not found")
    with path.open("rb") as stream:
        head = stream.read(4)
    if not head:
        raise RulesError(f"{path}: file is empty")
    if head != GDS_HEADER:
        raise RulesError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: not readable ({error})") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise RulesError(f"{path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(top.name for top in tops)
            raise RulesError(f"{path}: several top cells ({names}), choose one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise RulesError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


def require_subcircuit(netlist, cell_name):
    path = Path(netlist)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RulesError(f"{path}: netlist not readable ({error})") from None
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell_name)}\s", re.IGNORECASE | re.MULTILINE)
    if not pattern.search(text):
        raise RulesError(f"{path}: no subcircuit {cell_name}, so the GDS is not the block that is judged")


def read_subcircuits(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RulesError(f"{path}: netlist not readable ({error})") from None

    # join continuation lines, drop comments
    lines = []
    for line in text.splitlines():
        line = re.split(r";|\s\$", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subcircuits, current = {}, None
    for line in lines:
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1:
            current = subcircuits.setdefault(tokens[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            current.append(tokens)
    return subcircuits


def split_instance(path, tokens):
    positional, params = [], {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key.lower()] = value
        elif params:
            raise RulesError(f"{path}: {tokens[0]}: node or model {token} after the parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise RulesError(f"{path}: {tokens[0]}: no nodes or no subcircuit name")
    return positional[:-1], positional[-1].lower(), params


def schematic_npns(path, cell_name, defaults):
    subcircuits = read_subcircuits(path)
    if cell_name.lower() not in subcircuits:
        raise RulesError(f"{path}: no subcircuit {cell_name}, so the drawn npn13G2 cannot be compared")

    devices = []

    def expand(name, prefix, copies, within):
        for tokens in subcircuits[name]:
            instance = prefix + tokens[0]
            nodes, model, params = split_instance(path, tokens)
            try:
                copies_here = copies * whole_number(params.get("m", 1))
                if model in subcircuits:
                    if model in within:
                        raise RulesError(f"{path}: {instance}: subcircuit {model} holds itself")
                    expand(model, instance + ".", copies_here, within | {model})
                elif model == NPN_MODEL:
                    if len(nodes) != NPN_TERMINALS:
                        raise RulesError(f"{path}: {instance}: {len(nodes)} nodes on an npn13G2, "
                                         f"{NPN_TERMINALS} expected")
                    count = whole_number(params.get("nx", defaults["nx"]))
                    length = nanometres(params["le"]) if "le" in params else defaults["le"]
                    width = nanometres(params["we"]) if "we" in params else defaults["we"]
                    devices.extend([(emitter_key(count, length, width), instance)] * copies_here)
            except ValueError as error:
                raise RulesError(f"{path}: {instance}: {error}") from None

    expand(cell_name.lower(), "", 1, {cell_name.lower()})
    return devices


def emitter_key(count, length, width):
    # a placement may turn the device, so each emitter is compared as its longer
    # and its shorter side
    return count, ((max(length, width), min(length, width)),) * count


def describe(key):
    count, sides = key
    sizes = sorted(set(sides))
    text = ", ".join(f"{long / 1000:g} x {short / 1000:g}" for long, short in sizes)
    return f"{count} emitter{'s' if count > 1 else ''} of {text} um"


def flat_regions(layout, cell, layers):
    regions = {}
    for key, (number, datatype) in layers.items():
        index = layout.find_layer(number, datatype)
        regions[key] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return regions


def disc(radius):
    points = []
    for k in range(DISC_SIDES):
        angle = 2 * math.pi * k / DISC_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


class Nets:
    # metals and vias of a flat cell only. contacts are not traced, so a wire
    # reaches a net through metal alone
    def __init__(self, layout, cell, layers):
        self.layout, self.cell, self.layers = layout, cell, layers
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.regions = {key: self.l2n.make_layer(layout.layer(*layers[key]), key) for key in STACK}
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.regions[lower])
            self.l2n.connect(self.regions[lower], self.regions[upper])
        self.l2n.connect(self.regions[STACK[-1]])
        self.l2n.extract_netlist()

    def at(self, metal, point):
        return self.l2n.probe_net(self.regions[metal], point)

    def labelled(self, name):
        nets = []
        for metal in METALS:
            index = self.layout.find_layer(*self.layers[metal + "_text"])
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if not shape.is_text() or shape.text.string.upper() != name.upper():
                    continue
                net = self.at(metal, shape.text.trans.disp)
                if net is None:
                    place = shape.text.trans.disp.to_dtype(self.layout.dbu)
                    raise RulesError(f"label {shape.text.string} at {place} um lies on no {LAYER_NAMES[metal]}")
                nets.append(net)
        return nets

    def shapes(self, nets, metal):
        found = db.Region()
        for net in nets:
            found += self.l2n.shapes_of_net(net, self.regions[metal], True)
        return found.merged()


def lu_b_markers(regions, dbu, tie_metal1):
    # n+ and p+ as the kit's deck derives them, outside NWell and PWell.block
    wells = regions["nwell"] + regions["pwell_block"]
    n_plus = regions["active"] - regions["psd"] - regions["nsd_block"] - wells
    p_plus = ((regions["active"] & regions["psd"]) - wells).merged()

    # p+ serves as a tie only with a contact on it that lies wholly under Metal1
    # of the tie net, so the uncontacted ring inside each npn13G2 cell does not
    contacts = regions["cont"].inside(tie_metal1) & p_plus
    ties = p_plus.interacting(contacts)

    # the disc's corners lie on the circle, so the reach is never above 20 um and
    # falls short of it by at most 1.5 nm between corners
    reach = ties.minkowski_sum(disc(round(LU_B_REACH_UM / dbu)))
    return (n_plus - reach).merged()


def drawn_npns(regions, nets, dbu):
    # the kit's deck finds an npn13G2 by TRANS, and each emitter by EmWind in it
    windows = regions["emwind"].merged()
    outlines = regions["trans"].merged()
    pins = {"metal1": regions["metal1_pin"].merged(), "metal2": regions["metal2_pin"].merged()}
    devices = []
    stray = [window.bbox().to_dtype(dbu) for window in windows.not_inside(outlines).each()]

    for outline in outlines.each():
        area = db.Region(outline)
        box = outline.bbox().to_dtype(dbu)
        emitters = list(windows.inside(area).each())
        if not emitters:
            continue
        sides = []
        for emitter in emitters:
            if not emitter.is_box():
                raise RulesError(f"emitter window at {emitter.bbox().to_dtype(dbu)} um is no rectangle")
            width, height = (round(size * dbu * 1000) for size in (emitter.bbox().width(), emitter.bbox().height()))
            sides.append((max(width, height), min(width, height)))

        # a device with collector, base and emitter on one net is a shorted dummy,
        # which LVS drops as well
        terminals = []
        for metal, pin in pins.items():
            for shape in pin.inside(area).each():
                net = nets.at(metal, shape.bbox().center())
                if net is None:
                    raise RulesError(f"npn13G2 at {box} um: pin at {shape.bbox().to_dtype(dbu)} um "
                                     f"lies on no {LAYER_NAMES[metal]}")
                terminals.append(net.cluster_id)
        if len(terminals) != 3:
            raise RulesError(f"npn13G2 at {box} um: {len(terminals)} terminal pins, three expected")
        if len(set(terminals)) > 1:
            devices.append(((len(sides), tuple(sorted(sides))), f"at {box} um"))
    return devices, stray


def npn_markers(drawn, schematic):
    # pair drawn and schematic devices of equal emitter count and sizes, and list
    # every device left over on either side
    drawn_count = Counter(key for key, _ in drawn)
    schematic_count = Counter(key for key, _ in schematic)
    markers = []
    for key in sorted(set(drawn_count) | set(schematic_count)):
        excess = drawn_count[key] - schematic_count[key]
        counts = f"{drawn_count[key]} drawn, {schematic_count[key]} in the schematic"
        if excess > 0 and not schematic_count[key]:
            places = sorted(place for found, place in drawn if found == key)
            markers += [f"drawn npn13G2 of {describe(key)} {place}, {counts}" for place in places]
        elif excess > 0:
            markers += [f"drawn npn13G2 of {describe(key)}, {counts}"] * excess
        elif excess < 0:
            markers += [f"npn13G2 of {describe(key)} in the schematic, {counts}"] * -excess
    return markers


def wide_space_markers(metal, dbu, width_um, run_um, space_um):
    half = round(width_um / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # shielding is off because it hides the gap between two wide lines, where the
    # wide copy of each line shields its own edge. such a gap then gives an edge
    # pair from each side, and both merge into one marker
    pairs = metal.separation_check(wide, round(space_um / dbu), False, db.Metrics.Projection, None,
                                   round(run_um / dbu) + 1, None, False)
    return pairs.polygons().merged()


def measure(path, schematic, cell_name=None, layer_table=None, netlist=None, npn_code=None, tie_net=TIE_NET):
    layers = read_layers(layer_table or default_layer_table())
    defaults = read_npn_defaults(npn_code or default_npn_code())
    layout, cell = load_cell(path, cell_name)
    if netlist is not None:
        require_subcircuit(netlist, cell.name)
    expected = schematic_npns(schematic, cell.name, defaults)

    # nets are traced flat, where each placement of a cell has its own wires
    layout.flatten(cell.cell_index(), -1, False)
    regions = flat_regions(layout, cell, layers)
    nets = Nets(layout, cell, layers)
    dbu = layout.dbu

    def boxes(key, found):
        return [f"on {LAYER_NAMES[key]} at {polygon.bbox().to_dtype(dbu)} um" for polygon in found.each()]

    tie_metal1 = nets.shapes(nets.labelled(tie_net), "metal1")
    markers = {LU_B_FIGURE: boxes("active", lu_b_markers(regions, dbu, tie_metal1))}
    for figure, keys, width_um, run_um, space_um in WIDE_SPACE_RULES:
        markers[figure] = []
        for key in keys:
            markers[figure] += boxes(key, wide_space_markers(regions[key], dbu, width_um, run_um, space_um))

    drawn, stray = drawn_npns(regions, nets, dbu)
    markers[NPN_FIGURE] = [f"emitter window at {box} um outside every TRANS" for box in stray]
    markers[NPN_FIGURE] += npn_markers(drawn, expected)
    return markers


def main():
    parser = argparse.ArgumentParser(description="LU.b, wide-metal spacing and npn13G2 emitters, measured on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--schematic", required=True, help="netlist whose npn13G2 emitters the drawn ones must match")
    parser.add_argument("--cell", help="cell to flatten and measure (default: the top cell)")
    parser.add_argument("--layers", help=f"KLayout layer table (default: $PDK_ROOT/{KIT_LAYERS})")
    parser.add_argument("--npn-code", help=f"npn13G2 PCell code with its defaults (default: $PDK_ROOT/{KIT_NPN_CODE})")
    parser.add_argument("--netlist", help="netlist that must hold a subcircuit of the measured cell's name")
    parser.add_argument("--tie-net", default=TIE_NET, help="net whose labelled metal ties the substrate")
    parser.add_argument("--show", type=int, default=10, help="markers listed on stderr for each figure")
    args = parser.parse_args()

    try:
        markers = measure(args.gds, args.schematic, args.cell, args.layers, args.netlist, args.npn_code, args.tie_net)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for figure, found in markers.items():
        for marker in found[:args.show]:
            print(f"rules: {figure} {marker}", file=sys.stderr)
        print(f"{figure} = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
