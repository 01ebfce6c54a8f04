import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "rules.py"
sys.path.insert(0, str(ROOT / "benches"))

from rules import (RulesError, default_layer_table, default_npn_code, lu_b_markers, measure,  # noqa: E402
                   read_layers, read_npn_defaults, wide_space_markers)

LAYOUT_SCRIPT = ROOT / "layout" / "hawref_core.py"
NO_NPN = ROOT / "tests" / "cases" / "rules_no_npn.spice"
CORE = ROOT / "cells" / "hawref_core.spice"

# kit layers, typed in from the kit's layer table
ACTIVE = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
METAL1_TEXT = (8, 25)
METAL3_TEXT = (30, 25)
METAL1_PIN = (8, 2)
METAL2_PIN = (10, 2)
TRANS = (26, 0)
EMWIND = (33, 0)

FIGURES = ["lu_b_violations", "metal1_wide_space_violations", "metal2_5_wide_space_violations",
           "metal_10um_space_violations", "topmetal2_wide_space_violations", "npn_emitter_mismatches"]


def write_gds(path, shapes, dbu=0.001, cell_name="TOP"):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(cell_name)
    for (number, datatype), items in shapes.items():
        index = layout.layer(number, datatype)
        for item in items:
            if isinstance(item[0], str):
                cell.shapes(index).insert(db.DText(item[0], db.DTrans(*item[1:])))
            else:
                cell.shapes(index).insert(db.DBox(*item))
    layout.write(str(path))
    return path


def run(path, *options):
    if "--schematic" not in options:
        options += ("--schematic", str(NO_NPN))
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], cwd=ROOT,
                          capture_output=True, text=True)


def figures(path, *options):
    result = run(path, *options)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = int(value)
    assert list(values) == FIGURES
    return values


def expect(tmp_path, shapes, **counts):
    values = figures(write_gds(tmp_path / "case.gds", shapes))
    assert values == {name: counts.get(name, 0) for name in FIGURES}


def failure(path, *options, env=None):
    if "--schematic" not in options:
        options += ("--schematic", str(NO_NPN))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options], cwd=ROOT,
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("rules: ")
    return result.stderr


def merge(*parts):
    shapes = {}
    for part in parts:
        for layer, items in part.items():
            shapes.setdefault(layer, []).extend(items)
    return shapes


def tie(x, y, net="VSS"):
    # a 1 um p+ square with one contact under Metal1 that carries the label
    square = (x, y, x + 1, y + 1)
    return {ACTIVE: [square], PSD: [square], CONT: [(x + 0.42, y + 0.42, x + 0.58, y + 0.58)],
            METAL1: [square], METAL1_TEXT: [(net, x + 0.5, y + 0.5)]}


def n_plus(*boxes):
    return {ACTIVE: list(boxes), NSD: list(boxes)}


# kit layer table

def test_kit_layer_numbers():
    layers = read_layers(default_layer_table())
    assert layers["active"] == ACTIVE
    assert layers["nsd_block"] == NSD_BLOCK
    assert layers["psd"] == PSD
    assert layers["nwell"] == NWELL
    assert layers["pwell_block"] == PWELL_BLOCK
    assert [layers[f"metal{n}"] for n in range(1, 6)] == [METAL1, METAL2, METAL3, METAL4, METAL5]
    assert layers["topmetal2"] == TOPMETAL2
    assert [layers[key] for key in ("cont", "via1", "via2")] == [CONT, VIA1, VIA2]
    assert [layers[key] for key in ("metal1_text", "metal3_text")] == [METAL1_TEXT, METAL3_TEXT]
    assert [layers[key] for key in ("metal1_pin", "metal2_pin")] == [METAL1_PIN, METAL2_PIN]
    assert [layers[key] for key in ("trans", "emwind")] == [TRANS, EMWIND]


# LU.b

@pytest.mark.parametrize("distance, count", [(19.9, 0), (20.1, 1)])
def test_lu_b_straight(tmp_path, distance, count):
    expect(tmp_path, merge(tie(0, 0), n_plus((10, 0, 1 + distance, 1))), lu_b_violations=count)


