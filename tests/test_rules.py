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

from rules import RulesError, default_layer_table, lu_b_markers, measure, read_layers, wide_space_markers  # noqa: E402

# kit layers, typed in from the kit's layer table
ACTIVE = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

FIGURES = ["lu_b_violations", "metal1_wide_space_violations", "metal2_5_wide_space_violations",
           "metal_10um_space_violations", "topmetal2_wide_space_violations"]


def write_gds(path, shapes, dbu=0.001, cell_name="TOP"):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(cell_name)
    for (number, datatype), boxes in shapes.items():
        index = layout.layer(number, datatype)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *options):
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
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options], cwd=ROOT,
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("rules: ")
    return result.stderr


def tie(x, y):
    return [(x, y, x + 1, y + 1)]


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


# LU.b

@pytest.mark.parametrize("distance, count", [(19.9, 0), (20.1, 1)])
def test_lu_b_straight(tmp_path, distance, count):
    n_plus = (10, 0, 1 + distance, 1)
    expect(tmp_path, {ACTIVE: tie(0, 0) + [n_plus], PSD: tie(0, 0), NSD: [n_plus]}, lu_b_violations=count)


@pytest.mark.parametrize("distance, count", [(19.9, 0), (20.1, 1)])
def test_lu_b_diagonal(tmp_path, distance, count):
    corner = 1 + distance / math.sqrt(2)
    n_plus = (corner - 0.2, corner - 0.2, corner, corner)
    expect(tmp_path, {ACTIVE: tie(0, 0) + [n_plus], PSD: tie(0, 0), NSD: [n_plus]}, lu_b_violations=count)


@pytest.mark.parametrize("distance, count", [(19.9, 0), (20.1, 1)])
def test_lu_b_inside_a_tie_ring(tmp_path, distance, count):
    # the centre of the n+ square is the point farthest from the ring
    inner = distance
    ring = [(-inner - 1, -inner - 1, inner + 1, -inner), (-inner - 1, inner, inner + 1, inner + 1),
            (-inner - 1, -inner, -inner, inner), (inner, -inner, inner + 1, inner)]
    n_plus = (-0.5, -0.5, 0.5, 0.5)
    expect(tmp_path, {ACTIVE: ring + [n_plus], PSD: ring}, lu_b_violations=count)


def test_lu_b_counts_separate_regions(tmp_path):
    far = [(30, 0, 31, 1), (0, 30, 1, 31), (29.5, 29.5, 30, 30)]
    expect(tmp_path, {ACTIVE: tie(0, 0) + far, PSD: tie(0, 0)}, lu_b_violations=3)


def test_lu_b_ignores_wells_and_p_plus(tmp_path):
    in_nwell = (40, 0, 41, 1)
    under_block = (0, 40, 1, 41)
    p_plus = (40, 40, 41, 41)
    shapes = {ACTIVE: tie(0, 0) + [in_nwell, under_block, p_plus], PSD: tie(0, 0) + [p_plus],
              NWELL: [(39, -1, 42, 2)], PWELL_BLOCK: [(-1, 39, 2, 42)]}
    expect(tmp_path, shapes)


def test_lu_b_nsd_block_is_not_n_plus(tmp_path):
    blocked = (40, 0, 41, 1)
    expect(tmp_path, {ACTIVE: tie(0, 0) + [blocked], PSD: tie(0, 0), NSD_BLOCK: [blocked]})


def test_lu_b_tie_in_nwell_does_not_count(tmp_path):
    n_plus = (10, 0, 11, 1)
    shapes = {ACTIVE: tie(0, 0) + [n_plus], PSD: tie(0, 0), NWELL: [(-1, -1, 2, 2)]}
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


def test_functions_directly():
    dbu = 0.001
    metal = db.Region()
    for box in ((0, 0, 5, 0.31), (1, 0.52, 2.1, 0.72)):
        metal.insert(db.DBox(*box).to_itype(dbu))
    markers = wide_space_markers(metal, dbu, 0.3, 1.0, 0.22)
    assert [str(polygon.bbox().to_dtype(dbu)) for polygon in markers.each()] == ["(1,0.31;2.1,0.52)"]

    regions = {key: db.Region() for key in ("active", "psd", "nsd_block", "nwell", "pwell_block")}
    for box in ((0, 0, 1, 1), (10, 0, 21.1, 1)):
        regions["active"].insert(db.DBox(*box).to_itype(dbu))
    regions["psd"].insert(db.DBox(0, 0, 1, 1).to_itype(dbu))
    far = lu_b_markers(regions, dbu)
    assert [str(polygon.bbox().to_dtype(dbu)) for polygon in far.each()] == ["(21,0;21.1,1)"]


def test_measure_lists_markers(tmp_path):
    line = (0, 0, 5, 0.31)
    path = write_gds(tmp_path / "case.gds", {METAL1: [line, beside(line, 0.21, 1.1)]})
    markers = measure(path)
    assert [layer for layer, _ in markers["metal1_wide_space_violations"]] == ["Metal1.drawing"]
    assert all(not markers[name] for name in FIGURES if name != "metal1_wide_space_violations")


# inputs that must fail

def clean_gds(tmp_path):
    return write_gds(tmp_path / "clean.gds", {METAL1: [(0, 0, 5, 0.31)]})


def test_missing_gds(tmp_path):
    assert "file not found" in failure(tmp_path / "absent.gds")
    with pytest.raises(RulesError):
        measure(tmp_path / "absent.gds")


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
