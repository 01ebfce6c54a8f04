import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ngspice wrdata files

def read_wrdata(path, names, complex_values=False, scale=None):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames set.

    Returns the scale column and a dict of the named vectors. A complex vector
    takes two columns (real, imaginary) under the same name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header = lines[0].split()
    try:
        float(header[0])
        raise MeasureError(f"{path}: no header line (set wr_vecnames before wrdata)")
    except ValueError:
        pass
    if scale is not None and header[0].lower() != scale.lower():
        raise MeasureError(f"{path}: scale is '{header[0]}', expected '{scale}'")

    width = 2 if complex_values else 1
    expected = [name.lower() for name in names for _ in range(width)]
    found = [token.lower() for token in header[1:]]
    if found != expected:
        kind = "complex" if complex_values else "real"
        raise MeasureError(
            f"{path}: columns {header[1:]} do not match the {kind} vectors {list(names)}"
            " (set wr_singlescale, and write exactly these vectors)")

    columns = 1 + len(expected)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != columns:
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, expected {columns}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: header only, no data rows")

    table = np.array(rows)
    vectors = {}
    for index, name in enumerate(names):
        column = 1 + width * index
        if complex_values:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column]
    return table[:, 0], vectors


def read_point(path, name):
    """Read one value written by wrdata after an operating point."""
    _, vectors = read_wrdata(path, [name])
    values = vectors[name]
    if len(values) != 1:
        raise MeasureError(f"{path}: {len(values)} rows, expected one operating point")
    return float(values[0])


def require_increasing(path, scale, strict):
    steps = np.diff(scale)
    if np.any(steps < 0) or (strict and np.any(steps == 0)):
        raise MeasureError(f"{path}: scale is not increasing")


# settling

def time_trace(time, values, what):
    """time and values as float arrays, of one length of two or more, with time never decreasing."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError(f"{what}: time and values must have the same length, two or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{what}: time is not increasing")
    return time, values


def settling_time(time, values, final, tol, t0, hold=0.0):
    """Time from t0 until the trace last leaves the band |v - final| <= tol*|final|.

    The crossing is interpolated between the last sample outside the band and
    the first one inside. A trace that ends outside the band, never leaves it,
    leaves it only before t0, or stays inside for less than hold at the end of
    the record has no settling time and raises MeasureError.
    """
    time, values = time_trace(time, values, "settling")
    if not (tol > 0 and final != 0):
        raise MeasureError("settling: tolerance must be positive and the final value non-zero")

    band = tol * abs(final)
    deviation = values - final
    outside = np.abs(deviation) > band
    if outside[-1]:
        raise MeasureError(
            f"settling: still outside the band at the end of the record "
            f"(t = {time[-1]:.6g} s, v = {values[-1]:.6g}, final = {final:.6g}, band = {band:.3g})")
    if not outside.any():
        raise MeasureError("settling: the trace never leaves the band, so no wake-up was recorded")

    last = int(np.nonzero(outside)[0][-1])
    edge = band if deviation[last] > 0 else -band
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    if crossing < t0:
        raise MeasureError(
            f"settling: the trace is inside the band from {crossing:.6g} s, before t0 = {t0:.6g} s")
    if time[-1] - crossing < hold:
        raise MeasureError(
            f"settling: only {time[-1] - crossing:.3g} s inside the band at the end of the record, "
            f"{hold:.3g} s needed")
    return crossing - t0


def last_rising_crossing(time, values, level):
    """Time of the last upward crossing of level, interpolated between the samples on either side."""
    time, values = time_trace(time, values, "edge")
    rising = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    if not len(rising):
        raise MeasureError(f"edge: the trace never rises through {level:.6g}")
    index = int(rising[-1])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def peak_above(time, values, final, t0):
    """Largest excursion of the trace above final from t0 on, or zero where it never rises above final."""
    time, values = time_trace(time, values, "peak")
    after = time >= t0
    if not after.any():
        raise MeasureError(f"peak: the record ends at {time[-1]:.6g} s, before t0 = {t0:.6g} s")
    return max(0.0, float(values[after].max()) - final)


# temperature coefficient

def box_tempco_ppm(temps, values, t_ref=27.0):
    """Box-method tempco in ppm/C: (Vmax - Vmin) / (V(t_ref) * (Tmax - Tmin))."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(temps) != len(values) or len(temps) < 2:
        raise MeasureError("tempco: temperatures and values must have the same length, two or more")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise MeasureError("tempco: value is not finite")
    if len(np.unique(temps)) != len(temps):
        raise MeasureError("tempco: a temperature appears twice")
    reference = np.nonzero(np.abs(temps - t_ref) < 1e-9)[0]
    if len(reference) != 1:
        raise MeasureError(f"tempco: no point at the reference temperature {t_ref} C")
    v_ref = values[reference[0]]
    if v_ref <= 0:
        raise MeasureError("tempco: the value at the reference temperature is not positive")
    span = temps.max() - temps.min()
    return (values.max() - values.min()) / (v_ref * span) * 1e6