@pytest.mark.parametrize("distance, count", [(19.9, 0), (20.1, 1)])
def test_lu_b_diagonal(tmp_path, distance, count):
    corner = 1 + distance / math.sqrt(2)
    expect(tmp_path, merge(tie(0, 0), n_plus((corner - 0.2, corner - 0.2, corner, corner))), lu_b_violations=count)


def ring(inner, contacted):
    sides = [(-inner - 1, -inner - 1, inner + 1, -inner), (-inner - 1, inner, inner + 1, inner + 1),
             (-inner - 1, -inner, -inner, inner), (inner, -inner, inner + 1, inner)]
    shapes = {ACTIVE: sides, PSD: sides}
    if contacted:
        # one contact, on the left side, as the npn units of the core have
        shapes = merge(shapes, tie(-inner - 1, -0.5))
    return shapes


@pytest.mark.parametrize("distance, count", [(19.9, 0), (20.1, 1)])
def test_lu_b_inside_a_tie_ring(tmp_path, distance, count):
    # the centre of the n+ square is the point farthest from the ring
    expect(tmp_path, merge(ring(distance, True), n_plus((-0.5, -0.5, 0.5, 0.5))), lu_b_violations=count)


@pytest.mark.parametrize("contacted, count", [(False, 1), (True, 0)])
def test_lu_b_uncontacted_ring_is_no_tie(tmp_path, contacted, count):
    expect(tmp_path, merge(ring(5, contacted), n_plus((-0.5, -0.5, 0.5, 0.5))), lu_b_violations=count)


def without(shapes, layer):
    return {key: items for key, items in shapes.items() if key != layer}


def test_lu_b_tie_needs_contact_metal_and_label(tmp_path):
    shapes = merge(tie(0, 0), n_plus((10, 0, 11, 1)))
    expect(tmp_path, shapes)
    expect(tmp_path, without(shapes, CONT), lu_b_violations=1)
    expect(tmp_path, without(shapes, METAL1_TEXT), lu_b_violations=1)

    # the VSS Metal1 beside the tie instead of over its contact
    shapes[METAL1] = [(1.5, 0, 2.5, 1)]
    shapes[METAL1_TEXT] = [("VSS", 2, 0.5)]
    expect(tmp_path, shapes, lu_b_violations=1)


def test_lu_b_tie_on_another_net(tmp_path):
    expect(tmp_path, merge(tie(0, 0, net="VA"), n_plus((10, 0, 11, 1))), lu_b_violations=1)
    assert figures(write_gds(tmp_path / "va.gds", merge(tie(0, 0, net="VA"), n_plus((10, 0, 11, 1)))),
                   "--tie-net", "VA")["lu_b_violations"] == 0


def test_lu_b_contact_half_under_metal1(tmp_path):
    shapes = merge(without(tie(0, 0), METAL1), n_plus((10, 0, 11, 1)))
    shapes[METAL1] = [(0, 0, 0.5, 1)]
    shapes[METAL1_TEXT] = [("VSS", 0.25, 0.5)]
    expect(tmp_path, shapes, lu_b_violations=1)


@pytest.mark.parametrize("via2, count", [(True, 0), (False, 1)])
def test_lu_b_tie_net_through_vias(tmp_path, via2, count):
    # Metal1 of the tie reaches the VSS label on Metal3 through Via1, Metal2 and Via2
    shapes = merge(without(tie(0, 0), METAL1_TEXT), n_plus((10, 0, 11, 1)))
    shapes = merge(shapes, {VIA1: [(0.1, 0.1, 0.29, 0.29)], METAL2: [(0, 0, 3, 1)],
                            METAL3: [(2, 0, 5, 1)], METAL3_TEXT: [("VSS", 4.5, 0.5)]})
    if via2:
        shapes[VIA2] = [(2.4, 0.4, 2.59, 0.59)]
    expect(tmp_path, shapes, lu_b_violations=count)


def test_lu_b_label_on_no_metal(tmp_path):
    shapes = merge(tie(0, 0), n_plus((10, 0, 11, 1)), {METAL3_TEXT: [("VSS", 30, 30)]})
    assert "lies on no Metal3.drawing" in failure(write_gds(tmp_path / "case.gds", shapes))


