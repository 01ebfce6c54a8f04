import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, loop_margins, peak_above, read_point, read_wrdata, settling_time, tian_loop_gain
from model_fit import (
    closed_loop_bandwidth, half_point, level_split, open_loop_supply_gain, output_network, slew_delay,
    supply_coefficient, supply_coupling, trim_fit, wake_error_pct,
)
from trim import NODESET, PINS, Session, SimulationError, deck_text, missing_blocks, set_pins

NOMINAL_TEMP = 27.0
NOMINAL_VDD = 1.2
NOMINAL_CODE = 16
SUPPLY_RANGE = (1.08, 1.32)
TRIM_CODES = (0, 8, 24, 31)
TEMP_LOW = -20
TEMP_HIGH = 100
TEMP_STEPS = 10
LOAD_F = 5e-12
SOURCE_OHMS = "1k"
MODEL_NAME = "hawref_model"
BENCH_PORTS = ["vdd", "0", "en", "fast"] + PINS + ["vref"]
LEVEL_VECTORS = ["v(vref)", "v(xdut.va)", "v(xdut.vc)"]
LOOP_VECTORS = ["v(amp_out)", "v(vg)", "i(vlg)"]

# each half of the temperature sweep starts at 27 C on the branch of the
# nominal operating point; a first point away from it means another solution
START_TOLERANCE_V = 1e-4

# the loop gain spans the dominant pole to well past the closed loop's bandwidth
LOOP_SWEEP = "ac dec 20 10 100meg"

# the supply path's open-loop gain where the loop gain is high, its straight
# coupling where the output pole has closed, all a decade or more from the
# PSRR row's 100 kHz
OPEN_LOOP_FREQUENCIES = (100.0, 10e3)
COUPLING_FREQUENCY = 10e6

# output resistance at 1 kHz, capacitance at 10 MHz
OUTPUT_FREQUENCIES = (1e3, 10e6)

# VG is forced from VDD down in this step with EN low, because with EN high a
# sweep stopped where the start-up lets go. VREF follows the output mirror
# alone, so the half-current point is the same either way. the capacitance at
# VG is taken with EN high, each point from its own operating point, at these
# fractions of the way to the half-current point and at a frequency where the
# loop no longer answers
FORCE_STEP = 0.025
FORCE_STOP = 0.75
CAPACITANCE_POINTS = (0.0, 0.25, 0.5, 0.75, 1.0)
CAPACITANCE_FREQUENCY = 10e6

# the zero state, so that an operating point with VG forced near VDD converges
ZERO_NODESET = (".nodeset v(va)=0 v(vb)=0 v(vc)=0 v(tap)=0 v(vref)=0 v(nbias)=0 v(ncas)=0"
                " v(xstart.x)={vdd} v(xstart.y)={vdd} v(xstart.wakeb)=0 v(wake)={vdd}")

# same drive as the fast-mode wake-up bench: EN through 1 kOhm with a 2 ns
# edge at 1 us, 5 pF, 4 us of record after the edge
WAKE_EDGE = 1e-6
WAKE_STOP = "5u"
WAKE_STEP = "2n"
WAKE_TOLERANCE = 0.005
WAKE_HOLD = 1e-6

BLOCK_LINE = re.compile(r"^\s*\.subckt\s+hawref\s+(.*?)$(.*?)^\s*\.ends", re.IGNORECASE | re.MULTILINE | re.DOTALL)
MODULE_PORTS = re.compile(r"^\s*module\s+hawref\s*\(([^)]*)\)", re.MULTILINE)


def top_ports(top):
    match = BLOCK_LINE.search(top.read_text())
    if not match:
        raise SimulationError(f"{top}: no subcircuit hawref")
    return match.group(1).split(), match.group(2)


