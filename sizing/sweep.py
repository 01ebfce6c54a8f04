"""Gate-voltage sweep of sg13_lv_nmos and sg13_lv_pmos in ngspice."""

import argparse
import os
import re
import subprocess

from . import geometry
from .table import TableError, write_table

LENGTHS_UM = (0.5, 1.0, 1.5, 2.0, 3.5, 4.0, 8.0)
DEVICE_TYPES = ("nmos", "pmos")
WIDTH_UM = 10.0
FINGERS = 2
VDS = 0.6
VGS_START = -0.3
VGS_STOP = 1.2
VGS_STEP = 0.005
OPVARS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cdd", "cjd")

# the fits use the typical corner; the fast and hot run gives each device's
# current at VGS = 0, which bounds how far down in current it can be biased
CORNERS = {"tt": ("mos_tt", 27.0), "ff": ("mos_ff", 100.0)}


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", *parts)
    if not os.path.isfile(path):
        raise RuntimeError("kit file %s not found" % path)
    return path


def osdi_lines():
    """The kit start-up file's osdi lines with the kit path written out."""
    root = os.environ["PDK_ROOT"]
    lines = []
    with open(kit_file(".spiceinit")) as handle:
        for line in handle:
            match = re.match(r"\s*osdi\s+'?([^'\s]+)'?", line)
            if match:
                path = match.group(1).replace("$PDK_ROOT", root).replace("$PDK", "ihp-sg13g2")
                if not os.path.isfile(path):
                    raise RuntimeError("osdi file %s not found" % path)
                lines.append("osdi %s" % path)
    if not lines:
        raise RuntimeError("no osdi line in the kit's .spiceinit")
    return lines


def instance_name(device_type, index):
    return "x%s%d" % (device_type[0], index)


def vector(device_type, index, opvar):
    return "@n.%s.nsg13_lv_%s[%s]" % (instance_name(device_type, index), device_type, opvar)


def vgs_points(step):
    count = int(round((VGS_STOP - VGS_START) / step))
    if count < 20 or abs(count * step - (VGS_STOP - VGS_START)) > 1e-9:
        raise ValueError("VGS step %g V does not divide %g to %g V into 20 or more steps"
                         % (step, VGS_START, VGS_STOP))
    return count + 1


