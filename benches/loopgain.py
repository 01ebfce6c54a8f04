import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, loop_margins, read_wrdata, require_increasing, tian_loop_gain


def read_run(path, names):
    freq, vectors = read_wrdata(path, names, complex_values=True, scale="frequency")
    require_increasing(path, freq, strict=True)
    return freq, tuple(vectors[name] for name in names)


def case_margins(folder, mode, code, names):
    freq, voltage_run = read_run(folder / f"lg_v_{mode}_code{code}.txt", names)
    freq_i, current_run = read_run(folder / f"lg_i_{mode}_code{code}.txt", names)
    if len(freq) != len(freq_i) or np.any(np.abs(freq / freq_i - 1) > 1e-6):
        raise MeasureError("the two runs have different frequencies")
    return loop_margins(freq, tian_loop_gain(voltage_run, current_run))


def worst_margin(per_code):
    """Code with the smallest phase margin, and that margin. On a tie the lower code wins."""
    if not per_code:
        raise MeasureError("no trim code was measured")
    code = min(per_code, key=lambda key: (per_code[key]["pm_deg"], key))
    return code, per_code[code]["pm_deg"]


def mode_figures(mode, per_code, nominal):
    if nominal not in per_code:
        raise MeasureError(f"code {nominal} was not measured")
    _, pm = worst_margin(per_code)
    figures = [
        (f"pm_{mode}_deg", pm),
        (f"ugf_{mode}_mhz", per_code[nominal]["ugf_hz"] / 1e6),
        (f"dc_gain_{mode}_db", per_code[nominal]["dc_gain_db"]),
    ]
    for code in sorted(per_code):
        figures += [
            (f"pm_{mode}_code{code}_deg", per_code[code]["pm_deg"]),
            (f"ugf_{mode}_code{code}_mhz", per_code[code]["ugf_hz"] / 1e6),
        ]
    return figures


def main():
    parser = argparse.ArgumentParser(description="loop gain, phase margin and unity-gain frequency from a Tian probe")
    parser.add_argument("--modes", nargs="+", default=["fast", "lp"])
    parser.add_argument("--codes", nargs="+", type=int, default=[0, 16, 31])
    parser.add_argument("--nominal", type=int, default=16, help="code at which the unity-gain frequency is reported")
    parser.add_argument("--amp", default="amp_out", help="node on the amplifier side of the break")
    parser.add_argument("--load", default="vg", help="node on the load side of the break")
    parser.add_argument("--probe", default="vlg", help="voltage source of the probe")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()

    if not args.dir:
        print("loopgain: no run folder (SIGNOFF_DIR is not set)", file=sys.stderr)
        return 2
    if args.nominal not in args.codes:
        print(f"loopgain: code {args.nominal} is not among the codes", file=sys.stderr)
        return 2
    folder = Path(args.dir)
    names = [f"v({args.amp})", f"v({args.load})", f"i({args.probe})"]

    figures = []
    for mode in args.modes:
        per_code = {}
        for code in args.codes:
            try:
                per_code[code] = case_margins(folder, mode, code, names)
            except MeasureError as error:
                print(f"loopgain: {mode} mode, code {code}: {error}", file=sys.stderr)
                return 1
        figures += mode_figures(mode, per_code, args.nominal)

    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
