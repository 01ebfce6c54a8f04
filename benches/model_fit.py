import math

import numpy as np

from measure import MeasureError

KELVIN = 273.15


def _arrays(*arrays, least=2):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if len({len(array) for array in arrays}) != 1 or len(arrays[0]) < least:
        raise MeasureError(f"inputs must have the same length, {least} or more")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("value is not finite")
    return arrays


# dc level

def level_split(temps, vref, va, vc, t_nominal):
    """PTAT and CTAT parts of VREF from a temperature sweep at one code.

    VREF is split by least squares into a part in VA, a VBE, and a part in
    VA - VC, the PTAT dVBE. The PTAT coefficient is that part over the absolute
    temperature at t_nominal. The rest of VREF is fitted with a quadratic in
    temperature through its value at t_nominal.
    """
    temps, vref, va, vc = _arrays(temps, vref, va, vc, least=4)
    if len(np.unique(temps)) != len(temps):
        raise MeasureError("level: a temperature appears twice")
    nominal = np.nonzero(np.abs(temps - t_nominal) < 1e-9)[0]
    if len(nominal) != 1:
        raise MeasureError(f"level: no point at {t_nominal:g} C")
    nominal = nominal[0]

    delta = va - vc
    (vbe_share, ptat_share), *_ = np.linalg.lstsq(np.column_stack([va, delta]), vref, rcond=None)
    if not (vbe_share > 0 and ptat_share > 0 and delta[nominal] > 0):
        raise MeasureError(
            f"level: VREF = {vbe_share:.4g} VA + {ptat_share:.4g} (VA - VC) with VA - VC = "
            f"{delta[nominal] * 1e3:.2f} mV at {t_nominal:g} C, not a bandgap sum")
    kelvin_nominal = t_nominal + KELVIN
    ptat_coefficient = ptat_share * delta[nominal] / kelvin_nominal

    offset = temps - t_nominal
    ctat = vref - ptat_coefficient * (temps + KELVIN)
    (ctat_coefficient, curvature), *_ = np.linalg.lstsq(
        np.column_stack([offset, offset ** 2]), ctat - ctat[nominal], rcond=None)
    if ctat_coefficient >= 0:
        raise MeasureError(f"level: the CTAT part rises by {ctat_coefficient * 1e6:.1f} uV/K")

    fitted = vref[nominal] + (ptat_coefficient + ctat_coefficient) * offset + curvature * offset ** 2
    return {
        "vref_nominal": float(vref[nominal]),
        "ptat_coefficient": float(ptat_coefficient),
        "ctat_coefficient": float(ctat_coefficient),
        "curvature": float(curvature),
        "residual": float(np.max(np.abs(fitted - vref))),
    }


def trim_fit(codes, values, nominal):
    """Step and bow of VREF over the trim code, VREF = V(nominal) + step x + bow x^2 with x = code - nominal."""
    codes, values = _arrays(codes, values, least=3)
    if len(np.unique(codes)) != len(codes):
        raise MeasureError("trim fit: a code appears twice")
    at_nominal = np.nonzero(codes == nominal)[0]
    if len(at_nominal) != 1:
        raise MeasureError(f"trim fit: code {nominal} was not measured")
    offset = codes - nominal
    (step, bow), *_ = np.linalg.lstsq(
        np.column_stack([offset, offset ** 2]), values - values[at_nominal[0]], rcond=None)
    if step <= 0:
        raise MeasureError(f"trim fit: VREF falls with the code ({step * 1e3:.3f} mV a code)")
    fitted = values[at_nominal[0]] + step * offset + bow * offset ** 2
    return float(step), float(bow), float(np.max(np.abs(fitted - values)))


def supply_coefficient(supplies, values):
    """dVREF/dVDD by least squares over two or more supplies."""
    supplies, values = _arrays(supplies, values)
    if np.ptp(supplies) <= 0:
        raise MeasureError("supply coefficient: the supplies are all equal")
    return float(np.polyfit(supplies, values, 1)[0])


# loop and output

def closed_loop_bandwidth(freq, gain):
    """Frequency where |T/(1+T)| falls 3 dB under its value at the lowest frequency.

    The loop must have a gain of ten or more there, and the closed loop must
    fall through the -3 dB level within the record.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(freq) != len(gain) or len(freq) < 3:
        raise MeasureError("closed loop: frequency and gain must have the same length, three or more")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("closed loop: frequencies must be positive and increasing")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("closed loop: gain is not finite")
    if abs(gain[0]) < 10:
        raise MeasureError(f"closed loop: loop gain {abs(gain[0]):.3g} at {freq[0]:.3g} Hz, ten or more needed")

    closed_db = 20 * np.log10(np.abs(gain / (1 + gain)))
    level = closed_db[0] - 20 * math.log10(math.sqrt(2))
    below = np.nonzero(closed_db < level)[0]
    if not len(below):
        raise MeasureError(f"closed loop: no 3 dB fall up to {freq[-1]:.3g} Hz")
    k = int(below[0])
    fraction = (closed_db[k - 1] - level) / (closed_db[k - 1] - closed_db[k])
    log_f = math.log10(freq[k - 1]) + fraction * (math.log10(freq[k]) - math.log10(freq[k - 1]))
    return 10 ** log_f


def output_network(freq, impedance, load):
    """Resistance and capacitance at an output: R from the admittance at the lowest
    frequency, C from it at the highest, less the bench's own load capacitor."""
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if len(freq) != len(impedance) or len(freq) < 2:
        raise MeasureError("output: frequency and impedance must have the same length, two or more")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("output: frequencies must be positive and increasing")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise MeasureError("output: impedance is zero or not finite")
    admittance = 1 / impedance
    if admittance[0].real <= 0:
        raise MeasureError("output: no positive resistance at the lowest frequency")
    resistance = 1 / admittance[0].real
    capacitance = admittance[-1].imag / (2 * math.pi * freq[-1]) - load
    if capacitance <= 0:
        raise MeasureError(f"output: {capacitance * 1e12:.3g} pF beside the {load * 1e12:g} pF load")
    return float(resistance), float(capacitance)


