import argparse
import os
import queue
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from measure import MeasureError, box_tempco_ppm, choose_code, read_point, read_wrdata

TARGET_V = 0.600
TRIM_VDD = 1.2
TRIM_TEMP = 27.0
NOMINAL_CODE = 16
CODES = range(32)
TEMP_LOW = -20
TEMP_HIGH = 100
TEMP_START = 25
TEMP_STEP = 5
SOURCE_OHMS = "1k"
LOAD = "5p"
PINS = ["t4", "t3", "t2", "t1", "t0"]
BLOCKS = ["hawref_core", "hawref_trim", "hawref_amp", "hawref_bias", "hawref_startup"]
# every op of a run starts from the enabled state. with the core, the start-up
# and the amplifier's own nodes given, a cold-started op at 25 C no longer
# lands on the false solution near 1 V that one sample of the tt run found
NODESET = (".nodeset v(xdut.vg)={vdd-0.51} v(xdut.va)=0.63 v(xdut.vb)=0.64 v(xdut.tap)=0.63"
           " v(xdut.vc)=0.55 v(vref)=0.6 v(xdut.xstart.x)=0.01 v(xdut.nbias)=0.15"
           " v(xdut.ncas)=0.4 v(xdut.xamp.fl)={vdd-0.31} v(xdut.xamp.fr)={vdd-0.31}"
           " v(xdut.xamp.nl)={vdd-0.67} v(xdut.xamp.tail)=0.43 v(xdut.xstart.wakeb)={vdd}"
           " v(xdut.wake)=0 v(xdut.xstart.y)=0 v(xdut.xstart.p)=0 v(xdut.xstart.enb)=0")
# a second start for an analysis that fails from the first: the solver can meet
# a NaN in its first steps from one start and not from another (seen at one
# point of a sign-off run, where the bipolars' thermal nodes took it). this one
# also names the start-up's idle branches at their enabled levels
SECOND_NODESET = NODESET + (" v(xdut.xstart.ba)={vdd} v(xdut.xstart.bb)={vdd} v(xdut.xstart.pr)={vdd}"
                            " v(xdut.xstart.pm)=0 v(xdut.xstart.sink)=0 v(xdut.xstart.sinkx)=0")
KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# the sweeps start 2 C from the trim temperature, where VREF moves by well
# under a millivolt; more means that the sweep's first op found another solution
START_TOLERANCE_V = 3e-3

# the first operating point is solved again at the end, and a change means the draw moved
REPEAT_TOLERANCE_V = 1e-6


class SimulationError(Exception):
    pass


def deck_text(header, netlist, blocks, top, nodeset=NODESET):
    lines = [
        "hawref trim search and tempco",
        f".include {header}",
        f".include {netlist}",
    ]
    lines += [f".include {block}" for block in blocks]
    lines += [
        f".include {top}",
        "",
        "vsupply vdd 0 dc {vdd}",
        "ven en_drive 0 dc {vdd}",
        f"ren en_drive en {SOURCE_OHMS}",
        "vfast fast_drive 0 dc {vdd}",
        f"rfast fast_drive fast {SOURCE_OHMS}",
    ]
    for pin in PINS:
        lines += [f"v{pin} {pin}_drive 0 dc 0", f"r{pin} {pin}_drive {pin} {SOURCE_OHMS}"]
    lines += [
        "xdut vdd 0 en fast t4 t3 t2 t1 t0 vref hawref",
        f"cload vref 0 {LOAD}",
        "",
        nodeset,
        ".end",
        "",
    ]
    return "\n".join(lines)


def missing_blocks(netlist, root):
    """Schematics of the blocks that the signoff netlist does not define."""
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist.read_text(), re.IGNORECASE | re.MULTILINE))
    defined = {name.lower() for name in defined}
    return [root / "cells" / f"{block}.spice" for block in BLOCKS if block not in defined]


def spiceinit_text(pdk_root):
    kit = Path(pdk_root) / KIT_SPICEINIT
    lines = ["set num_threads=1"]
    for line in kit.read_text().splitlines():
        if line.strip().startswith("osdi"):
            line = line.replace("$PDK_ROOT", str(pdk_root)).replace("$PDK", "ihp-sg13g2")
            lines.append(line.strip())
    if len(lines) == 1:
        raise SimulationError(f"{kit}: no osdi lines")
    return "\n".join(lines) + "\n"


def source_levels(supply, code, fast):
    if not 0 <= code < 32:
        raise ValueError(f"trim code {code} out of range")
    levels = [("vsupply", supply), ("ven", supply), ("vfast", supply if fast else 0.0)]
    levels += [(f"v{pin}", supply if code >> (4 - bit) & 1 else 0.0) for bit, pin in enumerate(PINS)]
    return levels