def test_lu_b_counts_separate_regions(tmp_path):
    far = [(30, 0, 31, 1), (0, 30, 1, 31), (29.5, 29.5, 30, 30)]
    expect(tmp_path, merge(tie(0, 0), {ACTIVE: far}), lu_b_violations=3)


def test_lu_b_ignores_wells_and_p_plus(tmp_path):
    in_nwell = (40, 0, 41, 1)
    under_block = (0, 40, 1, 41)
    p_plus = (40, 40, 41, 41)
    shapes = merge(tie(0, 0), {ACTIVE: [in_nwell, under_block, p_plus], PSD: [p_plus],
                               NWELL: [(39, -1, 42, 2)], PWELL_BLOCK: [(-1, 39, 2, 42)]})
    expect(tmp_path, shapes)


def test_lu_b_nsd_block_is_not_n_plus(tmp_path):
    blocked = (40, 0, 41, 1)
    expect(tmp_path, merge(tie(0, 0), {ACTIVE: [blocked], NSD_BLOCK: [blocked]}))


def test_lu_b_tie_in_nwell_does_not_count(tmp_path):
    shapes = merge(tie(0, 0), n_plus((10, 0, 11, 1)), {NWELL: [(-1, -1, 2, 2)]})
    expect(tmp_path, shapes, lu_b_violations=1)


def test_lu_b_without_any_tie(tmp_path):
    expect(tmp_path, {ACTIVE: [(0, 0, 0.5, 0.5)]}, lu_b_violations=1)


# wide metal spacing

def beside(line, space, run, width=0.2):
    x1, _, _, y2 = line
    return (x1 + 1, y2 + space, x1 + 1 + run, y2 + space + width)


@pytest.mark.parametrize("dbu", [0.001, 0.0005])
@pytest.mark.parametrize("space, count", [(0.21, 1), (0.23, 0)])
def test_metal1_wide(tmp_path, dbu, space, count):
    line = (0, 0, 5, 0.31)
    path = write_gds(tmp_path / "case.gds", {METAL1: [line, beside(line, space, 1.1)]}, dbu=dbu)
    assert figures(path)["metal1_wide_space_violations"] == count


@pytest.mark.parametrize("width, space, run", [(0.3, 0.21, 4), (0.31, 0.21, 1.0)])
def test_metal1_rule_does_not_apply(tmp_path, width, space, run):
    line = (0, 0, 5, width)
    expect(tmp_path, {METAL1: [line, beside(line, space, run)]})


def test_metal1_two_wide_lines_are_one_gap(tmp_path):
    expect(tmp_path, {METAL1: [(0, 0, 5, 0.31), (0, 0.52, 5, 0.83)]}, metal1_wide_space_violations=1)


def test_metal1_both_sides(tmp_path):
    line = (0, 0, 5, 0.31)
    below = (1, -0.41, 2.1, -0.21)
    expect(tmp_path, {METAL1: [line, beside(line, 0.21, 1.1), below]}, metal1_wide_space_violations=2)


def test_metal1_notch_of_a_wide_line(tmp_path):
    u_shape = [(0, 0, 5, 0.5), (0, 0.5, 0.5, 3), (0.5, 0.71, 5, 3)]
    expect(tmp_path, {METAL1: u_shape}, metal1_wide_space_violations=1)


def test_metal1_in_a_subcell_placed_twice(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    pair = layout.create_cell("PAIR")
    index = layout.layer(*METAL1)
    line = (0, 0, 5, 0.31)
    for box in (line, beside(line, 0.21, 1.1)):
        pair.shapes(index).insert(db.DBox(*box))
    for y in (0, 10):
        top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(0, y)))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    assert figures(path)["metal1_wide_space_violations"] == 2
    assert figures(path, "--cell", "PAIR")["metal1_wide_space_violations"] == 1


@pytest.mark.parametrize("layer", [METAL2, METAL3, METAL4, METAL5])
@pytest.mark.parametrize("space, count", [(0.23, 1), (0.25, 0)])
def test_metal2_5_wide(tmp_path, layer, space, count):
    line = (0, 0, 5, 0.4)
    expect(tmp_path, {layer: [line, beside(line, space, 1.1)]}, metal2_5_wide_space_violations=count)