def check_ports(top, source):
    """The model must have the top level's pins in its order, so that it stands where the transistors do."""
    ports, _ = top_ports(top)
    match = MODULE_PORTS.search(source.read_text())
    if not match:
        raise SimulationError(f"{source}: no module hawref")
    model = [port.strip() for port in match.group(1).split(",")]
    if [port.upper() for port in model] != [port.upper() for port in ports]:
        raise SimulationError(f"the model's pins {model} are not the top level's {ports}")
    return ports


def block_lines(top, amplifier_output=None):
    """The top level's instances on the bench's nets, optionally with the amplifier's VG brought out."""
    ports, body = top_ports(top)
    if len(ports) != len(BENCH_PORTS):
        raise SimulationError(f"{top}: {len(ports)} pins, expected {len(BENCH_PORTS)}")
    nets = {port.lower(): net for port, net in zip(ports, BENCH_PORTS)}
    lines, broken = [], False
    for line in body.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if not tokens[0].lower().startswith("x"):
            raise SimulationError(f"{top}: '{line.strip()}' is not a block instance")
        nodes = [nets.get(token.lower(), token.lower()) for token in tokens[1:-1]]
        if amplifier_output and tokens[-1].lower() == "hawref_amp":
            if nodes.count("vg") != 1:
                raise SimulationError(f"{top}: the amplifier does not drive VG once")
            nodes = [amplifier_output if node == "vg" else node for node in nodes]
            broken = True
        lines.append(" ".join([tokens[0]] + nodes + [tokens[-1]]))
    if amplifier_output and not broken:
        raise SimulationError(f"{top}: no hawref_amp instance")
    return lines


def pin_sources(enable):
    lines = [
        "vsupply vdd_src 0 dc {vdd} ac 0",
        "rsupply vdd_src vdd 1",
        f"ven en_drive 0 {enable}",
        f"ren en_drive en {SOURCE_OHMS}",
        "vfast fast_drive 0 dc {vdd}",
        f"rfast fast_drive fast {SOURCE_OHMS}",
    ]
    for bit, pin in enumerate(PINS):
        level = "{vdd}" if NOMINAL_CODE >> (4 - bit) & 1 else "0"
        lines += [f"v{pin} {pin}_drive 0 dc {level}", f"r{pin} {pin}_drive {pin} {SOURCE_OHMS}"]
    return lines


def flat_nodeset(extra=""):
    return NODESET.replace("xdut.", "") + extra


def loop_deck(header, netlist, blocks, top):
    lines = ["hawref model bench, loop broken at VG", f".include {header}", f".include {netlist}"]
    lines += [f".include {block}" for block in blocks]
    lines += pin_sources("dc {vdd}") + block_lines(top, "amp_out") + [
        f"cload vref 0 {LOAD_F:g}",
        "iout 0 vref dc 0 ac 0",
        "vlg vg amp_out dc 0 ac 0",
        "ilg 0 amp_out dc 0 ac 0",
        flat_nodeset(" v(amp_out)={vdd-0.51}"),
        ".end",
        "",
    ]
    return "\n".join(lines)


def force_deck(header, netlist, blocks, top):
    lines = ["hawref model bench, VG forced from VDD", f".include {header}", f".include {netlist}"]
    lines += [f".include {block}" for block in blocks]
    lines += pin_sources("dc {vdd}") + block_lines(top) + [
        f"cload vref 0 {LOAD_F:g}",
        "vforce vdd vg dc 0 ac 0",
        ZERO_NODESET,
        ".end",
        "",
    ]
    return "\n".join(lines)


def wake_deck(title, includes, nodeset=""):
    lines = [title] + [f".include {path}" for path in includes]
    lines += pin_sources(f"dc {{vdd}} pwl(0 0 {WAKE_EDGE:g} 0 {WAKE_EDGE + 2e-9:g} {{vdd}})") + [
        "xdut vdd 0 en fast " + " ".join(PINS) + " vref hawref",
        f"cload vref 0 {LOAD_F:g}",
        nodeset,
        ".end",
        "",
    ]
    return "\n".join(lines)