# start-up delay

def half_point(vsg, vref, final):
    """Source-gate voltage of the forced mirrors at which VREF first reaches half of final."""
    vsg, vref = _arrays(vsg, vref)
    if np.any(np.diff(vsg) <= 0):
        raise MeasureError("half point: the sweep is not increasing")
    if not final > 0:
        raise MeasureError("half point: the final value is not positive")
    above = np.nonzero(vref >= final / 2)[0]
    if not len(above) or above[0] == 0:
        raise MeasureError(f"half point: VREF does not rise through {final / 2:.4g} V in the sweep")
    k = int(above[0])
    fraction = (final / 2 - vref[k - 1]) / (vref[k] - vref[k - 1])
    return float(vsg[k - 1] + fraction * (vsg[k] - vsg[k - 1]))


def slew_delay(vsg, capacitance, sink):
    """Time for a sink current to pull VG from VDD through the source-gate voltages vsg,
    the charge taken as the integral of the capacitance at VG (trapezoids)."""
    vsg, capacitance = _arrays(vsg, capacitance)
    if abs(vsg[0]) > 1e-12 or np.any(np.diff(vsg) <= 0):
        raise MeasureError("slew delay: the points must start at VG = VDD and increase")
    if np.any(capacitance <= 0):
        raise MeasureError("slew delay: a capacitance is not positive")
    if not (math.isfinite(sink) and sink > 0):
        raise MeasureError(f"slew delay: sink current {sink:.3g} A is not positive")
    charge = float(np.sum((capacitance[1:] + capacitance[:-1]) / 2 * np.diff(vsg)))
    return charge / sink


# supply path

def open_loop_supply_gain(loop_gain, transfer):
    """VDD-to-VREF gain of the open loop, from the closed loop where the loop gain is high.

    A supply coefficient k enters ahead of the loop and the open-loop gain G
    behind it, so VREF/VDD = (k T + G) / (1 + T), and H (1 + T) = k T + G at
    every frequency. Both are real, and two or more frequencies give them by
    least squares. Returns G, k and the worst misfit over |G|.
    """
    loop_gain = np.asarray(loop_gain, dtype=complex)
    transfer = np.asarray(transfer, dtype=complex)
    if loop_gain.ndim != 1 or len(loop_gain) != len(transfer) or len(loop_gain) < 2:
        raise MeasureError("open-loop supply gain: loop gain and transfer must have the same length, two or more")
    if not (np.all(np.isfinite(loop_gain)) and np.all(np.isfinite(transfer))):
        raise MeasureError("open-loop supply gain: value is not finite")
    if np.any(np.abs(loop_gain) < 10):
        raise MeasureError("open-loop supply gain: the loop gain is under ten")
    known = transfer * (1 + loop_gain)
    columns = np.column_stack([loop_gain, np.ones(len(loop_gain))])
    matrix = np.vstack([columns.real, columns.imag])
    (coefficient, gain), *_ = np.linalg.lstsq(matrix, np.concatenate([known.real, known.imag]), rcond=None)
    if gain == 0:
        raise MeasureError("open-loop supply gain: zero")
    misfit = float(np.max(np.abs(known - coefficient * loop_gain - gain)) / abs(gain))
    return float(gain), float(coefficient), misfit


def supply_coupling(freq, transfer, coefficient, gain, crossover, resistance, capacitance, load):
    """VDD-to-VREF capacitance of the model, from the supply transfer at high frequency.

    In the model, with VDD moving by one and B = s/(s + 2 pi crossover),
      VREF (1/R + s (C + load)) = (coefficient (1 - B) + gain B) / R + s C_supply
    where C is all the capacitance at VREF with VDD held, C_supply included.
    C_supply is real, so it is taken by least squares over the imaginary parts.
    """
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    transfer = np.atleast_1d(np.asarray(transfer, dtype=complex))
    if len(freq) != len(transfer) or not len(freq):
        raise MeasureError("supply coupling: frequency and transfer must have the same length, one or more")
    if np.any(freq <= 0) or not np.all(np.isfinite(transfer)):
        raise MeasureError("supply coupling: a frequency is not positive or the transfer is not finite")
    if not (crossover > 0 and resistance > 0 and capacitance > 0 and load >= 0):
        raise MeasureError("supply coupling: crossover, resistance and capacitance must be positive")

    omega = 2 * math.pi * freq
    s = 1j * omega
    beyond = s / (s + 2 * math.pi * crossover)
    known = (transfer * (1 / resistance + s * (capacitance + load))
             - (coefficient * (1 - beyond) + gain * beyond) / resistance)
    coupling = float(np.sum(omega * known.imag) / np.sum(omega ** 2))
    if not 0 <= coupling < capacitance:
        raise MeasureError(
            f"supply coupling: {coupling * 1e15:.3g} fF from VDD to VREF against {capacitance * 1e15:.3g} fF in all")
    return coupling


# comparison

def wake_error_pct(model, transistors):
    """|model - transistors| in per cent of the transistors' wake-up time."""
    if not (math.isfinite(model) and math.isfinite(transistors)):
        raise MeasureError("wake error: a wake-up time is not finite")
    if not (model > 0 and transistors > 0):
        raise MeasureError("wake error: a wake-up time is not positive")
    return 100 * abs(model - transistors) / transistors