@pytest.mark.parametrize("width, run", [(0.39, 4), (0.4, 1.0)])
def test_metal2_5_rule_does_not_apply(tmp_path, width, run):
    line = (0, 0, 5, width)
    expect(tmp_path, {METAL3: [line, beside(line, 0.23, run)]})


def test_metal2_5_counts_every_layer(tmp_path):
    line = (0, 0, 5, 0.4)
    shapes = {layer: [line, beside(line, 0.23, 1.1)] for layer in (METAL2, METAL3, METAL4, METAL5)}
    shapes[METAL1] = [line, beside(line, 0.23, 1.1)]
    expect(tmp_path, shapes, metal2_5_wide_space_violations=4)


@pytest.mark.parametrize("layer", [METAL1, METAL2, METAL3, METAL4, METAL5])
@pytest.mark.parametrize("space, count", [(0.59, 1), (0.61, 0)])
def test_metal_10um(tmp_path, layer, space, count):
    plate = (0, 0, 20, 10.1)
    expect(tmp_path, {layer: [plate, beside(plate, space, 10.1)]}, metal_10um_space_violations=count)


@pytest.mark.parametrize("width, run", [(10.0, 15), (10.1, 10.0)])
def test_metal_10um_does_not_apply(tmp_path, width, run):
    plate = (0, 0, 20, width)
    expect(tmp_path, {METAL2: [plate, beside(plate, 0.59, run)]})


@pytest.mark.parametrize("space, count", [(4.9, 1), (5.1, 0)])
def test_topmetal2_wide(tmp_path, space, count):
    line = (0, 0, 60, 5.1)
    expect(tmp_path, {TOPMETAL2: [line, beside(line, space, 50.1, width=2)]},
           topmetal2_wide_space_violations=count)


@pytest.mark.parametrize("width, run", [(5.0, 55), (5.1, 50.0)])
def test_topmetal2_does_not_apply(tmp_path, width, run):
    line = (0, 0, 60, width)
    expect(tmp_path, {TOPMETAL2: [line, beside(line, 4.9, run, width=2)]})


# npn13G2 emitters