def model_card(ports, parameters):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return "\n".join([
        f".model {MODEL_NAME} hawref {values}",
        f".subckt hawref {' '.join(ports)}",
        f"nmodel {' '.join(ports)} {MODEL_NAME}",
        ".ends hawref",
        "",
    ])


def level_point(session, supply, code, fast, name):
    commands = set_pins(supply, code, fast) + [f"option temp = {NOMINAL_TEMP:g}", "op",
                                              f"wrdata {name} {' '.join(LEVEL_VECTORS)}"]
    _, vectors = read_wrdata(session.analysis(commands, name, name), LEVEL_VECTORS)
    if len(vectors["v(vref)"]) != 1:
        raise MeasureError(f"{name}: expected one operating point")
    return {vector: float(values[0]) for vector, values in vectors.items()}


def level_sweep(session, start_point):
    """VREF, VA and VC from TEMP_LOW to TEMP_HIGH at the nominal point, in two halves from 27 C."""
    temps = [np.array([NOMINAL_TEMP])]
    columns = {vector: [np.array([start_point[vector]])] for vector in LEVEL_VECTORS}
    for stop, part in ((TEMP_HIGH, "up"), (TEMP_LOW, "down")):
        step = (stop - NOMINAL_TEMP) / TEMP_STEPS
        name = f"level_{part}.txt"
        commands = set_pins(NOMINAL_VDD, NOMINAL_CODE, True) + [
            f"dc temp {NOMINAL_TEMP:g} {stop:g} {step:.6g}", f"wrdata {name} {' '.join(LEVEL_VECTORS)}"]
        sweep, vectors = read_wrdata(session.analysis(commands, name, name), LEVEL_VECTORS, scale="temp-sweep")
        expected = NOMINAL_TEMP + step * np.arange(TEMP_STEPS + 1)
        if len(sweep) != len(expected) or np.any(np.abs(sweep - expected) > 1e-3):
            raise SimulationError(f"{name}: the sweep did not reach {stop:g} C in {TEMP_STEPS} steps")
        if abs(vectors["v(vref)"][0] - start_point["v(vref)"]) > START_TOLERANCE_V:
            raise SimulationError(f"{name}: the sweep starts at {vectors['v(vref)'][0] * 1e3:.2f} mV against the "
                                  f"op's {start_point['v(vref)'] * 1e3:.2f} mV at {NOMINAL_TEMP:g} C, another solution")
        temps.append(sweep[1:])
        for vector in LEVEL_VECTORS:
            columns[vector].append(vectors[vector][1:])
    temps = np.concatenate(temps)
    order = np.argsort(temps)
    return temps[order], {vector: np.concatenate(parts)[order] for vector, parts in columns.items()}


def measure_level(session, supply):
    """Level, slope, trim, supply and mode parameters from operating points at 27 C."""
    nominal = level_point(session, NOMINAL_VDD, NOMINAL_CODE, True, "level_nominal.txt")
    temps, columns = level_sweep(session, nominal)
    parameters = level_split(temps, columns["v(vref)"], columns["v(xdut.va)"], columns["v(xdut.vc)"],
                             NOMINAL_TEMP)
    level_residual = parameters.pop("residual")

    codes = {NOMINAL_CODE: nominal["v(vref)"]}
    for code in TRIM_CODES:
        codes[code] = level_point(session, NOMINAL_VDD, code, True, f"level_code{code}.txt")["v(vref)"]
    step, bow, trim_residual = trim_fit(list(codes), list(codes.values()), NOMINAL_CODE)

    supplies = {NOMINAL_VDD: nominal["v(vref)"]}
    for level in SUPPLY_RANGE:
        supplies[level] = level_point(session, level, NOMINAL_CODE, True, f"level_{level:.3f}v.txt")["v(vref)"]
    coefficient = supply_coefficient(list(supplies), list(supplies.values()))
    if not any(abs(supply - level) < 1e-9 for level in supplies):
        supplies[supply] = level_point(session, supply, NOMINAL_CODE, True, f"level_{supply:.3f}v.txt")["v(vref)"]
    at_supply = next(value for level, value in supplies.items() if abs(supply - level) < 1e-9)
    low_power = level_point(session, NOMINAL_VDD, NOMINAL_CODE, False, "level_lp.txt")["v(vref)"]

    parameters.update({
        "trim_step": step,
        "trim_bow": bow,
        "supply_coefficient": coefficient,
        "mode_shift": low_power - nominal["v(vref)"],
    })
    checks = {"level_fit_mv": level_residual * 1e3, "trim_fit_mv": trim_residual * 1e3,
              "vref_transistors_mv": at_supply * 1e3}
    return parameters, checks


