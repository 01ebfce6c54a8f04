"""EKV parameters of one swept device: n, I_spec per square, Lsat, C_GeW."""

import numpy as np

from . import ekv

# below this the channel current is lost in junction and gate leakage
CURRENT_FLOOR = 1e-10
PLATEAU_POINTS = 5
FIT_MIN_NORM_GM = 0.1
FIT_MAX_GDS_OVER_GM = 0.25
WEAK_INVERSION_IC = 0.01


class FitError(Exception):
    pass


def slope_factor(ids, gm, temp_c):
    """n from the weak-inversion plateau of gm/ID."""
    valid = ids > CURRENT_FLOOR
    if np.count_nonzero(valid) < PLATEAU_POINTS:
        raise FitError("too few points above %g A to find the weak-inversion plateau"
                       % CURRENT_FLOOR)
    ratio = np.sort(gm[valid] / ids[valid])[-PLATEAU_POINTS:]
    return 1.0 / (ekv.thermal_voltage(temp_c) * float(np.mean(ratio)))


def _cost(ids, measured, log_ispec, lambdas):
    """Sum of squared log errors on a grid of (lambda_c, log10 Ispec)."""
    ic = ids[None, None, :] / 10.0 ** log_ispec[None, :, None]
    lam = lambdas[:, None, None]
    model = ekv.gm_id_norm(ic, lam)
    return np.sum((np.log(model) - np.log(measured)[None, None, :]) ** 2, axis=2)


def specific_current(ids, normalised_gm):
    """Least-squares Ispec and lambda_c of equation (14) on log gm/ID."""
    log_ispec = np.arange(-10.0, -2.0, 0.02)
    lambdas = np.arange(0.0, 3.0, 0.02)
    cost = np.concatenate([_cost(ids, normalised_gm, log_ispec, lambdas[i:i + 10])
                           for i in range(0, len(lambdas), 10)])
    i, j = np.unravel_index(np.argmin(cost), cost.shape)
    for step in (0.002, 0.0002):
        log_ispec = log_ispec[j] + np.arange(-15, 16) * step
        lambdas = np.clip(lambdas[i] + np.arange(-15, 16) * step, 0.0, None)
        cost = _cost(ids, normalised_gm, log_ispec, lambdas)
        i, j = np.unravel_index(np.argmin(cost), cost.shape)
    rms = float(np.sqrt(cost[i, j] / len(ids)))
    return 10.0 ** log_ispec[j], float(lambdas[i]), rms


def fit_device(device, temp_c):
    ids = np.asarray(device["ids"])
    gm = np.asarray(device["gm"])
    gds = np.asarray(device["gds"])
    width = device["w_um"][0]
    length = device["l_um"][0]

    n = slope_factor(ids, gm, temp_c)
    normalised = gm * n * ekv.thermal_voltage(temp_c) / np.where(ids > 0, ids, np.inf)
    use = (ids > CURRENT_FLOOR) & (normalised >= FIT_MIN_NORM_GM) & (gds < FIT_MAX_GDS_OVER_GM * gm)
    if np.count_nonzero(use) < 10:
        raise FitError("too few saturated points to fit the specific current")
    ispec, lambda_c, rms = specific_current(ids[use], normalised[use])
    fitted = {
        "w_um": width,
        "l_um": length,
        "n": n,
        "ispec": ispec,
        "ispec_sq": ispec * length / width,
        "lambda_c": lambda_c,
        "lsat_um": lambda_c * length,
        "fit_rms": rms,
        "points": int(np.count_nonzero(use)),
    }
    fitted["cgov_per_width"] = at_ic(device, fitted, WEAK_INVERSION_IC, "cgov")
    return fitted


def at_ic(device, fitted, ic, column):
    """Value of a table column per um of width at inversion coefficient ic."""
    order = np.argsort(device["ids"], kind="stable")
    ids = np.asarray(device["ids"])[order]
    values = np.asarray(device[column])[order]
    target = ic * fitted["ispec"]
    if not ids[0] < target < ids[-1]:
        raise FitError("IC %g lies outside the swept current range" % ic)
    log_value = np.interp(np.log(target), np.log(ids), np.log(np.abs(values)))
    return float(np.exp(log_value)) / fitted["w_um"]


def extrinsic_capacitance(devices, fits, device_type):
    """C_GeW of one type: intercept at L = 0 of C_G / W in weak inversion.

    In weak inversion the intrinsic gate capacitance is the depletion part,
    proportional to W L, so the straight line over L separates it from the
    overlap and fringe part that scales with W alone. Returns the intercept,
    the slope (F/um^2) and the per-length values left after the slope.
    """
    keys = sorted(key for key in devices if key[0] == device_type)
    if len(keys) < 2:
        raise FitError("C_GeW needs at least two lengths of %s" % device_type)
    lengths = np.array([key[1] for key in keys])
    per_width = np.array([at_ic(devices[key], fits[key], WEAK_INVERSION_IC, "cgg") for key in keys])
    slope, intercept = np.polyfit(lengths, per_width, 1)
    residual = {key: float(value - slope * key[1]) for key, value in zip(keys, per_width)}
    return float(intercept), float(slope), residual
