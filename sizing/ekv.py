"""EKV relations of "Nanoscale MOSFET Modeling, Part 2", section "Basic
Tradeoffs in Analog IC Design", in normalised form."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def gms(ic, lambda_c=0.0):
    """Normalised source transconductance, equation (2)."""
    ic = np.asarray(ic, dtype=float)
    root = np.sqrt((lambda_c * ic + 1.0) ** 2 + 4.0 * ic)
    return (root - 1.0) / (lambda_c * (lambda_c * ic + 1.0) + 2.0)


def gm_id_norm(ic, lambda_c=0.0):
    """gm n UT / ID, equation (14)."""
    ic = np.asarray(ic, dtype=float)
    return gms(ic, lambda_c) / ic


def current_norm(ic, kappa_omega, lambda_c=0.0):
    """Normalised current for constant GBW with self-loading, equation (9a).

    Infinite where the device cannot reach the GBW (gms <= kappa Omega).
    """
    ic = np.asarray(ic, dtype=float)
    margin = gms(ic, lambda_c) - kappa_omega
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(margin > 0.0, ic / margin, np.inf)


def aspect_norm(ic, kappa_omega, lambda_c=0.0):
    """Normalised aspect ratio W/L / Omega, equation (9b)."""
    ic = np.asarray(ic, dtype=float)
    margin = gms(ic, lambda_c) - kappa_omega
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(margin > 0.0, 1.0 / margin, np.inf)


def ic_opt_closed(kappa_omega):
    """Minimum of (9a) without velocity saturation.

    The text conversion of the article prints this as a fraction. Setting
    d(9a)/dIC to zero with gms = (sqrt(1 + 4 IC) - 1) / 2 gives
    IC = 2a(1 + a) + (1 + 2a) sqrt(a(1 + a)) with a = kappa Omega.
    """
    a = float(kappa_omega)
    if a <= 0.0:
        raise ValueError("kappa Omega must be positive, got %g" % a)
    return 2.0 * a * (1.0 + a) + (1.0 + 2.0 * a) * math.sqrt(a * (1.0 + a))


def ic_opt_numeric(kappa_omega, lambda_c=0.0, lo=1e-5, hi=1e4):
    """Minimum of (9a) found by search, with or without velocity saturation."""
    grid = np.logspace(math.log10(lo), math.log10(hi), 4001)
    values = current_norm(grid, kappa_omega, lambda_c)
    best = int(np.argmin(values))
    if not np.isfinite(values[best]):
        raise ValueError("no inversion coefficient reaches kappa Omega = %g" % kappa_omega)
    left = math.log(grid[max(best - 1, 0)])
    right = math.log(grid[min(best + 1, len(grid) - 1)])

    # golden section on log IC
    ratio = (math.sqrt(5.0) - 1.0) / 2.0

    def cost(x):
        return float(current_norm(math.exp(x), kappa_omega, lambda_c))

    x1 = right - ratio * (right - left)
    x2 = left + ratio * (right - left)
    f1, f2 = cost(x1), cost(x2)
    for _ in range(200):
        if f1 < f2:
            right, x2, f2 = x2, x1, f1
            x1 = right - ratio * (right - left)
            f1 = cost(x1)
        else:
            left, x1, f1 = x1, x2, f2
            x2 = left + ratio * (right - left)
            f2 = cost(x2)
        if right - left < 1e-12:
            break
    return math.exp(0.5 * (left + right))


def highest_within(cost, low, high, tolerance):
    """Highest x in [low, high] with cost(x) <= (1 + tolerance) cost(low).

    cost must rise from low to high; bisection on log x.
    """
    limit = (1.0 + tolerance) * float(cost(low))
    if not math.isfinite(limit):
        raise ValueError("the cost at %g is not finite" % low)
    if float(cost(high)) <= limit:
        return high
    left, right = math.log(low), math.log(high)
    for _ in range(200):
        middle = 0.5 * (left + right)
        if float(cost(math.exp(middle))) <= limit:
            left = middle
        else:
            right = middle
        if right - left < 1e-12:
            break
    return math.exp(left)


def ic_within(kappa_omega, tolerance, lambda_c=0.0, hi=1e4):
    """Highest IC above the minimum of (9a) whose current is within tolerance of it."""
    best = ic_opt_numeric(kappa_omega, lambda_c)
    return highest_within(lambda ic: current_norm(ic, kappa_omega, lambda_c), best, hi, tolerance)


def pinch_off_norm(ic):
    """(VP - VS) / UT for a forward current IC, without velocity saturation."""
    ic = np.asarray(ic, dtype=float)
    return 2.0 * np.log(np.expm1(np.sqrt(ic)))