def loop_run(session, supply, mode, kind):
    fast = mode == "fast"
    name = f"loop_{kind}_{mode}.txt"
    commands = set_pins(supply, NOMINAL_CODE, fast) + [
        f"alter vlg ac = {1 if kind == 'v' else 0}", f"alter ilg ac = {0 if kind == 'v' else 1}",
        LOOP_SWEEP, f"wrdata {name} {' '.join(LOOP_VECTORS)}"]
    freq, vectors = read_wrdata(session.analysis(commands, name, name), LOOP_VECTORS, complex_values=True,
                                scale="frequency")
    return freq, tuple(vectors[vector] for vector in LOOP_VECTORS)


def point_of(freq, values, target):
    index = int(np.argmin(np.abs(freq / target - 1)))
    if abs(freq[index] / target - 1) > 1e-6:
        raise MeasureError(f"no point at {target:g} Hz in the loop gain")
    return values[index]


def single_frequency(session, commands, frequency, name):
    commands = commands + [f"ac lin 1 {frequency:g} {frequency:g}", f"wrdata {name} v(vref)"]
    _, vectors = read_wrdata(session.analysis(commands, name, name), ["v(vref)"], complex_values=True,
                             scale="frequency")
    return vectors["v(vref)"][0]


def measure_loop(session, supply, temp, coefficient):
    """Loop, output and supply-path parameters at the corner."""
    session.run([f"option temp = {temp:g}"])
    parameters, finals, loop_gain = {}, {}, {}
    for mode in ("fast", "lp"):
        name = f"final_{mode}.txt"
        commands = set_pins(supply, NOMINAL_CODE, mode == "fast") + ["op", f"wrdata {name} v(vref)"]
        finals[mode] = read_point(session.analysis(commands, name, name), "v(vref)")
        freq, voltage_run = loop_run(session, supply, mode, "v")
        freq_i, current_run = loop_run(session, supply, mode, "i")
        if len(freq) != len(freq_i) or np.any(np.abs(freq / freq_i - 1) > 1e-6):
            raise MeasureError(f"{mode} mode: the two loop runs have different frequencies")
        gain = tian_loop_gain(voltage_run, current_run)
        parameters[f"loop_tau_{mode}"] = 1 / (2 * math.pi * closed_loop_bandwidth(freq, gain))
        parameters[f"crossover_{mode}"] = loop_margins(freq, gain)["ugf_hz"]
        loop_gain[mode] = [point_of(freq, gain, frequency) for frequency in OPEN_LOOP_FREQUENCIES]

    base = set_pins(supply, NOMINAL_CODE, True) + ["alter vlg ac = 0", "alter ilg ac = 0"]
    current_on = base + ["alter vsupply ac = 0", "alter iout ac = 1"]
    impedance = [single_frequency(session, current_on, frequency, f"output_{index}.txt")
                 for index, frequency in enumerate(OUTPUT_FREQUENCIES)]
    resistance, capacitance = output_network(OUTPUT_FREQUENCIES, impedance, LOAD_F)

    supply_on = base + ["alter iout ac = 0", "alter vsupply ac = 1"]
    transfer = [single_frequency(session, supply_on, frequency, f"supply_open_{index}.txt")
                for index, frequency in enumerate(OPEN_LOOP_FREQUENCIES)]
    gain, _, misfit = open_loop_supply_gain(loop_gain["fast"], transfer)
    coupling = supply_coupling(COUPLING_FREQUENCY,
                               single_frequency(session, supply_on, COUPLING_FREQUENCY, "supply_coupling.txt"),
                               coefficient, gain, parameters["crossover_fast"], resistance, capacitance, LOAD_F)
    parameters.update({
        "output_resistance": resistance,
        "output_capacitance": capacitance - coupling,
        "supply_gain_open": gain,
        "supply_capacitance": coupling,
    })
    return parameters, finals, capacitance, misfit