def set_pins(supply, code, fast):
    return [f"alter {source} dc = {level:g}" for source, level in source_levels(supply, code, fast)]


class Session:
    """One interactive ngspice process, so that every operating point sees one mismatch draw."""

    def __init__(self, deck, folder):
        self.folder = folder
        self.count = 0
        self.notes = []
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.log = open(folder / "ngspice.log", "w")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def run(self, commands, label="start"):
        self.count += 1
        marker = f"@@done {self.count}@@"
        self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.lines.get()
            if line is None:
                last = " / ".join(line.strip() for line in output[-3:] if line.strip())
                raise SimulationError(f"ngspice ended during the session ({last})")
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        errors = [line.strip() for line in output if "error" in line.lower() or "aborted" in line.lower()]
        if errors:
            raise SimulationError("; ".join(errors))
        if any("transient op" in line.lower() for line in output):
            self.notes.append(label)
        return output

    def analysis(self, commands, name, label):
        # a failed analysis leaves the previous plot current, so wrdata would write stale values
        path = self.folder / name
        path.unlink(missing_ok=True)
        self.run(["destroy all"] + commands, label)
        return path

    def vref(self, supply, temp, code, fast):
        name = f"op_{supply:.3f}v_{temp:g}c_code{code}_{'fast' if fast else 'lp'}.txt"
        commands = set_pins(supply, code, fast)
        commands += [f"option temp = {temp:g}", "op", f"wrdata {name} v(vref)"]
        return read_point(self.analysis(commands, name, name), "v(vref)")

    def temperature_sweep(self, supply, code, fast):
        """VREF from TEMP_LOW to TEMP_HIGH, with the point at TRIM_TEMP added from an op.

        The sweep runs as two halves that start at TEMP_START, next to the trim
        temperature, because a cold start far from it can stall in the bipolars.
        """
        temps = [np.array([TRIM_TEMP])]
        values = [np.array([self.vref(supply, TRIM_TEMP, code, fast)])]
        starts = []
        for stop, step, part in ((TEMP_HIGH, TEMP_STEP, "up"), (TEMP_LOW, -TEMP_STEP, "down")):
            name = f"dc_{supply:.3f}v_code{code}_{'fast' if fast else 'lp'}_{part}.txt"
            commands = set_pins(supply, code, fast)
            commands += [f"dc temp {TEMP_START:g} {stop:g} {step:g}", f"wrdata {name} v(vref)"]
            sweep, vectors = read_wrdata(self.analysis(commands, name, name), ["v(vref)"], scale="temp-sweep")
            expected = np.arange(TEMP_START, stop + step / 2, step)
            if len(sweep) != len(expected) or np.any(np.abs(sweep - expected) > 1e-6):
                raise SimulationError(f"{name}: the sweep did not reach {stop:g} C in {step:g} C steps")
            starts.append(vectors["v(vref)"][0])
            temps.append(sweep[1:] if part == "down" else sweep)
            values.append(vectors["v(vref)"][1:] if part == "down" else vectors["v(vref)"])
        if abs(starts[0] - starts[1]) > REPEAT_TOLERANCE_V:
            raise SimulationError(f"the two sweeps disagree at {TEMP_START:g} C")
        if abs(starts[0] - values[0][0]) > START_TOLERANCE_V:
            raise SimulationError(
                f"the sweeps start at {starts[0] * 1e3:.2f} mV at {TEMP_START:g} C against "
                f"{values[0][0] * 1e3:.2f} mV at {TRIM_TEMP:g} C, so one of them found another solution")
        temps, values = np.concatenate(temps), np.concatenate(values)
        order = np.argsort(temps)
        return temps[order], values[order]

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


