import argparse
import os
import sys
from pathlib import Path

from measure import (
    MeasureError, last_rising_crossing, peak_above, read_point, read_wrdata, require_increasing, settling_time,
)


def main():
    parser = argparse.ArgumentParser(description="wake-up time of VREF from the files of a wake-up deck")
    parser.add_argument("--name", default="t_wake_us", help="figure name to print")
    start = parser.add_mutually_exclusive_group(required=True)
    start.add_argument("--t0", type=float, help="time at which EN rises (s)")
    start.add_argument("--t0-edge", metavar="VECTOR",
                       help="take t0 from the last rising edge of this vector of the wake file, EN's source")
    parser.add_argument("--edge-level", type=float, default=0.01,
                        help="with --t0-edge, the crossing that marks the edge, as a fraction of the vector's top")
    parser.add_argument("--peak-name", default="peak_over_mv", help="figure name of the peak above the final value")
    parser.add_argument("--tol", type=float, default=0.005, help="band around the final value, as a fraction")
    parser.add_argument("--hold", type=float, default=1e-6, help="least time inside the band at the end of the record (s)")
    parser.add_argument("--vector", default="v(vref)")
    parser.add_argument("--expect", type=float, default=0.6, help="intended final value (V)")
    parser.add_argument("--window", type=float, default=0.1,
                        help="largest relative distance of the final value from --expect")
    parser.add_argument("--final", default="final.txt", help="wrdata file of the enabled operating point")
    parser.add_argument("--wake", default="wake.txt", help="wrdata file of the transient")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()

    if not args.dir:
        print("settle: no run folder (SIGNOFF_DIR is not set)", file=sys.stderr)
        return 2
    folder = Path(args.dir)

    try:
        final = read_point(folder / args.final, args.vector)
        # an operating point stuck below the intended state would let a stuck transient pass as settled
        if not abs(final / args.expect - 1) <= args.window:
            raise MeasureError(
                f"final value {final:.6g} V is not within {args.window:.0%} of {args.expect:g} V, so the core is taken as stuck")
        names = [args.vector] + ([args.t0_edge] if args.t0_edge else [])
        time, vectors = read_wrdata(folder / args.wake, names, scale="time")
        require_increasing(folder / args.wake, time, strict=False)
        t0 = args.t0
        if args.t0_edge:
            edge = vectors[args.t0_edge]
            t0 = last_rising_crossing(time, edge, args.edge_level * edge.max())
        peak = peak_above(time, vectors[args.vector], final, t0)
        wake = settling_time(time, vectors[args.vector], final, args.tol, t0, args.hold)
    except MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    print(f"{args.name} = {wake * 1e6:.4f}")
    print(f"{args.peak_name} = {peak * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
