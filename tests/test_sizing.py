from pathlib import Path

import numpy as np
import pytest

from sizing import ekv, fit
from sizing.table import TableError, read_table

CASES = Path(__file__).resolve().parent / "cases"
SWEEP = CASES / "sizing_sweep.csv"


@pytest.fixture(scope="module")
def devices():
    return read_table(SWEEP)


@pytest.fixture(scope="module")
def fits(devices):
    return {key: fit.fit_device(device, 27.0) for key, device in devices.items()}


def normalised_gm(device, fitted):
    ids = np.asarray(device["ids"])
    gm = np.asarray(device["gm"])
    return ids, gm / ids * fitted["n"] * ekv.thermal_voltage(27.0)


# fitted table

def test_sweep_table_holds_both_types(devices):
    assert sorted(devices) == [("nmos", 1.0), ("nmos", 4.0), ("pmos", 1.0), ("pmos", 4.0)]


def test_thermal_voltage():
    assert ekv.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


def test_slope_factor_is_plausible(fits):
    for fitted in fits.values():
        assert 1.15 < fitted["n"] < 1.30


def test_gm_id_tends_to_one_in_weak_inversion(devices, fits):
    for key, device in devices.items():
        ids, ratio = normalised_gm(device, fits[key])
        deep = (ids > fit.CURRENT_FLOOR) & (ids < 1e-3 * fits[key]["ispec"])
        assert np.count_nonzero(deep) >= 3, key
        lowest = ratio[deep][:3]
        assert np.all(np.abs(lowest - 1.0) < 0.03), (key, lowest)


def test_gm_id_falls_in_strong_inversion(devices, fits):
    for key, device in devices.items():
        ids, ratio = normalised_gm(device, fits[key])
        strong = ids > 30.0 * fits[key]["ispec"]
        assert np.count_nonzero(strong) >= 3, key
        assert np.all(ratio[strong] < 0.3), key


def test_equation_14_follows_the_sweep(devices, fits):
    for key, device in devices.items():
        fitted = fits[key]
        ids, ratio = normalised_gm(device, fitted)
        ic = ids / fitted["ispec"]
        span = (ic > 0.01) & (ic < 10.0)
        model = ekv.gm_id_norm(ic[span], fitted["lambda_c"])
        assert np.all(np.abs(model / ratio[span] - 1.0) < 0.05), key


def test_nmos_carries_more_current_per_square(fits):
    for length in (1.0, 4.0):
        ratio = fits[("nmos", length)]["ispec_sq"] / fits[("pmos", length)]["ispec_sq"]
        assert 3.0 < ratio < 5.0


def test_fit_does_not_depend_on_row_order(devices, fits):
    key = ("nmos", 1.0)
    reverse = {name: values[::-1] for name, values in devices[key].items()}
    again = fit.fit_device(reverse, 27.0)
    for name in ("n", "ispec", "lambda_c", "cgov_per_width"):
        assert again[name] == pytest.approx(fits[key][name], rel=1e-9)


def test_extrinsic_capacitance(devices, fits):
    intercept, slope, _ = fit.extrinsic_capacitance(devices, fits, "nmos")
    assert 0.6e-15 < intercept < 1.1e-15
    assert 1.0e-15 < slope < 2.5e-15


def test_fit_rejects_a_table_without_weak_inversion(devices):
    device = {name: values[-30:] for name, values in devices[("nmos", 1.0)].items()}
    with pytest.raises(fit.FitError):
        fit.fit_device(device, 27.0)


# optimum of (9a)

@pytest.mark.parametrize("kappa_omega, expected", [(0.03, 0.248), (0.1, 0.618)])
def test_ic_opt_closed_form(kappa_omega, expected):
    assert round(ekv.ic_opt_closed(kappa_omega), 3) == expected


@pytest.mark.parametrize("kappa_omega", [0.001, 0.03, 0.1, 0.3])
def test_ic_opt_numeric_agrees(kappa_omega):
    closed = ekv.ic_opt_closed(kappa_omega)
    assert ekv.ic_opt_numeric(kappa_omega) == pytest.approx(closed, rel=1e-3)


def test_velocity_saturation_lowers_ic_opt():
    assert ekv.ic_opt_numeric(0.1, 0.3) < ekv.ic_opt_numeric(0.1, 0.0)


def test_current_is_lowest_at_ic_opt():
    best = ekv.ic_opt_closed(0.1)
    low, high = ekv.current_norm([best / 2.0, best * 2.0], 0.1)
    assert float(ekv.current_norm(best, 0.1)) < min(low, high)


def test_ic_opt_rejects_no_self_loading():
    with pytest.raises(ValueError):
        ekv.ic_opt_closed(0.0)


# broken tables

def test_missing_table():
    with pytest.raises(TableError, match="does not exist"):
        read_table(CASES / "sizing_missing.csv")


@pytest.mark.parametrize("name, message", [
    ("sizing_truncated.csv", r"sizing_truncated.csv:4: expected 14 fields, found 12"),
    ("sizing_nonnumber.csv", r"sizing_nonnumber.csv:4: column ids is not a number"),
    ("sizing_nocolumn.csv", r"sizing_nocolumn.csv:2: header lacks column\(s\) gm"),
])
def test_garbled_table(name, message):
    with pytest.raises(TableError, match=message):
        read_table(CASES / name)


# IC of the rule

def crossing(kappa_omega, tolerance):
    # (9a) at lambda_c = 0 with s = sqrt(1 + 4 IC) is (s^2 - 1) / (2 (s - 1 - 2a))
    least = float(ekv.current_norm(ekv.ic_opt_closed(kappa_omega), kappa_omega))
    level = (1.0 + tolerance) * least
    root = level + np.sqrt(level ** 2 - 2.0 * level * (1.0 + 2.0 * kappa_omega) + 1.0)
    return (root ** 2 - 1.0) / 4.0, least


def test_ic_within_matches_the_crossing():
    expected, _ = crossing(0.03, 0.10)
    assert ekv.ic_within(0.03, 0.10) == pytest.approx(expected, rel=1e-6)
    assert round(expected, 3) == 0.651


def test_ic_within_is_the_highest_inside_the_window():
    ic = ekv.ic_within(0.03, 0.10)
    _, least = crossing(0.03, 0.10)
    assert float(ekv.current_norm(ic, 0.03)) <= 1.10 * least * (1 + 1e-9)
    assert float(ekv.current_norm(1.01 * ic, 0.03)) > 1.10 * least
    assert ic > 2.0 * ekv.ic_opt_closed(0.03)


def test_pinch_off_norm():
    assert float(ekv.pinch_off_norm(1.0)) == pytest.approx(2.0 * np.log(np.e - 1.0), rel=1e-12)
    assert float(ekv.pinch_off_norm(1e-4)) == pytest.approx(np.log(1e-4), abs=0.02)