@pytest.fixture(scope="module")
def layout_script():
    spec = importlib.util.spec_from_file_location("hawref_layout", LAYOUT_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def npn_gds(path, layout_script, *units):
    # kit PCells in a row, each given as (parameters, shorted)
    drawing = layout_script.Drawing()
    for k, (params, shorted) in enumerate(units):
        x = 20.0 * k
        drawing.place(drawing.pcell("npn13G2", **params), x, 0)
        if shorted:
            drawing.box("Metal1", x - 1.0, -1.5, x + 1.0, 1.5)
    drawing.layout.write(str(path))
    return path


def schematic(path, *instances, body=""):
    lines = [f"XQ{k} c b e s npn13G2 {params}" for k, params in enumerate(instances)]
    path.write_text(body + ".subckt hawref_core c b e s\n" + "\n".join(lines) + "\n.ends hawref_core\n")
    return path


def npn_count(tmp_path, layout_script, units, *instances, body=""):
    gds = npn_gds(tmp_path / "npn.gds", layout_script, *units)
    netlist = schematic(tmp_path / "npn.spice", *instances, body=body)
    return figures(gds, "--schematic", str(netlist))["npn_emitter_mismatches"]


def test_npn_defaults_from_the_kit():
    assert read_npn_defaults(default_npn_code()) == {"nx": 1, "le": 900, "we": 70}


@pytest.mark.parametrize("drawn, instance, count", [
    ({}, "", 0),
    ({}, "Nx=1 selft=0", 0),
    ({}, "Nx=1 le=0.9u we=0.07u", 0),
    ({}, "le = 900n", 0),
    ({"le": "1.5u"}, "Nx=1", 2),
    ({}, "Nx=1 le=1.5u", 2),
    ({"le": "1.5u"}, "le=1.5e-6", 0),
    ({"le": "1.8u"}, "", 2),
    ({}, "we=0.14u", 2),
    ({"Nx": 2}, "Nx=1", 2),
    ({}, "Nx=2", 2),
    ({"Nx": 3}, "Nx=3", 0),
    ({"Nx": 3, "le": "1.5u"}, "Nx=3", 2),
    ({"Nx": 3}, "Nx=3 le=1.5u", 2),
])
def test_npn_one_device(tmp_path, layout_script, drawn, instance, count):
    assert npn_count(tmp_path, layout_script, [(drawn, False)], instance) == count


@pytest.mark.parametrize("drawn, instances, count", [(2, 1, 1), (1, 2, 1), (2, 2, 0), (3, 1, 2)])
def test_npn_device_count(tmp_path, layout_script, drawn, instances, count):
    assert npn_count(tmp_path, layout_script, [({}, False)] * drawn, *["Nx=1"] * instances) == count


def test_npn_multiplier(tmp_path, layout_script):
    assert npn_count(tmp_path, layout_script, [({}, False)] * 2, "m=2") == 0
    assert npn_count(tmp_path, layout_script, [({}, False)], "m=2") == 1


def test_npn_mixed_sizes(tmp_path, layout_script):
    units = [({}, False), ({"le": "1.5u"}, False), ({"Nx": 3}, False)]
    assert npn_count(tmp_path, layout_script, units, "Nx=3", "", "le=1.5u") == 0
    assert npn_count(tmp_path, layout_script, units, "Nx=3", "", "") == 2


def test_npn_shorted_dummy_is_dropped(tmp_path, layout_script):
    units = [({}, False), ({}, True)]
    assert npn_count(tmp_path, layout_script, units, "") == 0
    assert npn_count(tmp_path, layout_script, units, "", "") == 1


def test_npn_in_a_subcircuit(tmp_path, layout_script):
    pair = ".subckt pair c b e\nXQa c b e e npn13G2\nXQb c b e e npn13G2 le=1.5u\n.ends pair\n"
    units = [({}, False), ({"le": "1.5u"}, False)] * 2
    netlist = schematic(tmp_path / "npn.spice", body=pair)
    netlist.write_text(netlist.read_text().replace(".ends hawref_core", "XP1 c b e pair\nXP2 c b e pair\n.ends"))
    gds = npn_gds(tmp_path / "npn.gds", layout_script, *units)
    assert figures(gds, "--schematic", str(netlist))["npn_emitter_mismatches"] == 0


def test_npn_lists_the_long_emitter(tmp_path, layout_script):
    gds = npn_gds(tmp_path / "npn.gds", layout_script, ({"le": "1.5u"}, False))
    result = run(gds, "--schematic", str(schematic(tmp_path / "npn.spice", "")))
    assert "drawn npn13G2 of 1 emitter of 1.5 x 0.07 um at" in result.stderr
    assert "npn13G2 of 1 emitter of 0.9 x 0.07 um in the schematic, 0 drawn, 1 in the schematic" in result.stderr


def test_npn_window_outside_trans(tmp_path):
    expect(tmp_path, {EMWIND: [(0, 0, 0.07, 0.9)]}, npn_emitter_mismatches=1)


def test_npn_without_pins(tmp_path):
    shapes = {TRANS: [(-2.45, -2.43, 2.45, 2.88)], EMWIND: [(-0.035, -0.45, 0.035, 0.45)]}
    assert "0 terminal pins, three expected" in failure(write_gds(tmp_path / "case.gds", shapes))


def test_npn_window_no_rectangle(tmp_path):
    shapes = {TRANS: [(-2.45, -2.43, 2.45, 2.88)], EMWIND: [(-0.035, -0.45, 0.035, 0.45), (0, 0.3, 0.5, 0.45)]}
    assert "is no rectangle" in failure(write_gds(tmp_path / "case.gds", shapes))


# npn13G2 inputs that must fail

@pytest.fixture
def one_npn(tmp_path, layout_script):
    return npn_gds(tmp_path / "npn.gds", layout_script, ({}, False))


def test_npn_missing_schematic(tmp_path, one_npn):
    assert "netlist not readable" in failure(one_npn, "--schematic", str(tmp_path / "absent.spice"))


def test_npn_no_schematic_given(one_npn):
    result = subprocess.run([sys.executable, str(SCRIPT), str(one_npn)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "--schematic" in result.stderr


def test_npn_binary_schematic(tmp_path, one_npn):
    netlist = tmp_path / "npn.spice"
    netlist.write_bytes(bytes(range(128, 256)) * 4)
    assert "netlist not readable" in failure(one_npn, "--schematic", str(netlist))


def test_npn_schematic_of_another_cell(tmp_path, one_npn):
    netlist = tmp_path / "npn.spice"
    netlist.write_text(".subckt hawref_other c b e s\nXQ1 c b e s npn13G2\n.ends\n")
    assert "no subcircuit hawref_core" in failure(one_npn, "--schematic", str(netlist))


@pytest.mark.parametrize("instance, message", [
    ("XQ1 c b e s npn13G2 le={length}", "{length} is not a number"),
    ("XQ1 c b e s npn13G2 le=long", "long is not a number"),
    ("XQ1 c b e s npn13G2 Nx=1.5", "1.5 is not a whole number"),
    ("XQ1 c b e s npn13G2 Nx=0", "0 is not a whole number"),
    ("XQ1 c b e npn13G2", "3 nodes on an npn13G2, 4 expected"),
    ("XQ1 c b e s npn13G2 Nx=1 e2", "after the parameters"),
    ("XQ1", "no nodes"),
])
def test_npn_garbled_instance(tmp_path, one_npn, instance, message):
    netlist = tmp_path / "npn.spice"
    netlist.write_text(f".subckt hawref_core c b e s\n{instance}\n.ends\n")
    assert message in failure(one_npn, "--schematic", str(netlist))


def test_npn_missing_pcell_code(tmp_path, one_npn):
    schematic(tmp_path / "npn.spice", "")
    options = ("--schematic", str(tmp_path / "npn.spice"))
    assert "PCell code not readable" in failure(one_npn, *options, "--npn-code", str(tmp_path / "absent.py"))

    code = tmp_path / "npn13G2_code.py"
    code.write_text(default_npn_code().read_text().replace("specs('le', ", "specs('length', "))
    assert "no default for le" in failure(one_npn, *options, "--npn-code", str(code))

    code.write_text("def genLayout(self):\n    return (\n")
    assert "PCell code not readable" in failure(one_npn, *options, "--npn-code", str(code))


# the drawn core

@pytest.fixture(scope="module")
def core_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("core") / "hawref_core.gds"
    subprocess.run([sys.executable, str(LAYOUT_SCRIPT), "--out", str(path)], cwd=ROOT, check=True,
                   capture_output=True)
    return path


def test_core_as_drawn(core_gds):
    assert figures(core_gds, "--schematic", str(CORE), "--netlist", str(CORE)) == {name: 0 for name in FIGURES}


@pytest.mark.parametrize("where", ["every tie", "npn rings"])
def test_core_without_tie_contacts(tmp_path, core_gds, where):
    layout = db.Layout()
    layout.read(str(core_gds))
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)

    def region(layer):
        return db.Region(top.shapes(layout.layer(*layer)))

    p_plus = ((region(ACTIVE) & region(PSD)) - region(NWELL)).merged()
    if where == "npn rings":
        p_plus = p_plus.interacting(region(TRANS).sized(round(0.75 / layout.dbu)))
    contacts = top.shapes(layout.layer(*CONT))
    kept = db.Region(contacts).not_interacting(p_plus)
    assert kept.count() < contacts.size()
    contacts.clear()
    contacts.insert(kept)
    path = tmp_path / "untied.gds"
    layout.write(str(path))

    values = figures(path, "--schematic", str(CORE))
    assert values["lu_b_violations"] > 0
    assert values["npn_emitter_mismatches"] == 0


def test_functions_directly():
    dbu = 0.001
    metal = db.Region()
    for box in ((0, 0, 5, 0.31), (1, 0.52, 2.1, 0.72)):
        metal.insert(db.DBox(*box).to_itype(dbu))
    markers = wide_space_markers(metal, dbu, 0.3, 1.0, 0.22)
    assert [str(polygon.bbox().to_dtype(dbu)) for polygon in markers.each()] == ["(1,0.31;2.1,0.52)"]

    regions = {key: db.Region() for key in ("active", "psd", "nsd_block", "nwell", "pwell_block", "cont")}
    for box in ((0, 0, 1, 1), (10, 0, 21.1, 1)):
        regions["active"].insert(db.DBox(*box).to_itype(dbu))
    regions["psd"].insert(db.DBox(0, 0, 1, 1).to_itype(dbu))
    regions["cont"].insert(db.DBox(0.42, 0.42, 0.58, 0.58).to_itype(dbu))
    tie_metal1 = db.Region(db.DBox(0, 0, 1, 1).to_itype(dbu))
    far = lu_b_markers(regions, dbu, tie_metal1)
    assert [str(polygon.bbox().to_dtype(dbu)) for polygon in far.each()] == ["(21,0;21.1,1)"]
    untied = lu_b_markers(regions, dbu, db.Region())
    assert [str(polygon.bbox().to_dtype(dbu)) for polygon in untied.each()] == ["(10,0;21.1,1)"]


def test_measure_lists_markers(tmp_path):
    line = (0, 0, 5, 0.31)
    path = write_gds(tmp_path / "case.gds", {METAL1: [line, beside(line, 0.21, 1.1)]})
    markers = measure(path, NO_NPN)
    assert [marker.split(" at ")[0] for marker in markers["metal1_wide_space_violations"]] == ["on Metal1.drawing"]
    assert all(not markers[name] for name in FIGURES if name != "metal1_wide_space_violations")


# inputs that must fail

def clean_gds(tmp_path):
    return write_gds(tmp_path / "clean.gds", {METAL1: [(0, 0, 5, 0.31)]})


def test_missing_gds(tmp_path):
    assert "file not found" in failure(tmp_path / "absent.gds")
    with pytest.raises(RulesError):
        measure(tmp_path / "absent.gds", NO_NPN)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert "empty" in failure(path)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is no layout\n" * 20)
    assert "not a GDS" in failure(path)


def test_truncated_gds(tmp_path):
    data = clean_gds(tmp_path).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:len(data) // 2])
    assert "not readable" in failure(path)


def test_cell_without_shapes(tmp_path):
    assert "holds no shapes" in failure(write_gds(tmp_path / "blank.gds", {}))


def test_missing_cell(tmp_path):
    assert "no cell nocell" in failure(clean_gds(tmp_path), "--cell", "nocell")


def test_several_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("FIRST", "SECOND"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert "several top cells" in failure(path)
    assert figures(path, "--cell", "SECOND")["metal1_wide_space_violations"] == 0


def test_missing_layer_table(tmp_path):
    assert "layer table not readable" in failure(clean_gds(tmp_path), "--layers", str(tmp_path / "absent.lyp"))


def test_garbled_layer_table(tmp_path):
    table = tmp_path / "garbled.lyp"
    table.write_text("<layer-properties><properties><name>Activ.drawing</name>")
    assert "layer table not readable" in failure(clean_gds(tmp_path), "--layers", str(table))


def test_layer_table_without_metal5(tmp_path):
    lines = default_layer_table().read_text().splitlines()
    table = tmp_path / "short.lyp"
    table.write_text("\n".join(line for line in lines if "<name>Metal5.drawing</name>" not in line))
    assert "no layer Metal5.drawing" in failure(clean_gds(tmp_path), "--layers", str(table))


def test_netlist_of_the_measured_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.SUBCKT top a b\nr1 a b 1k\n.ends\n")
    assert figures(clean_gds(tmp_path), "--netlist", str(netlist))["lu_b_violations"] == 0


def test_netlist_of_another_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt top_other a b\nr1 a b 1k\n.ends\n")
    assert "no subcircuit TOP" in failure(clean_gds(tmp_path), "--netlist", str(netlist))


def test_missing_netlist(tmp_path):
    assert "netlist not readable" in failure(clean_gds(tmp_path), "--netlist", str(tmp_path / "absent.spice"))


def test_no_kit_root(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    assert "PDK_ROOT is not set" in failure(clean_gds(tmp_path), env=env)
