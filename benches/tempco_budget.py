#!/usr/bin/env python3
"""Trimmed slope of VREF per mV of each non-PTAT offset, on the schematic.

Sweeps temperature at code 16 and 17 and with a 1 mV source in series with
the amplifier's inverting input, the gates of MP2 and the gates of MP3, then
takes out the level change with the slope of one code, as the trim would.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata  # noqa: E402

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
CORNERS = {
    "tt": ("tt", "typ", "typ", "typ"),
    "slow_cold": ("ss", "wcs", "wcs", "wcs"),
    "fast_hot": ("ff", "bcs", "bcs", "bcs"),
}
BLOCKS = ["hawref_core", "hawref_trim", "hawref_amp", "hawref_bias", "hawref_startup"]
TEMP_LOW, TEMP_HIGH, TEMP_START, TEMP_STEP = -20, 100, 25, 5
TRIM_TEMP = 27.0
OFFSET_V = 1e-3
NOMINAL_CODE = 16
TARGET_V = 0.600

# each offset source and the variant that carries it
VARIANTS = {
    "base": (NOMINAL_CODE, {}),
    "code": (NOMINAL_CODE + 1, {}),
    "amp": (NOMINAL_CODE, {"vos_amp": OFFSET_V}),
    "mp2": (NOMINAL_CODE, {"vos_mp2": OFFSET_V}),
    "mp3": (NOMINAL_CODE, {"vos_mp3": OFFSET_V}),
}

NODESET = (".nodeset v(vg)={vdd-0.51} v(va)=0.63 v(vb)=0.64 v(tap)=0.63 v(vc)=0.55 v(vref)=0.6"
           " v(xstart.x)=0.01 v(nbias)=0.15 v(ncas)=0.4 v(xamp.fl)={vdd-0.31} v(xamp.fr)={vdd-0.31}"
           " v(xamp.nl)={vdd-0.67} v(xamp.tail)=0.43 v(xstart.wakeb)={vdd} v(wake)=0 v(xstart.y)=0"
           " v(xstart.p)=0 v(xstart.enb)=0")


class BudgetError(Exception):
    pass


def line_slope(temps, values):
    """Least-squares slope of values against temperature, in V/K."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(temps) != len(values) or len(temps) < 3:
        raise BudgetError("slope: three or more points of equal length needed")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise BudgetError("slope: value is not finite")
    return float(np.polyfit(temps, values, 1)[0])


def trimmed_slope(base, code, offset):
    """Slope left by an offset once the code is moved to take its level back out.

    Each argument is (level at the trim temperature, slope). The level change of
    one code must be non-zero, or the trim cannot act.
    """
    step = code[0] - base[0]
    if step == 0:
        raise BudgetError("trimmed slope: one code does not move the level")
    code_slope = code[1] - base[1]
    level_change = offset[0] - base[0]
    return (offset[1] - base[1]) - level_change / step * code_slope


def core_with_offsets(text):
    """Core netlist with the gates of MP2 and MP3 moved onto series sources."""
    out = []
    for line in text.splitlines():
        match = re.match(r"^(XMP([23])\S*\s+\S+\s+)VG(\s)", line, re.IGNORECASE)
        if match:
            line = f"{match.group(1)}vg_mp{match.group(2)}{match.group(3)}" + line[match.end():]
        if line.strip().lower().startswith(".ends"):
            out += ["vos_mp2 vg_mp2 VG dc {vos_mp2}", "vos_mp3 vg_mp3 VG dc {vos_mp3}"]
        out.append(line)
    moved = sum(1 for line in out if re.match(r"^XMP[23]\S*\s+\S+\s+vg_mp[23]\s", line, re.IGNORECASE))
    if moved == 0:
        raise BudgetError("core: no MP2 or MP3 gate found on VG")
    return "\n".join(out) + "\n"


