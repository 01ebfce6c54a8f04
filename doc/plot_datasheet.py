import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError, loop_margins, read_point, read_wrdata, tian_loop_gain  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


class PlotError(Exception):
    pass


def run_folder(spec, bench, corner, temp, vdd, sample=None):
    name = f"{corner}_temp_{temp}_vdd_{vdd}" + (f"_sample_{sample}" if sample else "")
    folder = spec / bench / name
    if not folder.is_dir():
        raise PlotError(f"{folder} not found")
    return folder


def sweep(folder, pattern):
    files = sorted(folder.glob(pattern))
    if not files:
        raise PlotError(f"no {pattern} in {folder}")
    temps, values = [], []
    for path in files:
        scale, vectors = read_wrdata(path, ["v(vref)"], scale="temp-sweep")
        temps += list(scale)
        values += list(vectors["v(vref)"])
    order = np.argsort(temps)
    return np.asarray(temps)[order], np.asarray(values)[order]


def figure(title, source):
    fig, axis = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axis.set_title(title, fontsize=10)
    fig.text(0.01, 0.01, source, fontsize=7, color="0.3")
    axis.grid(True, color="0.85")
    return fig, axis


def save(fig, path):
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def plot_tempco(spec, out, label):
    fig, axis = figure("VREF after trim, fast mode, 1.2 V", f"{label}: trim bench, ten samples at each corner, 27 C, 1.2 V")
    for corner in CORNERS:
        for sample in range(1, 11):
            folder = run_folder(spec, "trim", corner, "27", "1.2", sample)
            temps, values = sweep(folder, "dc_1.200v_code*_fast_*.txt")
            axis.plot(temps, values * 1e3, color=COLOURS[corner], lw=0.8, label=corner if sample == 1 else None)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.legend(fontsize=8)
    save(fig, out / "datasheet_tempco.png")


def plot_trim(spec, out, label):
    fig, axis = figure("trim transfer at 27 C, 1.2 V, fast mode", f"{label}: trim bench, sample 1 at each corner")
    for corner in CORNERS:
        folder = run_folder(spec, "trim", corner, "27", "1.2", 1)
        codes = np.arange(32)
        values = [read_point(folder / f"op_1.200v_27c_code{code}_fast.txt", "v(vref)") for code in codes]
        axis.plot(codes, np.asarray(values) * 1e3, "o-", ms=3, color=COLOURS[corner], label=corner)
    axis.axhline(600, color="0.4", lw=0.8, ls="--")
    axis.set_xlabel("trim code")
    axis.set_ylabel("VREF (mV)")
    axis.legend(fontsize=8)
    save(fig, out / "datasheet_trim.png")


def plot_wake(spec, out, label):
    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100)
    fig.text(0.01, 0.01, f"{label}: wake_fast and wake_lp benches, 27 C, at each corner's supply", fontsize=7, color="0.3")
    supplies = {"tt": "1.2", "slow_cold": "1.08", "fast_hot": "1.32"}
    for axis, bench, title, stop in ((axes[0], "wake_fast", "wake-up, fast mode", 4e-6), (axes[1], "wake_lp", "wake-up, low-power mode", 4e-6)):
        for corner in CORNERS:
            folder = run_folder(spec, bench, corner, "27", supplies[corner])
            time, vectors = read_wrdata(folder / "wake.txt", ["v(vref)"], scale="time")
            keep = time <= 1e-6 + stop
            axis.plot((time[keep] - 1e-6) * 1e6, vectors["v(vref)"][keep] * 1e3, color=COLOURS[corner], lw=1, label=corner)
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("time after EN (us)")
        axis.set_ylabel("VREF (mV)")
        axis.grid(True, color="0.85")
        axis.legend(fontsize=8)
    save(fig, out / "datasheet_wake.png")