# trim

def choose_code(codes, values, target):
    """Code whose value lies closest to target. On an exact tie the lower code wins."""
    codes = [int(code) for code in codes]
    values = np.asarray(values, dtype=float)
    if len(codes) != len(values) or not codes:
        raise MeasureError("trim: codes and values must have the same length, one or more")
    if len(set(codes)) != len(codes):
        raise MeasureError("trim: a code appears twice")
    if not np.all(np.isfinite(values)):
        raise MeasureError("trim: value is not finite")
    error = np.abs(values - target)
    best = min(range(len(codes)), key=lambda index: (error[index], codes[index]))
    return codes[best]


# loop gain

def tian_loop_gain(voltage_run, current_run, injected_current=1.0):
    """Loop gain from the two runs of a Tian probe.

    The probe is a voltage source from the amplifier side (a) to the load side (b),
    v(b) - v(a) = 1 in the voltage run, and a current source that injects
    injected_current into a in the current run. Each run is a tuple
    (v_a, v_b, i_probe), with i_probe as ngspice reports it for the voltage
    source (positive from b through the source to a).

    The two runs combine as T = (Tv Ti - 1) / (Tv + Ti + 2), with
    Tv = -v_a / v_b from the voltage run and Ti = -i_driver / i_load from the
    current run.
    """
    v_a, v_b, _ = (np.asarray(vector, dtype=complex) for vector in voltage_run)
    c_a, c_b, c_probe = (np.asarray(vector, dtype=complex) for vector in current_run)
    if not (len(v_a) == len(v_b) == len(c_a) == len(c_b) == len(c_probe)):
        raise MeasureError("loop gain: the two runs differ in length")

    if np.max(np.abs(v_b - v_a - 1.0)) > 1e-6:
        raise MeasureError("loop gain: the voltage run does not inject 1 V from the amplifier side to the load side")
    if np.max(np.abs(c_b - c_a) / np.maximum(1.0, np.abs(c_a))) > 1e-6:
        raise MeasureError("loop gain: the current run has a voltage across the probe")
    if np.any(np.abs(v_b) == 0) or np.any(np.abs(c_probe) == 0):
        raise MeasureError("loop gain: zero probe voltage or current, so the loop is open")

    tv = -v_a / v_b
    i_load = -c_probe
    ti = (injected_current - i_load) / i_load
    denominator = tv + ti + 2.0
    if np.any(np.abs(denominator) == 0):
        raise MeasureError("loop gain: Tv + Ti + 2 vanishes")
    return (tv * ti - 1.0) / denominator


def loop_margins(freq, gain):
    """Phase margin (deg), unity-gain frequency (Hz) and gain at the lowest frequency (dB).

    The loop gain must be a negative-feedback loop at the lowest frequency and
    cross unity exactly once, falling.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(freq) != len(gain) or len(freq) < 3:
        raise MeasureError("loop gain: frequency and gain must have the same length, three or more")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("loop gain: frequencies must be positive and increasing")
    if np.any(gain == 0) or not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain: gain is zero or not finite")

    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase_deg[0]) >= 90:
        raise MeasureError(
            f"loop gain: phase {phase_deg[0]:.1f} deg at {freq[0]:.3g} Hz, not a negative-feedback loop")

    above = magnitude_db > 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) != 1:
        raise MeasureError(
            f"loop gain: {len(crossings)} unity-gain crossings between {freq[0]:.3g} and {freq[-1]:.3g} Hz,"
            " exactly one needed")
    k = int(crossings[0])
    if not above[k]:
        raise MeasureError("loop gain: the gain rises through unity")

    fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
    log_f = np.log10(freq[k]) + fraction * (np.log10(freq[k + 1]) - np.log10(freq[k]))
    phase = phase_deg[k] + fraction * (phase_deg[k + 1] - phase_deg[k])
    return {
        "pm_deg": 180.0 + phase,
        "ugf_hz": 10 ** log_f,
        "dc_gain_db": float(magnitude_db[0]),
    }


# record windows

def window(time, values, start, stop):
    """Samples of a record from start to stop, both included. The record must cover the whole window."""
    time, values = time_trace(time, values, "window")
    if not start < stop:
        raise MeasureError(f"window: start {start:.6g} s is not before stop {stop:.6g} s")
    # a slack far below any time step, for ends that were written in decimal
    slack = 1e-9 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(
            f"window: the record from {time[0]:.6g} to {time[-1]:.6g} s does not cover {start:.6g} to {stop:.6g} s")
    inside = (time >= start - slack) & (time <= stop + slack)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"window: fewer than two samples from {start:.6g} to {stop:.6g} s")
    return time[inside], values[inside]
