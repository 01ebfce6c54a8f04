import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, read_point, read_wrdata, require_increasing, settling_time, window


def change_figures(time, values, final, start, stop, tol, hold):
    """Largest |v - final| in the window, and the time from start until v stays within the band."""
    time, values = window(time, values, start, stop)
    distance = float(np.max(np.abs(values - final)))
    # a change that never leaves the band has returned at once
    if distance <= tol * abs(final):
        return distance, 0.0
    return distance, settling_time(time, values, final, tol, start, hold)


def main():
    parser = argparse.ArgumentParser(description="VREF disturbance and return after FAST changes with EN high")
    parser.add_argument("--t1", type=float, required=True, help="time at which FAST falls (s)")
    parser.add_argument("--t2", type=float, required=True, help="time at which FAST rises again (s)")
    parser.add_argument("--stop", type=float, required=True, help="end of the fast-mode window (s)")
    parser.add_argument("--tol", type=float, default=0.005, help="band around the final value, as a fraction")
    parser.add_argument("--hold", type=float, default=1e-6, help="least time inside the band at the end of a window (s)")
    parser.add_argument("--vector", default="v(vref)")
    parser.add_argument("--expect", type=float, default=0.6, help="intended final value (V)")
    parser.add_argument("--range", type=float, default=0.1,
                        help="largest relative distance of either final value from --expect")
    parser.add_argument("--final-fast", default="final_fast.txt", help="wrdata file of the fast-mode operating point")
    parser.add_argument("--final-lp", default="final_lp.txt", help="wrdata file of the low-power operating point")
    parser.add_argument("--record", default="mode.txt", help="wrdata file of the transient")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()

    if not args.dir:
        print("mode_settle: no run folder (SIGNOFF_DIR is not set)", file=sys.stderr)
        return 2
    if not args.t1 < args.t2 < args.stop:
        print("mode_settle: t1, t2 and stop must be in that order", file=sys.stderr)
        return 2
    folder = Path(args.dir)

    try:
        finals = {}
        for mode, name in (("fast", args.final_fast), ("lp", args.final_lp)):
            finals[mode] = read_point(folder / name, args.vector)
            if not abs(finals[mode] / args.expect - 1) <= args.range:
                raise MeasureError(
                    f"{mode} final value {finals[mode]:.6g} V is not within {args.range:.0%} of {args.expect:g} V,"
                    " so the core is taken as stuck")
        time, vectors = read_wrdata(folder / args.record, [args.vector], scale="time")
        require_increasing(folder / args.record, time, strict=False)
        values = vectors[args.vector]

        figures = {}
        for mode, start, stop in (("lp", args.t1, args.t2), ("fast", args.t2, args.stop)):
            try:
                distance, back = change_figures(time, values, finals[mode], start, stop, args.tol, args.hold)
            except MeasureError as error:
                raise MeasureError(f"change to {mode}: {error}") from None
            figures[f"dist_{mode}_mv"] = distance * 1e3
            figures[f"t_back_{mode}_us"] = back * 1e6
    except MeasureError as error:
        print(f"mode_settle: {error}", file=sys.stderr)
        return 1

    for name in ("dist_lp_mv", "dist_fast_mv", "t_back_lp_us", "t_back_fast_us"):
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