def plot_loop(spec, out, label):
    fig, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.0, 5.0), dpi=100, sharex=True)
    fig.text(0.01, 0.01, f"{label}: stability bench, tt, 27 C, 1.2 V, code 16", fontsize=7, color="0.3")
    folder = run_folder(spec, "stability", "tt", "27", "1.2")
    names = ["v(amp_out)", "v(vg)", "i(vlg)"]
    for mode, colour in (("fast", "tab:blue"), ("lp", "tab:orange")):
        freq, voltage = read_wrdata(folder / f"lg_v_{mode}_code16.txt", names, complex_values=True, scale="frequency")
        _, current = read_wrdata(folder / f"lg_i_{mode}_code16.txt", names, complex_values=True, scale="frequency")
        gain = tian_loop_gain(tuple(voltage[n] for n in names), tuple(current[n] for n in names))
        margins = loop_margins(freq, gain)
        text = f"{mode}: {margins['pm_deg']:.1f} deg at {margins['ugf_hz'] / 1e6:.2f} MHz"
        gain_axis.semilogx(freq, 20 * np.log10(np.abs(gain)), color=colour, label=text)
        phase_axis.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), color=colour)
    gain_axis.set_title("loop gain", fontsize=10)
    gain_axis.set_ylabel("gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, color="0.85", which="both")
    gain_axis.set_xlim(1, 1e8)
    gain_axis.legend(fontsize=8)
    save(fig, out / "datasheet_loop.png")


def plot_supply(spec, out, label):
    values = spec / "values.csv"
    if not values.is_file():
        raise PlotError(f"{values} not found")
    rows = {(row["row"], row["where"]): row for row in csv.DictReader(values.open())}
    wanted = [
        ("fast mode", "idd_fast", "tt", 1.0),
        ("low-power mode", "idd_lp", "tt", 1.0),
        ("power-down, FAST high", "idd_pd", "fast_hot fast=1", 1e-3),
    ]
    labels, currents = [], []
    for text, row, where, to_ua in wanted:
        if (row, where) not in rows:
            raise PlotError(f"no {row} at {where} in {values}")
        unit = rows[(row, where)]["unit"]
        if unit != ("uA" if to_ua == 1.0 else "nA"):
            raise PlotError(f"{row} at {where} is in {unit}")
        labels.append(text)
        currents.append(float(rows[(row, where)]["value"]) * to_ua)
    fig, axis = figure("supply current", f"{label}: supply bench (tt, 1.2 V, 27 C), powerdown bench (fast_hot, 1.32 V, 100 C)")
    bars = axis.barh(labels, currents, color=["tab:blue", "tab:orange", "0.5"])
    for bar, current in zip(bars, currents):
        axis.text(bar.get_width(), bar.get_y() + bar.get_height() / 2, f" {current:.3g} uA", va="center", fontsize=8)
    axis.set_xscale("log")
    axis.set_xlabel("IDD (uA)")
    save(fig, out / "datasheet_supply.png")


def plot_psrr(spec, out, label, model_csv):
    folder = spec / "psrr" / "tt"
    freq, vectors = read_wrdata(folder / "psrr.txt", ["rejection_db"], scale="frequency")
    if not model_csv.is_file():
        raise PlotError(f"{model_csv} not found (make model-psrr)")
    rows = list(csv.DictReader(model_csv.open()))
    if not rows:
        raise PlotError(f"{model_csv} holds no rows")
    model_freq = np.array([float(row["frequency_hz"]) for row in rows])
    model_db = np.array([float(row["psrr_db"]) for row in rows])
    fig, axis = figure("supply rejection, fast mode, tt, 27 C, 1.2 V",
                       f"{label}: psrr bench (transistors); make model-psrr (model, parameters from the model bench at tt)")
    axis.semilogx(freq, vectors["rejection_db"], color="tab:blue", label="transistors")
    axis.semilogx(model_freq, model_db, color="tab:orange", ls="--", label="model")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.legend(fontsize=8)
    save(fig, out / "datasheet_psrr.png")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("--spec", type=Path, default=Path("build/signoff/hawref/spec"))
    parser.add_argument("--label", default="sign-off run of signoff/hawref.toml, core extracted")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--model-psrr", type=Path, default=Path("build/model/records/psrr_model.csv"))
    args = parser.parse_args()
    try:
        for plot in (plot_tempco, plot_trim, plot_wake, plot_loop, plot_supply):
            plot(args.spec, args.out, args.label)
        plot_psrr(args.spec, args.out, args.label, args.model_psrr)
    except (PlotError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