def deck_text(pdk_root, corner, supply, cells, code, offsets):
    mos, res, cap, hbt = CORNERS[corner]
    models = Path(pdk_root) / MODELS
    params = {"vdd": supply, "vos_amp": 0.0, "vos_mp2": 0.0, "vos_mp3": 0.0}
    params.update(offsets)
    lines = [
        f"hawref trimmed-slope budget, {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{mos}",
        f".lib {models}/cornerMOShv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{mos}",
        ".option method=gear reltol=1e-4",
        ".param " + " ".join(f"{name}={value:g}" for name, value in params.items()),
    ]
    lines += [f".include {cells / (block + '.spice')}" for block in BLOCKS]
    lines += [
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vfast fast 0 {vdd}",
    ]
    for bit in range(5):
        level = "{vdd}" if code >> (4 - bit) & 1 else "0"
        lines.append(f"vt{4 - bit} t{4 - bit} 0 {level}")
    lines += [
        "xcore vdd 0 vg va vb vc vl vref hawref_core",
        "xtrim vdd 0 vb vl tap t4 t3 t2 t1 t0 hawref_trim",
        "vos_amp va_amp va dc {vos_amp}",
        "xamp vdd 0 en tap va_amp vg nbias ncas wake hawref_amp",
        "xbias vdd 0 en fast vg nbias ncas hawref_bias",
        "xstart vdd 0 en va vb vg tap wake hawref_startup",
        "cload vref 0 5p",
        NODESET,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"option temp = {TRIM_TEMP:g}",
        "op",
        "wrdata point.txt v(vref)",
        f"dc temp {TEMP_START} {TEMP_HIGH} {TEMP_STEP}",
        "wrdata up.txt v(vref)",
        f"dc temp {TEMP_START} {TEMP_LOW} {-TEMP_STEP}",
        "wrdata down.txt v(vref)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spiceinit_text(pdk_root):
    lines = ["set num_threads=1"]
    for line in (Path(pdk_root) / SPICEINIT).read_text().splitlines():
        if line.strip().startswith("osdi"):
            lines.append(line.strip().replace("$PDK_ROOT", str(pdk_root)).replace("$PDK", "ihp-sg13g2"))
    return "\n".join(lines) + "\n"


def run_variant(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("point.txt", "up.txt", "down.txt"):
        (folder / name).unlink(missing_ok=True)
    (folder / "budget.sp").write_text(deck)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "budget.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BudgetError(f"{folder}: ngspice exit {result.returncode}")
    _, point = read_wrdata(folder / "point.txt", ["v(vref)"])
    temps_up, up = read_wrdata(folder / "up.txt", ["v(vref)"], scale="temp-sweep")
    temps_down, down = read_wrdata(folder / "down.txt", ["v(vref)"], scale="temp-sweep")
    if temps_up[-1] != TEMP_HIGH or temps_down[-1] != TEMP_LOW:
        raise BudgetError(f"{folder}: a sweep stopped short")
    temps = np.concatenate([temps_down[::-1], temps_up[1:]])
    values = np.concatenate([down["v(vref)"][::-1], up["v(vref)"][1:]])
    return float(point["v(vref)"][0]), line_slope(temps, values)


def budget(pdk_root, corner, supply, cells, out, jobs):
    text = {block: (cells / f"{block}.spice").read_text() for block in BLOCKS}
    scratch = out / f"{corner}_{supply:.2f}" / "cells"
    scratch.mkdir(parents=True, exist_ok=True)
    for block, body in text.items():
        (scratch / f"{block}.spice").write_text(core_with_offsets(body) if block == "hawref_core" else body)
    spiceinit = spiceinit_text(pdk_root)

    def one(name):
        code, offsets = VARIANTS[name]
        folder = out / f"{corner}_{supply:.2f}" / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit)
        return name, run_variant(folder, deck_text(pdk_root, corner, supply, scratch.resolve(), code, offsets))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(one, VARIANTS))
    rows = {"level_mv": results["base"][0] * 1e3,
            "step_mv": (results["code"][0] - results["base"][0]) * 1e3,
            "base_slope_uv_per_k": results["base"][1] * 1e6,
            "code_slope_uv_per_k": (results["code"][1] - results["base"][1]) * 1e6}
    rows["slope_at_target_uv_per_k"] = rows["base_slope_uv_per_k"] + (
        (TARGET_V * 1e3 - rows["level_mv"]) / rows["step_mv"] * rows["code_slope_uv_per_k"])
    for name in ("amp", "mp2", "mp3"):
        rows[f"{name}_level_mv_per_mv"] = (results[name][0] - results["base"][0]) / OFFSET_V
        rows[f"{name}_trimmed_uv_per_k_per_mv"] = (
            trimmed_slope(results["base"], results["code"], results[name]) * 1e6 * (1e-3 / OFFSET_V))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--pdk-root", required=True)
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--out", default="build/budget")
    parser.add_argument("-j", type=int, default=5)
    args = parser.parse_args()
    try:
        rows = budget(Path(args.pdk_root), args.corner, args.vdd, Path(args.cells), Path(args.out), args.j)
    except (OSError, BudgetError, MeasureError) as error:
        print(f"tempco_budget: {error}", file=sys.stderr)
        return 1
    print(f"# {args.corner} {args.vdd:g} V, schematic, no mismatch")
    for name, value in rows.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
