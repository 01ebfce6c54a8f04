"""Sweep table: one row per device and gate voltage, comma separated.

Lines starting with '#' are comments. The first other line names the columns.
vgs is VGS of an nmos and VSG of a pmos; vds, currents and capacitances are
magnitudes in V, A and F. cgg is the whole gate capacitance, cgov its overlap
part and cdrain the whole drain capacitance, each with the other terminals
held.
"""

import math
import os

COLUMNS = ("type", "corner", "temp", "l_um", "w_um", "ng", "vds", "vgs", "ids", "gm", "gds",
           "cgg", "cgov", "cdrain")
NUMERIC = COLUMNS[2:]
DEVICE_TYPES = ("nmos", "pmos")


class TableError(Exception):
    pass


def read_table(path, corner="tt"):
    """Rows of one process corner as {(type, l_um): {column: list}}, sorted by vgs."""
    if not os.path.isfile(path):
        raise TableError("sweep table %s does not exist; run the sweep first" % path)
    with open(path) as handle:
        lines = handle.read().splitlines()

    header = None
    devices = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = [field.strip() for field in text.split(",")]
        if header is None:
            missing = [name for name in COLUMNS if name not in fields]
            if missing:
                raise TableError("%s:%d: header lacks column(s) %s"
                                 % (path, number, ", ".join(missing)))
            header = fields
            continue
        if len(fields) != len(header):
            raise TableError("%s:%d: expected %d fields, found %d"
                             % (path, number, len(header), len(fields)))
        row = dict(zip(header, fields))
        if row["type"] not in DEVICE_TYPES:
            raise TableError("%s:%d: unknown device type %r" % (path, number, row["type"]))
        if not row["corner"]:
            raise TableError("%s:%d: empty corner" % (path, number))
        values = {}
        for name in NUMERIC:
            try:
                value = float(row[name])
            except ValueError:
                raise TableError("%s:%d: column %s is not a number: %r"
                                 % (path, number, name, row[name])) from None
            if not math.isfinite(value):
                raise TableError("%s:%d: column %s is not finite: %r"
                                 % (path, number, name, row[name]))
            values[name] = value
        if row["corner"] != corner:
            continue
        key = (row["type"], values["l_um"])
        device = devices.setdefault(key, {name: [] for name in NUMERIC})
        for name in NUMERIC:
            device[name].append(values[name])

    if header is None:
        raise TableError("%s: no header line" % path)
    if not devices:
        raise TableError("%s: no rows of corner %s" % (path, corner))
    for key, device in devices.items():
        if len(device["vgs"]) < 20:
            raise TableError("%s: %s L=%g um has only %d rows"
                             % (path, key[0], key[1], len(device["vgs"])))
        order = sorted(range(len(device["vgs"])), key=device["vgs"].__getitem__)
        for name in device:
            device[name] = [device[name][index] for index in order]
    return devices


def write_table(path, corners, comment_lines=()):
    """Write {corner: devices} with devices as read_table returns them."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        for line in comment_lines:
            handle.write("# %s\n" % line)
        handle.write(",".join(COLUMNS) + "\n")
        for corner, devices in corners.items():
            for (device_type, length), device in sorted(devices.items()):
                for index in range(len(device["vgs"])):
                    fields = [device_type, corner] + ["%.6g" % device[name][index]
                                                      for name in NUMERIC]
                    handle.write(",".join(fields) + "\n")
