#!/usr/bin/env python3
"""Statistics of the trimmed tempco over mismatch samples, from signoff's values.csv."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROWS = {"tempco_fast": "fast", "tempco_lp": "low power"}
SAMPLE = re.compile(r"^(?P<point>.+?) sample (?P<sample>\d+)$")


class RecordError(Exception):
    pass


def read_values(path):
    """Tempco values by (row, point), each a dict of sample number to ppm/C."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: file not found")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: not a values table (row, where, value, unit)")
        table = {}
        for number, record in enumerate(reader, start=2):
            if record["row"] not in ROWS:
                continue
            match = SAMPLE.match(record["where"] or "")
            if not match:
                raise RecordError(f"{path}:{number}: '{record['where']}' names no mismatch sample")
            if record["unit"] != "ppm/C":
                raise RecordError(f"{path}:{number}: unit '{record['unit']}', expected ppm/C")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{path}:{number}: not a number in '{record['value']}'") from None
            if not math.isfinite(value) or value < 0:
                raise RecordError(f"{path}:{number}: tempco {value} is not a finite positive figure")
            samples = table.setdefault((record["row"], match["point"]), {})
            sample = int(match["sample"])
            if sample in samples:
                raise RecordError(f"{path}:{number}: sample {sample} appears twice")
            samples[sample] = value
    if not table:
        raise RecordError(f"{path}: no tempco rows")
    return table


def summary(values, stretch):
    """Count, mean, sample sigma, mean plus three sigma, worst and count within stretch."""
    values = list(values)
    if len(values) < 2:
        raise RecordError("two or more samples are needed for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {
        "count": len(values),
        "mean": mean,
        "sigma": sigma,
        "mean_3sigma": mean + 3 * sigma,
        "worst": max(values),
        "within": sum(1 for value in values if value <= stretch),
    }


def report(tables, stretch):
    lines = [
        f"| Point | Mode | Samples | Mean | Sigma | Mean + 3 sigma | Worst | Within {stretch:g} ppm/C |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for (row, point), samples in sorted(tables.items(), key=lambda item: (item[0][1], item[0][0])):
        figures = summary(samples.values(), stretch)
        lines.append(
            f"| {point} | {ROWS[row]} | {figures['count']} | {figures['mean']:.1f} | {figures['sigma']:.1f} | "
            f"{figures['mean_3sigma']:.1f} | {figures['worst']:.1f} | {figures['within']} of {figures['count']} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", nargs="+", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--stretch", type=float, default=30.0)
    args = parser.parse_args()
    tables = {}
    try:
        for path in args.values:
            for key, samples in read_values(path).items():
                if key in tables:
                    raise RecordError(f"{path}: {key[0]} at {key[1]} appears in two tables")
                tables[key] = samples
        text = report(tables, args.stretch)
    except RecordError as error:
        print(f"tempco_record: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