class TwoStarts:
    """Each analysis from the first start, and from the second where the first fails.

    Both decks carry the same seed and devices, so they draw the same mismatch;
    check_draw shows it by solving a point of the first start from the second.
    """

    def __init__(self, first, open_second):
        self.first = first
        self.open_second = open_second
        self.second = None
        self.solved = None
        self.retried = []

    def _either(self, method, args, label):
        try:
            value = getattr(self.first, method)(*args)
        except SimulationError as error:
            if self.second is None:
                self.second = self.open_second()
            try:
                value = getattr(self.second, method)(*args)
            except SimulationError as again:
                raise SimulationError(f"{error}; from the second start: {again}") from again
            self.retried.append(label)
            return value
        if method == "vref" and self.solved is None:
            self.solved = (args, value)
        return value

    def vref(self, supply, temp, code, fast):
        label = f"op at {supply:g} V, {temp:g} C, code {code}, {'fast' if fast else 'lp'}"
        return self._either("vref", (supply, temp, code, fast), label)

    def temperature_sweep(self, supply, code, fast):
        label = f"temperature sweep at {supply:g} V, code {code}, {'fast' if fast else 'lp'}"
        return self._either("temperature_sweep", (supply, code, fast), label)

    def check_draw(self):
        if self.second is None:
            return
        if self.solved is None:
            raise SimulationError("the second start was used, and the first solved no op to compare it with")
        args, value = self.solved
        again = self.second.vref(*args)
        if abs(again - value) > REPEAT_TOLERANCE_V:
            raise SimulationError(
                f"the two starts disagree at the same op ({value:.9f} V and {again:.9f} V), so they drew apart")

    def close(self):
        for session in (self.first, self.second):
            if session:
                session.close()


def measure(session, supply):
    table = {code: session.vref(TRIM_VDD, TRIM_TEMP, code, True) for code in CODES}
    code = choose_code(list(table), list(table.values()), TARGET_V)

    figures = {}
    if abs(supply - TRIM_VDD) < 1e-9:
        figures["vref_untrimmed_mv"] = table[NOMINAL_CODE] * 1e3
    else:
        figures["vref_untrimmed_mv"] = session.vref(supply, TRIM_TEMP, NOMINAL_CODE, True) * 1e3
    figures["trim_code"] = code

    for mode, fast in (("fast", True), ("lp", False)):
        temps, values = session.temperature_sweep(supply, code, fast)
        figures[f"vref_{mode}_mv"] = values[np.argmin(np.abs(temps - TRIM_TEMP))] * 1e3
        figures[f"tempco_{mode}_ppm"] = box_tempco_ppm(temps, values, TRIM_TEMP)
    figures["vref_lp_minus_fast_mv"] = figures["vref_lp_mv"] - figures["vref_fast_mv"]
    figures["vref_code2_mv"] = table[2] * 1e3
    figures["vref_code29_mv"] = table[29] * 1e3

    repeat = session.vref(TRIM_VDD, TRIM_TEMP, CODES[0], True)
    if abs(repeat - table[CODES[0]]) > REPEAT_TOLERANCE_V:
        raise SimulationError(
            f"code {CODES[0]} gave {table[CODES[0]]:.9f} V first and {repeat:.9f} V last in the same session")
    session.check_draw()
    return figures


def main():
    parser = argparse.ArgumentParser(description="trim search at 27 C and 1.2 V, then level and tempco with that code")
    parser.add_argument("--top", default="cells/hawref.spice", help="top-level netlist, relative to the project root")
    args = parser.parse_args()

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        supply = float(os.environ["SIGNOFF_VDD"])
        pdk_root = Path(os.environ["PDK_ROOT"])
    except (KeyError, ValueError) as error:
        print(f"trim: environment incomplete ({error})", file=sys.stderr)
        return 2
    top = Path(args.top).resolve()
    for path in [header, netlist, top, pdk_root / KIT_SPICEINIT]:
        if not path.is_file():
            print(f"trim: {path} not found", file=sys.stderr)
            return 2
    blocks = missing_blocks(netlist, Path.cwd())
    for path in blocks:
        if not path.is_file():
            print(f"trim: {path} not found", file=sys.stderr)
            return 2

    deck = folder / "trim.sp"
    deck.write_text(deck_text(header, netlist, blocks, top))

    def open_session(deck, where):
        (where / ".spiceinit").write_text(spiceinit_text(pdk_root))
        session = Session(deck, where)
        try:
            session.run(["set num_threads=1", "set wr_singlescale", "set wr_vecnames"])
        except SimulationError:
            session.close()
            raise
        return session

    def open_second():
        where = folder / "second_start"
        where.mkdir(exist_ok=True)
        second = where / "trim.sp"
        second.write_text(deck_text(header, netlist, blocks, top, SECOND_NODESET))
        return open_session(second, where)

    solver = None
    try:
        solver = TwoStarts(open_session(deck, folder), open_second)
        figures = measure(solver, supply)
    except (OSError, SimulationError, MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        if solver:
            solver.close()

    for session in (solver.first, solver.second):
        for label in session.notes if session else []:
            print(f"trim: note: {label} needed a transient op", file=sys.stderr)
    for label in solver.retried:
        print(f"trim: note: the {label} failed from the first start and was solved from the second",
              file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trim: ngspice used {usage.ru_utime + usage.ru_stime:.1f} CPU s", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}" if name == "trim_code" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
