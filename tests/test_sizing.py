from pathlib import Path

import numpy as np
import pytest

from sizing import amplifier, ekv, fit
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


# phase margin at the loop's worst point

R_TAP = 70e3
C_TAP = 1e-12
POLE_HZ = 1.0 / (2.0 * np.pi * R_TAP * C_TAP)
NO_SOURCE = (0.0, 1.0, 0.0, np.inf)


@pytest.mark.parametrize("frequency, expected", [
    (POLE_HZ, 45.0), (POLE_HZ / np.sqrt(3.0), 30.0), (POLE_HZ * np.sqrt(3.0), 60.0)])
def test_input_lag_of_one_pole(frequency, expected):
    lag = amplifier.input_lag(frequency, (1.0, R_TAP, C_TAP, np.inf), NO_SOURCE)
    assert lag == pytest.approx(expected, abs=0.01)


def test_mirror_pole_is_in_hertz():
    lag = amplifier.input_lag(2e6, (1.0, 0.0, 0.0, 2e6), NO_SOURCE)
    assert lag == pytest.approx(45.0, abs=0.01)


def test_equal_time_constants_lag_as_one():
    lag = amplifier.input_lag(POLE_HZ, (2.0, R_TAP, C_TAP, np.inf), (1.0, R_TAP, C_TAP, np.inf))
    assert lag == pytest.approx(45.0, abs=0.01)


def test_slower_va_takes_lag_off_the_difference():
    # 2 / (1 + j) - 1 / (1 + 2j) = 0.8 - 0.6j
    lag = amplifier.input_lag(POLE_HZ, (2.0, R_TAP, C_TAP, np.inf),
                              (1.0, R_TAP, 2.0 * C_TAP, np.inf))
    assert lag == pytest.approx(np.degrees(np.arctan(0.75)), abs=0.01)


def test_slower_tap_adds_lag_to_the_difference():
    # 2 / (1 + 2j) - 1 / (1 + j) = -0.1 - 0.3j
    lag = amplifier.input_lag(POLE_HZ, (2.0, R_TAP, 2.0 * C_TAP, np.inf),
                              (1.0, R_TAP, C_TAP, np.inf))
    assert lag == pytest.approx(180.0 - np.degrees(np.arctan(3.0)), abs=0.01)


@pytest.mark.parametrize("tap, va", [
    (None, NO_SOURCE),
    ((1.0, R_TAP, C_TAP, np.inf), None),
    ((1.0, R_TAP, C_TAP), NO_SOURCE),
    ((1.0, "70k", C_TAP, np.inf), NO_SOURCE),
    ((1.0, np.nan, C_TAP, np.inf), NO_SOURCE),
    ((1.0, -R_TAP, C_TAP, np.inf), NO_SOURCE),
    ((1.0, R_TAP, C_TAP, 0.0), NO_SOURCE),
    ((1.0, R_TAP, C_TAP, np.inf), (1.0, R_TAP, C_TAP, np.inf)),
    ((0.5, R_TAP, C_TAP, np.inf), (1.0, R_TAP, C_TAP, np.inf)),
])
def test_input_lag_rejects_a_bad_source(tap, va):
    with pytest.raises(amplifier.SizingError):
        amplifier.input_lag(POLE_HZ, tap, va)


def test_input_lag_rejects_a_bad_frequency():
    for frequency in (-1.0, np.nan, None):
        with pytest.raises(amplifier.SizingError):
            amplifier.input_lag(frequency, (1.0, R_TAP, C_TAP, np.inf), NO_SOURCE)


def poles(fold, output):
    return {"fl (fold gm)": {"ratio": fold}, "fr (pcascode gm)": {"ratio": output}}


def test_phase_margin_adds_the_lags(monkeypatch):
    monkeypatch.setattr(amplifier, "TAP_SOURCE", (1.0, R_TAP, 0.0, np.inf))
    monkeypatch.setattr(amplifier, "VA_SOURCE", NO_SOURCE)
    monkeypatch.setattr(amplifier, "INM_CAP", 0.0)
    monkeypatch.setattr(amplifier, "UNITY_GAIN_RISE", 2.0)
    phase = amplifier.Amplifier.phase(POLE_HZ / 2.0, C_TAP, poles(1.0, 1.0))
    assert phase["unity"] == pytest.approx(POLE_HZ)
    assert phase["lags"]["input"] == pytest.approx(45.0, abs=0.01)
    # the fold node is a mirror input, a pole with a zero at twice its frequency
    assert phase["lags"]["fold"] == pytest.approx(45.0 - np.degrees(np.arctan(0.5)), abs=0.01)
    assert phase["lags"]["output"] == pytest.approx(45.0, abs=0.01)
    assert phase["margin"] == pytest.approx(np.degrees(np.arctan(0.5)) - 45.0, abs=0.01)


def candidate(margins):
    modes = {}
    for (mode, _), margin in zip(amplifier.MODES, margins):
        modes[mode] = {"current": 1e-7, "offset": 0.1e-3, "phase": {"margin": margin},
                       "poles": poles(20.0, 20.0)}
    return {"figures": {"modes": modes, "input_cap": 0.1e-12}}


@pytest.mark.parametrize("margins", [(50.0, 60.0), (60.0, 50.0)])
def test_failures_take_the_lower_margin(margins):
    reasons = amplifier.Amplifier.failures(candidate(margins))
    assert reasons == ["the phase margin would be 50.0 degrees at the worst point"]


def test_failures_pass_both_margins_at_the_limit():
    limit = amplifier.PHASE_MARGIN_MIN
    assert amplifier.Amplifier.failures(candidate((limit, limit + 20.0))) == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_closest_miss_prefers_the_phase_margin_alone(order):
    offset = ["the offset sigma would be 0.700 mV"]
    phase = ["the phase margin would be 53.0 degrees at the worst point"]
    tries = [(candidate((70.0, 80.0)), offset, (2.0, 1.0, 1.0)),
             (candidate((53.0, 80.0)), phase, (2.0, 1.0, 4.0))]
    misses = {}
    for index in order:
        tried, reasons, lengths = tries[index]
        tried["ic"] = 0.1
        amplifier.closer(misses, tried, reasons, lengths)
    assert misses[2.0]["lengths"] == (2.0, 1.0, 4.0)


def test_instance_lines_carry_the_junctions():
    row = {"name": "input", "type": "nmos", "w_um": 48.0, "l_um": 3.5, "ng": 4}
    assert amplifier.instance_lines([row]) == [
        "XMIP fl INP tail VSS sg13_lv_nmos w=48u l=3.5u ng=4 as=12.72p ad=9.12p ps=74.12u "
        "pd=49.52u",
        "XMIM fr INM tail VSS sg13_lv_nmos w=48u l=3.5u ng=4 as=12.72p ad=9.12p ps=74.12u "
        "pd=49.52u"]