def mirror_sweep(session, supply, temp):
    """VREF against the forced source-gate voltage of the mirrors, with EN low."""
    name = "force_sweep.txt"
    commands = set_pins(supply, NOMINAL_CODE, True) + [
        f"option temp = {temp:g}", "alter ven dc = 0", "alter vforce ac = 0",
        f"dc vforce 0 {FORCE_STOP:g} {FORCE_STEP:g}", f"wrdata {name} v(vref)"]
    vsg, vectors = read_wrdata(session.analysis(commands, name, name), ["v(vref)"], scale="v-sweep")
    return vsg, vectors["v(vref)"]


def measure_delay(session, supply, mode, middle):
    """Time for the start-up's sink to pull VG from VDD to the half-current point, in one mode."""
    fast = mode == "fast"
    name = f"sink_{mode}.txt"
    commands = set_pins(supply, NOMINAL_CODE, fast) + [
        "alter vforce dc = 0", "alter vforce ac = 0", "op", f"wrdata {name} i(vforce)"]
    sink = read_point(session.analysis(commands, name, name), "i(vforce)")

    points, capacitances = [], []
    for index, fraction in enumerate(CAPACITANCE_POINTS):
        name = f"capacitance_{mode}_{index}.txt"
        commands = [f"alter vforce dc = {fraction * middle:.6g}", "alter vforce ac = 1",
                    f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}", f"wrdata {name} i(vforce)"]
        _, current = read_wrdata(session.analysis(commands, name, name), ["i(vforce)"], complex_values=True,
                                 scale="frequency")
        # the source drives VDD minus VG, so the current into VG's capacitance comes out negative
        points.append(fraction * middle)
        capacitances.append(-current["i(vforce)"][0].imag / (2 * math.pi * CAPACITANCE_FREQUENCY))
    return slew_delay(points, capacitances, sink)


def measure_delays(session, supply, temp, finals):
    vsg, vref = mirror_sweep(session, supply, temp)
    return {f"delay_{mode}": measure_delay(session, supply, mode, half_point(vsg, vref, finals[mode]))
            for mode in ("fast", "lp")}


def wake_figures(session, temp, label):
    session.run([f"option temp = {temp:g}"])
    final = read_point(session.analysis(["op", "wrdata final.txt v(vref)"], "final.txt", f"{label} final"), "v(vref)")
    path = session.analysis([f"tran {WAKE_STEP} {WAKE_STOP}", "wrdata wake.txt v(vref)"], "wake.txt", label)
    time, vectors = read_wrdata(path, ["v(vref)"], scale="time")
    wake = settling_time(time, vectors["v(vref)"], final, WAKE_TOLERANCE, WAKE_EDGE, WAKE_HOLD)
    return final, wake, peak_above(time, vectors["v(vref)"], final, WAKE_EDGE)


def model_figures(session, temp):
    """The model's VREF at 27 C, then its wake-up at the corner."""
    session.run([f"option temp = {NOMINAL_TEMP:g}"])
    vref = read_point(session.analysis(["op", "wrdata vref.txt v(vref)"], "vref.txt", "model vref"), "v(vref)")
    return (vref, *wake_figures(session, temp, "model wake-up"))