def deck_text(section, temp_c, workdir, corner, lengths, step):
    area = geometry.junctions(WIDTH_UM, FINGERS)
    lines = ["* sizing sweep of sg13_lv devices, %s" % corner,
             ".lib %s %s" % (kit_file("models", "cornerMOSlv.lib"), section),
             ".options method=gear reltol=1e-4",
             ".temp %g" % temp_c,
             "vdn dn 0 %g" % VDS,
             "vgn gn 0 0",
             "vdp dp 0 %g" % -VDS,
             "vgp gp 0 0"]
    for device_type, drain, gate in (("nmos", "dn", "gn"), ("pmos", "dp", "gp")):
        for index, length in enumerate(lengths):
            lines.append("%s %s %s 0 0 sg13_lv_%s w=%gu l=%gu ng=%d %s"
                         % (instance_name(device_type, index), drain, gate, device_type,
                            WIDTH_UM, length, FINGERS, geometry.spice_text(area)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for device_type, source, sign in (("nmos", "vgn", 1), ("pmos", "vgp", -1)):
        vectors = [vector(device_type, index, opvar)
                   for index in range(len(lengths)) for opvar in OPVARS]
        lines.append("save " + " ".join(vectors))
        lines.append("dc %s %g %g %g" % (source, sign * VGS_START, sign * VGS_STOP, sign * step))
        lines.append("wrdata %s %s" % (os.path.join(workdir, "%s_%s.dat" % (corner, device_type)),
                                       " ".join(vectors)))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_wrdata(path, device_type, temp_c, lengths, points):
    sign = 1.0 if device_type == "nmos" else -1.0
    if not os.path.isfile(path):
        raise TableError("ngspice wrote no %s" % path)
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) != points:
        raise TableError("%s holds %d rows, expected %d" % (path, len(rows), points))
    expected = [vector(device_type, index, opvar)
                for index in range(len(lengths)) for opvar in OPVARS]
    missing = [name for name in expected if name not in names]
    if missing:
        raise TableError("%s lacks %s" % (path, ", ".join(missing)))
    try:
        columns = {name: [float(row[index]) for row in rows] for index, name in enumerate(names)}
    except (ValueError, IndexError) as error:
        raise TableError("%s: unreadable row (%s)" % (path, error)) from None
    devices = {}
    for index, length in enumerate(lengths):
        value = {opvar: columns[vector(device_type, index, opvar)] for opvar in OPVARS}
        devices[(device_type, length)] = {
            "temp": [temp_c] * points,
            "l_um": [length] * points,
            "w_um": [WIDTH_UM] * points,
            "ng": [float(FINGERS)] * points,
            "vds": [VDS] * points,
            "vgs": [round(sign * v, 9) for v in columns[names[0]]],
            "ids": [abs(v) for v in value["ids"]],
            "gm": [abs(v) for v in value["gm"]],
            "gds": [abs(v) for v in value["gds"]],
            "cgg": [g + s + d for g, s, d in zip(value["cgg"], value["cgsol"], value["cgdol"])],
            "cgov": [s + d for s, d in zip(value["cgsol"], value["cgdol"])],
            "cdrain": [c + o + j for c, o, j in zip(value["cdd"], value["cgdol"], value["cjd"])],
        }
    return devices


def run(table_path, workdir, lengths=LENGTHS_UM, step=VGS_STEP, corners=tuple(CORNERS)):
    points = vgs_points(step)
    os.makedirs(workdir, exist_ok=True)
    workdir = os.path.abspath(workdir)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("\n".join(["set num_threads=1"] + osdi_lines()) + "\n")
    results = {}
    for corner in corners:
        section, temp_c = CORNERS[corner]
        deck = "sweep_%s.cir" % corner
        with open(os.path.join(workdir, deck), "w") as handle:
            handle.write(deck_text(section, temp_c, workdir, corner, lengths, step))
        for device_type in DEVICE_TYPES:
            stale = os.path.join(workdir, "%s_%s.dat" % (corner, device_type))
            if os.path.exists(stale):
                os.remove(stale)
        result = subprocess.run(["ngspice", "-b", deck], cwd=workdir,
                                capture_output=True, text=True)
        log = os.path.join(workdir, "sweep_%s.log" % corner)
        with open(log, "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RuntimeError("ngspice failed (exit %d), see %s" % (result.returncode, log))
        if re.search(r"^\s*error", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE):
            raise RuntimeError("ngspice reported an error, see %s" % log)
        results[corner] = {}
        for device_type in DEVICE_TYPES:
            data = os.path.join(workdir, "%s_%s.dat" % (corner, device_type))
            results[corner].update(parse_wrdata(data, device_type, temp_c, lengths, points))
    write_table(table_path, results, [
        "generated by sizing/sweep.py: ngspice, %s, |VDS| = %g V, W = %g um, ng = %d, "
        "L = %s um, VGS step %g V"
        % (", ".join("%s at %g C" % CORNERS[corner] for corner in corners), VDS, WIDTH_UM,
           FINGERS, " ".join("%g" % length for length in lengths), step)])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="build/sizing/sweep.csv")
    parser.add_argument("--workdir", default="build/sizing")
    parser.add_argument("--lengths", type=float, nargs="+", default=list(LENGTHS_UM))
    parser.add_argument("--step", type=float, default=VGS_STEP)
    parser.add_argument("--corners", nargs="+", choices=sorted(CORNERS), default=list(CORNERS))
    args = parser.parse_args()
    run(args.table, args.workdir, tuple(args.lengths), args.step, tuple(args.corners))
    print("wrote %s" % args.table)


if __name__ == "__main__":
    main()
