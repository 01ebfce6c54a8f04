import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

# names in the kit's KLayout layer properties (tech/sg13g2.lyp), read at run time.
# that table gives Activ 1/0, nSD.block 7/21, pSD 14/0, NWell 31/0, PWell.block
# 46/21, Metal1 8/0, Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0 and
# TopMetal2 134/0
LAYER_NAMES = {
    "active": "Activ.drawing",
    "nsd_block": "nSD.block",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
}
KIT_LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
GDS_HEADER = b"\x00\x06\x00\x02"

LU_B_FIGURE = "lu_b_violations"
LU_B_REACH_UM = 20.0
DISC_SIDES = 256

# figure, layers, width above, run above, least space (um)
WIDE_SPACE_RULES = [
    ("metal1_wide_space_violations", ["metal1"], 0.3, 1.0, 0.22),
    ("metal2_5_wide_space_violations", ["metal2", "metal3", "metal4", "metal5"], 0.39, 1.0, 0.24),
    ("metal_10um_space_violations", ["metal1", "metal2", "metal3", "metal4", "metal5"], 10.0, 10.0, 0.6),
    ("topmetal2_wide_space_violations", ["topmetal2"], 5.0, 50.0, 5.0),
]


class RulesError(Exception):
    pass


def default_layer_table():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RulesError("PDK_ROOT is not set, so the kit's layer table cannot be found (give --layers)")
    return Path(pdk_root) / KIT_LAYERS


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


def lu_b_markers(regions, dbu):
    # n+ and ties as the kit's deck derives them, outside NWell and PWell.block
    wells = regions["nwell"] + regions["pwell_block"]
    n_plus = regions["active"] - regions["psd"] - regions["nsd_block"] - wells
    ties = (regions["active"] & regions["psd"]) - wells

    # the disc's corners lie on the circle, so the reach is never above 20 um and
    # falls short of it by at most 1.5 nm between corners
    reach = ties.minkowski_sum(disc(round(LU_B_REACH_UM / dbu)))
    return (n_plus - reach).merged()


def wide_space_markers(metal, dbu, width_um, run_um, space_um):
    half = round(width_um / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # shielding is off because it hides the gap between two wide lines, where the
    # wide copy of each line shields its own edge. such a gap then gives an edge
    # pair from each side, and both merge into one marker
    pairs = metal.separation_check(wide, round(space_um / dbu), False, db.Metrics.Projection, None,
                                   round(run_um / dbu) + 1, None, False)
    return pairs.polygons().merged()


def measure(path, cell_name=None, layer_table=None, netlist=None):
    layers = read_layers(layer_table or default_layer_table())
    layout, cell = load_cell(path, cell_name)
    if netlist is not None:
        require_subcircuit(netlist, cell.name)
    regions = flat_regions(layout, cell, layers)
    dbu = layout.dbu

    def boxes(key, found):
        return [(LAYER_NAMES[key], polygon.bbox().to_dtype(dbu)) for polygon in found.each()]

    markers = {LU_B_FIGURE: boxes("active", lu_b_markers(regions, dbu))}
    for figure, keys, width_um, run_um, space_um in WIDE_SPACE_RULES:
        markers[figure] = []
        for key in keys:
            markers[figure] += boxes(key, wide_space_markers(regions[key], dbu, width_um, run_um, space_um))
    return markers


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing, measured on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to flatten and measure (default: the top cell)")
    parser.add_argument("--layers", help=f"KLayout layer table (default: $PDK_ROOT/{KIT_LAYERS})")
    parser.add_argument("--netlist", help="netlist that must hold a subcircuit of the measured cell's name")
    parser.add_argument("--show", type=int, default=10, help="markers listed on stderr for each figure")
    args = parser.parse_args()

    try:
        markers = measure(args.gds, args.cell, args.layers, args.netlist)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for figure, found in markers.items():
        for layer, box in found[:args.show]:
            print(f"rules: {figure} on {layer} at {box} um", file=sys.stderr)
        print(f"{figure} = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