def in_session(folder, name, text, work, notes):
    """Runs work in one ngspice session on its own deck and folder, and always ends the session."""
    subfolder = folder / name
    subfolder.mkdir(exist_ok=True)
    deck = subfolder / f"{name}.sp"
    deck.write_text(text)
    session = Session(deck, subfolder)
    try:
        session.run(["set num_threads=1", "set wr_singlescale", "set wr_vecnames"])
        return work(session)
    finally:
        session.close()
        notes += session.notes


def run(folder, header, netlist, blocks, top, ports, supply, temp):
    notes = []
    parameters, checks = in_session(folder, "level", deck_text(header, netlist, blocks, top),
                                    lambda session: measure_level(session, supply), notes)
    loop, finals, capacitance, misfit = in_session(
        folder, "loop", loop_deck(header, netlist, blocks, top),
        lambda session: measure_loop(session, supply, temp, parameters["supply_coefficient"]), notes)
    parameters.update(loop)
    delays = in_session(folder, "force", force_deck(header, netlist, blocks, top),
                        lambda session: measure_delays(session, supply, temp, finals), notes)
    parameters.update(delays)

    parameters = {"temp_nominal": NOMINAL_TEMP, "vdd_nominal": NOMINAL_VDD, "code_nominal": NOMINAL_CODE,
                  **parameters}
    (folder / "model_params.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))
    card = folder / "hawref_model.spice"
    card.write_text(model_card(ports, parameters))

    final, wake, peak = in_session(
        folder, "wake", wake_deck("hawref wake-up, transistors", [header, netlist, *blocks, top], NODESET),
        lambda session: wake_figures(session, temp, "transistor wake-up"), notes)
    vref, model_final, model_wake, model_peak = in_session(
        folder, "model", wake_deck("hawref wake-up, model", [header, card]),
        lambda session: model_figures(session, temp), notes)

    figures = {
        "model_wake_us": model_wake * 1e6,
        "wake_us": wake * 1e6,
        "wake_err_pct": wake_error_pct(model_wake, wake),
        "vref_mv": vref * 1e3,
        "vref_transistors_mv": checks["vref_transistors_mv"],
        "model_final_mv": model_final * 1e3,
        "final_mv": final * 1e3,
        "model_peak_over_mv": model_peak * 1e3,
        "peak_over_mv": peak * 1e3,
        "level_fit_mv": checks["level_fit_mv"],
        "trim_fit_mv": checks["trim_fit_mv"],
        "trim_step_mv": parameters["trim_step"] * 1e3,
        "delay_fast_ns": parameters["delay_fast"] * 1e9,
        "loop_tau_fast_ns": parameters["loop_tau_fast"] * 1e9,
        "output_tau_ns": parameters["output_resistance"] * (capacitance + LOAD_F) * 1e9,
        "supply_misfit_pct": misfit * 100,
    }
    return figures, notes


def main():
    parser = argparse.ArgumentParser(description="model parameters from block simulations, then both wake-ups")
    parser.add_argument("--top", default="cells/hawref.spice", help="top-level netlist, relative to the project root")
    parser.add_argument("--source", default="model/hawref.va", help="the model's Verilog-A source")
    args = parser.parse_args()

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        supply = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: environment incomplete ({error})", file=sys.stderr)
        return 2
    top = Path(args.top).resolve()
    source = Path(args.source).resolve()
    for path in [header, netlist, top, source]:
        if not path.is_file():
            print(f"model: {path} not found", file=sys.stderr)
            return 2
    blocks = missing_blocks(netlist, Path.cwd())
    for path in blocks:
        if not path.is_file():
            print(f"model: {path} not found", file=sys.stderr)
            return 2

    try:
        ports = check_ports(top, source)
        figures, notes = run(folder, header, netlist, blocks, top, ports, supply, temp)
    except (OSError, SimulationError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for label in notes:
        print(f"model: note: {label} needed a transient op", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: ngspice used {usage.ru_utime + usage.ru_stime:.1f} CPU s", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
