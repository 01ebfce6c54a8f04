import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, box_tempco_ppm, read_wrdata
from model import LOAD_F, NOMINAL_CODE, NOMINAL_TEMP, NOMINAL_VDD, check_ports, model_card, pin_sources
from trim import PINS, Session, SimulationError, set_pins

CODES = range(32)
TEMP_LOW = -20
TEMP_HIGH = 100
TEMP_STEP = 1
PSRR_SWEEP = "ac dec 10 1k 10meg"
PSRR_POINT = 100e3


def read_parameters(path):
    """name = value lines, as the model bench writes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            number_value = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not 'name = number'") from None
        if not equals or not name.strip().isidentifier() or not math.isfinite(number_value):
            raise MeasureError(f"{path}:{number}: not 'name = number'")
        parameters[name.strip()] = number_value
    if not parameters:
        raise MeasureError(f"{path}: no parameters")
    return parameters


def ladder(codes, values):
    """Steps of VREF from each code to the next: mean, least and largest, and whether it always rises."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(codes) != len(values) or len(codes) < 2:
        raise MeasureError("ladder: codes and values must have the same length, two or more")
    if not (np.all(np.isfinite(values)) and np.all(np.diff(codes) == 1)):
        raise MeasureError("ladder: the codes must follow one another and the values be finite")
    steps = np.diff(values)
    largest = int(np.argmax(steps))
    return {
        "mean_step": float((values[-1] - values[0]) / (len(values) - 1)),
        "least_step": float(steps.min()),
        "largest_step": float(steps[largest]),
        "largest_from": int(codes[largest]),
        "monotonic": bool(np.all(steps > 0)),
    }


def psrr_at(freq, transfer_db, target):
    """PSRR in dB (minus the gain from VDD to VREF) at target, interpolated in log frequency."""
    freq = np.asarray(freq, dtype=float)
    transfer_db = np.asarray(transfer_db, dtype=float)
    if len(freq) != len(transfer_db) or len(freq) < 2:
        raise MeasureError("psrr: frequency and gain must have the same length, two or more")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(transfer_db)):
        raise MeasureError("psrr: frequencies must be positive and increasing, gains finite")
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"psrr: {target:g} Hz is outside {freq[0]:g} to {freq[-1]:g} Hz")
    return float(-np.interp(math.log10(target), np.log10(freq), transfer_db))


def read_row(path, row):
    """A row's single value from the values.csv that a signoff sim run leaves."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    with open(path, newline="") as handle:
        found = [line for line in csv.DictReader(handle) if line.get("row") == row]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} values of row {row}, expected one")
    try:
        value = float(found[0]["value"])
    except (TypeError, ValueError):
        raise MeasureError(f"{path}: row {row} has no number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: row {row} is not finite")
    return value, found[0].get("where", "")


def model_session(folder, parameters, top, source, osdi, enable="dc {vdd}"):
    """An ngspice session on the model alone, with the pins driven as in the model bench."""
    folder.mkdir(parents=True, exist_ok=True)
    ports = check_ports(top, source)
    card = folder / "hawref_model.spice"
    card.write_text(model_card(ports, parameters))
    deck = folder / "record.sp"
    deck.write_text("\n".join(
        ["hawref model record", f".param vdd={NOMINAL_VDD:g}", f".temp {NOMINAL_TEMP:g}", f".include {card}"]
        + pin_sources(enable)
        + ["xdut vdd 0 en fast " + " ".join(PINS) + " vref hawref", f"cload vref 0 {LOAD_F:g}", ".end", ""]))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}'\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    session = Session(deck, folder)
    session.run(["set wr_singlescale", "set wr_vecnames"])
    return session


def trim_record(session, folder, corner):
    temps = np.arange(TEMP_LOW, TEMP_HIGH + TEMP_STEP / 2, TEMP_STEP)
    table = []
    for code in CODES:
        name = f"{corner}_code{code}.txt"
        commands = set_pins(NOMINAL_VDD, code, True) + [
            f"dc temp {TEMP_LOW:g} {TEMP_HIGH:g} {TEMP_STEP:g}", f"wrdata {name} v(vref)"]
        sweep, vectors = read_wrdata(session.analysis(commands, name, name), ["v(vref)"], scale="temp-sweep")
        if len(sweep) != len(temps) or np.any(np.abs(sweep - temps) > 1e-6):
            raise SimulationError(f"{name}: the sweep did not cover {TEMP_LOW} to {TEMP_HIGH} C")
        table.append(vectors["v(vref)"])
    table = np.array(table)

    with open(folder / f"trim_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code"] + [f"{temp:g}C_mV" for temp in temps])
        for code, row in zip(CODES, table):
            writer.writerow([code] + [f"{value * 1e3:.4f}" for value in row])

    nominal = int(np.argmin(np.abs(temps - NOMINAL_TEMP)))
    summary = ladder(list(CODES), table[:, nominal])
    summary["monotonic_all"] = all(ladder(list(CODES), table[:, index])["monotonic"] for index in range(len(temps)))
    largest = max((ladder(list(CODES), table[:, index])["largest_step"], temps[index]) for index in range(len(temps)))
    summary["largest_any"], summary["largest_any_temp"] = largest
    summary["code0"], summary["code31"] = table[0, nominal], table[-1, nominal]
    summary["tempco16"] = box_tempco_ppm(temps, table[NOMINAL_CODE], NOMINAL_TEMP)
    return summary


def psrr_record(session, folder):
    name = "psrr.txt"
    commands = set_pins(NOMINAL_VDD, NOMINAL_CODE, True) + [
        "alter vsupply ac = 1", PSRR_SWEEP, f"wrdata {name} vdb(vref)"]
    freq, vectors = read_wrdata(session.analysis(commands, name, name), ["vdb(vref)"], scale="frequency")
    with open(folder / "psrr_model.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "psrr_db"])
        for f, gain in zip(freq, vectors["vdb(vref)"]):
            writer.writerow([f"{f:.6g}", f"{-gain:.3f}"])
    return freq, vectors["vdb(vref)"]


def main():
    parser = argparse.ArgumentParser(description="records through the model: trim ladder over temperature, PSRR")
    parser.add_argument("record", choices=["trim", "psrr"])
    parser.add_argument("--params", nargs="+", required=True,
                        help="CORNER=PATH of the model_params.txt that the model bench wrote at that corner")
    parser.add_argument("--values", help="values.csv of a signoff sim run of the psrr bench (psrr record)")
    parser.add_argument("--row", default="psrr_fast_stretch", help="row of the transistors' PSRR in --values")
    parser.add_argument("--out", required=True, help="folder for the record's files")
    parser.add_argument("--osdi", default="build/model/hawref.osdi")
    parser.add_argument("--top", default="cells/hawref.spice")
    parser.add_argument("--source", default="model/hawref.va")
    args = parser.parse_args()

    out = Path(args.out).resolve()
    osdi, top, source = (Path(path).resolve() for path in (args.osdi, args.top, args.source))
    try:
        corners = dict(item.split("=", 1) for item in args.params)
    except ValueError:
        print("model_records: --params takes CORNER=PATH", file=sys.stderr)
        return 2
    for path in [osdi, top, source]:
        if not path.is_file():
            print(f"model_records: {path} not found", file=sys.stderr)
            return 2
    if args.record == "psrr" and (len(corners) != 1 or not args.values):
        print("model_records: the psrr record takes one corner and --values", file=sys.stderr)
        return 2

    lines = []
    try:
        for corner, path in corners.items():
            parameters = read_parameters(path)
            session = model_session(out / corner, parameters, top, source, osdi)
            try:
                if args.record == "trim":
                    summary = trim_record(session, out, corner)
                else:
                    freq, gain = psrr_record(session, out)
            finally:
                session.close()
            if args.record == "trim":
                lines += [
                    f"{corner}: VREF at 27 C, 1.2 V, fast mode from {summary['code0'] * 1e3:.2f} mV (code 0) "
                    f"to {summary['code31'] * 1e3:.2f} mV (code 31)",
                    f"{corner}: step {summary['mean_step'] * 1e3:.3f} mV mean, {summary['least_step'] * 1e3:.3f} "
                    f"to {summary['largest_step'] * 1e3:.3f} mV, largest from code {summary['largest_from']}",
                    f"{corner}: largest step over -20 to 100 C {summary['largest_any'] * 1e3:.3f} mV "
                    f"at {summary['largest_any_temp']:g} C, monotonic at every temperature: "
                    f"{'yes' if summary['monotonic_all'] else 'no'}",
                    f"{corner}: box tempco at code 16 {summary['tempco16']:.1f} ppm/C",
                ]
            else:
                transistors, where = read_row(args.values, args.row)
                model = psrr_at(freq, gain, PSRR_POINT)
                for decade in (1e3, 1e4, 1e5, 1e6, 1e7):
                    lines.append(f"{corner}: model PSRR at {decade:.0e} Hz {psrr_at(freq, gain, decade):.1f} dB")
                lines.append(f"{corner}: PSRR at 100 kHz, model {model:.1f} dB, transistors {transistors:.1f} dB "
                             f"({where}), model minus transistors {model - transistors:+.1f} dB")
    except (OSError, SimulationError, MeasureError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    (out / f"{args.record}_summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
