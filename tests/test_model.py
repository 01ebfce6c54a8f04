import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

from measure import MeasureError, read_point, read_wrdata, settling_time  # noqa: E402
from model import block_lines, check_ports, model_card, wake_deck  # noqa: E402
from model_fit import (  # noqa: E402
    closed_loop_bandwidth, half_point, level_split, open_loop_supply_gain, output_network, slew_delay,
    supply_coefficient, supply_coupling, trim_fit, wake_error_pct,
)
from model_records import ladder, model_session, psrr_at, read_parameters, read_row, trim_record  # noqa: E402
from trim import SimulationError, set_pins  # noqa: E402

TOP = ROOT / "cells" / "hawref.spice"
WAKE_ENABLE = "dc {vdd} pwl(0 0 1u 0 1.002u {vdd})"
SOURCE = ROOT / "model" / "hawref.va"
BOLTZMANN_OVER_Q = 8.617333e-5


# level

def bandgap_sweep(vbe_share=0.57, ptat_share=4.27):
    temps = np.concatenate([np.arange(-20, 101, 5), [27.0]])
    va = 0.70 - 1.9e-3 * (temps - 27) - 1e-6 * (temps - 27) ** 2
    delta = BOLTZMANN_OVER_Q * math.log(8) * (temps + 273.15)
    return temps, vbe_share * va + ptat_share * delta, va, va - delta


def test_level_split_known_bandgap():
    temps, vref, va, vc = bandgap_sweep()
    result = level_split(temps, vref, va, vc, 27.0)
    assert result["ptat_coefficient"] == pytest.approx(4.27 * BOLTZMANN_OVER_Q * math.log(8), rel=1e-6)
    assert result["ctat_coefficient"] == pytest.approx(0.57 * -1.9e-3, rel=1e-6)
    assert result["curvature"] == pytest.approx(0.57 * -1e-6, rel=1e-6)
    assert result["vref_nominal"] == pytest.approx(0.57 * 0.70 + 4.27 * BOLTZMANN_OVER_Q * math.log(8) * 300.15)
    assert result["residual"] < 1e-9


def test_level_split_order_does_not_matter():
    temps, vref, va, vc = bandgap_sweep()
    order = np.argsort(-temps)
    forward = level_split(temps, vref, va, vc, 27.0)
    backward = level_split(temps[order], vref[order], va[order], vc[order], 27.0)
    assert backward == pytest.approx(forward)


def test_level_split_swapped_nodes_fail():
    temps, vref, va, vc = bandgap_sweep()
    with pytest.raises(MeasureError, match="not a bandgap sum"):
        level_split(temps, vref, vc, va, 27.0)


@pytest.mark.parametrize("change, message", [
    (lambda temps, vref: (temps[:-1], vref[:-1]), "same length"),
    (lambda temps, vref: (np.where(temps == 27, 30, temps), vref), "appears twice"),
    (lambda temps, vref: (temps, np.where(temps == 50, np.nan, vref)), "not finite"),
])
def test_level_split_garbled_input_fails(change, message):
    temps, vref, va, vc = bandgap_sweep()
    temps, vref = change(temps, vref)
    with pytest.raises(MeasureError, match=message):
        level_split(temps, vref, va, vc, 27.0)


def test_level_split_without_the_nominal_point_fails():
    temps, vref, va, vc = bandgap_sweep()
    keep = temps != 27
    with pytest.raises(MeasureError, match="no point at 27 C"):
        level_split(temps[keep], vref[keep], va[keep], vc[keep], 27.0)


# trim and supply

def test_trim_fit_known_ladder():
    codes = np.array([0, 8, 16, 24, 31])
    values = 0.6 + 3e-3 * (codes - 16) + 2e-6 * (codes - 16) ** 2
    step, bow, residual = trim_fit(codes, values, 16)
    assert step == pytest.approx(3e-3, rel=1e-9)
    assert bow == pytest.approx(2e-6, rel=1e-6)
    assert residual < 1e-12
    assert trim_fit(codes[::-1], values[::-1], 16) == pytest.approx((step, bow, residual), abs=1e-12)


def test_trim_fit_residual_of_a_bent_ladder():
    codes = np.array([0, 8, 16, 24, 31])
    values = 0.6 + 3e-3 * (codes - 16) + np.array([0, 0, 0, 1e-3, 0])
    assert trim_fit(codes, values, 16)[2] > 0.5e-3


def test_trim_fit_falling_ladder_fails():
    codes = np.array([0, 16, 31])
    with pytest.raises(MeasureError, match="falls with the code"):
        trim_fit(codes, 0.6 - 3e-3 * (codes - 16), 16)


@pytest.mark.parametrize("codes, message", [
    ([0, 8, 24, 31], "code 16 was not measured"),
    ([0, 16, 16, 31], "appears twice"),
    ([0, 16], "3 or more"),
])
def test_trim_fit_garbled_codes_fail(codes, message):
    with pytest.raises(MeasureError, match=message):
        trim_fit(codes, 0.6 + 3e-3 * (np.array(codes) - 16), 16)


def test_supply_coefficient_sign_and_order():
    supplies = np.array([1.08, 1.2, 1.32])
    values = 0.6 - 1.5e-3 * (supplies - 1.2)
    assert supply_coefficient(supplies, values) == pytest.approx(-1.5e-3, rel=1e-9)
    assert supply_coefficient(supplies[::-1], values[::-1]) == pytest.approx(-1.5e-3, rel=1e-9)


def test_supply_coefficient_garbled_input_fails():
    with pytest.raises(MeasureError, match="all equal"):
        supply_coefficient([1.2, 1.2], [0.6, 0.601])
    with pytest.raises(MeasureError, match="not finite"):
        supply_coefficient([1.08, 1.32], [0.6, math.inf])


# loop and output

FREQ = np.logspace(1, 8, 701)


def test_closed_loop_bandwidth_single_pole():
    # T = 1000 / (1 + jf/1 kHz) closes to a pole at 1001 kHz
    gain = 1000 / (1 + 1j * FREQ / 1e3)
    assert closed_loop_bandwidth(FREQ, gain) == pytest.approx(1.001e6, rel=1e-3)


def test_closed_loop_bandwidth_peaking_loop():
    # an integrator through 1 MHz with a pole at 2 MHz closes to
    # 1/(1 + s/wu + s^2/(2 wu^2)), which is 3 dB down at sqrt(2) MHz
    gain = 1e6 / (1j * FREQ * (1 + 1j * FREQ / 2e6))
    assert closed_loop_bandwidth(FREQ, gain) == pytest.approx(math.sqrt(2) * 1e6, rel=1e-3)


def test_closed_loop_bandwidth_fails_without_gain_or_fall():
    with pytest.raises(MeasureError, match="ten or more"):
        closed_loop_bandwidth(FREQ, 5 / (1 + 1j * FREQ / 1e3))
    short = FREQ[FREQ < 1e5]
    with pytest.raises(MeasureError, match="no 3 dB fall"):
        closed_loop_bandwidth(short, 1000 / (1 + 1j * short / 1e3))
    with pytest.raises(MeasureError, match="increasing"):
        closed_loop_bandwidth(FREQ[::-1], 1000 / (1 + 1j * FREQ[::-1] / 1e3))


def parallel_rc(freq, resistance, capacitance):
    return 1 / (1 / resistance + 2j * math.pi * np.asarray(freq) * capacitance)


def test_output_network_known_rc():
    freq = [1e3, 10e6]
    resistance, capacitance = output_network(freq, parallel_rc(freq, 39e3, 5.15e-12), 5e-12)
    assert resistance == pytest.approx(39e3, rel=1e-9)
    assert capacitance == pytest.approx(0.15e-12, rel=1e-6)


def test_output_network_garbled_input_fails():
    freq = [1e3, 10e6]
    with pytest.raises(MeasureError, match="beside the 5 pF load"):
        output_network(freq, parallel_rc(freq, 39e3, 4e-12), 5e-12)
    with pytest.raises(MeasureError, match="increasing"):
        output_network(freq[::-1], parallel_rc(freq[::-1], 39e3, 5.15e-12), 5e-12)
    with pytest.raises(MeasureError, match="zero or not finite"):
        output_network(freq, [0, 1], 5e-12)


# start-up delay

def test_half_point_interpolates():
    vsg = np.arange(0, 0.71, 0.05)
    vref = np.maximum(0, vsg - 0.3) * 2
    assert half_point(vsg, vref, 0.6) == pytest.approx(0.45, rel=1e-9)


def test_half_point_fails_outside_the_sweep():
    vsg = np.arange(0, 0.71, 0.05)
    with pytest.raises(MeasureError, match="does not rise through"):
        half_point(vsg, 0.1 * vsg, 0.6)
    with pytest.raises(MeasureError, match="does not rise through"):
        half_point(vsg, 0.5 + vsg, 0.6)
    with pytest.raises(MeasureError, match="not increasing"):
        half_point(vsg[::-1], vsg, 0.6)


def test_slew_delay_known_charge():
    # 10 pF over 0.5 V is 5 pC, and 25 uA moves it in 200 ns
    assert slew_delay([0, 0.25, 0.5], [10e-12] * 3, 25e-6) == pytest.approx(200e-9, rel=1e-12)
    assert slew_delay([0, 0.25, 0.5], [5e-12, 10e-12, 15e-12], 25e-6) == pytest.approx(200e-9, rel=1e-12)
    assert slew_delay([0, 0.25, 0.5], [15e-12, 10e-12, 5e-12], 50e-6) == pytest.approx(100e-9, rel=1e-12)


@pytest.mark.parametrize("points, capacitances, sink, message", [
    ([0.1, 0.25, 0.5], [10e-12] * 3, 25e-6, "start at VG = VDD"),
    ([0, 0.25, 0.5], [10e-12, -1e-12, 10e-12], 25e-6, "not positive"),
    ([0, 0.25, 0.5], [10e-12] * 3, 0.0, "sink current"),
    ([0, 0.25, 0.5], [10e-12] * 2, 25e-6, "same length"),
])
def test_slew_delay_garbled_input_fails(points, capacitances, sink, message):
    with pytest.raises(MeasureError, match=message):
        slew_delay(points, capacitances, sink)


# supply path

def closed_supply(loop_gain, coefficient, gain):
    return (coefficient * loop_gain + gain) / (1 + loop_gain)


LOOP_GAIN = np.array([2000 * np.exp(-1j * math.radians(75)), 77 * np.exp(-1j * math.radians(92))])


@pytest.mark.parametrize("gain", [-0.085, 0.085])
def test_open_loop_supply_gain_both_signs(gain):
    transfer = closed_supply(LOOP_GAIN, -1.46e-3, gain)
    result, coefficient, misfit = open_loop_supply_gain(LOOP_GAIN, transfer)
    assert result == pytest.approx(gain, rel=1e-9)
    assert coefficient == pytest.approx(-1.46e-3, rel=1e-6)
    assert misfit < 1e-9


def test_open_loop_supply_gain_misfit_of_a_complex_path():
    transfer = closed_supply(LOOP_GAIN, -1.46e-3, -0.085 + 0.05j)
    assert open_loop_supply_gain(LOOP_GAIN, transfer)[2] > 0.3


def test_open_loop_supply_gain_garbled_input_fails():
    with pytest.raises(MeasureError, match="under ten"):
        open_loop_supply_gain([2000, 5.0], closed_supply(np.array([2000, 5.0]), -1.46e-3, -0.085))
    with pytest.raises(MeasureError, match="two or more"):
        open_loop_supply_gain(LOOP_GAIN[:1], closed_supply(LOOP_GAIN[:1], -1.46e-3, -0.085))
    with pytest.raises(MeasureError, match="not finite"):
        open_loop_supply_gain(LOOP_GAIN, [complex("nan"), 0.01])


def model_supply(freq, coefficient, gain, crossover, resistance, capacitance, load, coupling):
    s = 2j * math.pi * np.asarray(freq)
    beyond = s / (s + 2 * math.pi * crossover)
    return (((coefficient * (1 - beyond) + gain * beyond) / resistance + s * coupling)
            / (1 / resistance + s * (capacitance + load)))


def test_supply_coupling_known_capacitance():
    transfer = model_supply(10e6, -1.46e-3, -0.085, 0.76e6, 39e3, 0.15e-12, 5e-12, 0.1e-12)
    coupling = supply_coupling(10e6, transfer, -1.46e-3, -0.085, 0.76e6, 39e3, 0.15e-12, 5e-12)
    assert coupling == pytest.approx(0.1e-12, rel=1e-9)


def test_supply_coupling_fails_beyond_the_pin():
    transfer = model_supply(10e6, -1.46e-3, -0.085, 0.76e6, 39e3, 0.15e-12, 5e-12, 0.3e-12)
    with pytest.raises(MeasureError, match="fF in all"):
        supply_coupling(10e6, transfer, -1.46e-3, -0.085, 0.76e6, 39e3, 0.15e-12, 5e-12)
    transfer = model_supply(10e6, -1.46e-3, -0.085, 0.76e6, 39e3, 0.15e-12, 5e-12, -0.1e-12)
    with pytest.raises(MeasureError, match="fF in all"):
        supply_coupling(10e6, transfer, -1.46e-3, -0.085, 0.76e6, 39e3, 0.15e-12, 5e-12)


# comparison

def test_wake_error_both_orders():
    assert wake_error_pct(1.2, 1.0) == pytest.approx(20.0)
    assert wake_error_pct(1.0, 1.2) == pytest.approx(100 / 6)


@pytest.mark.parametrize("model, transistors", [(1.0, 0.0), (math.nan, 1.0), (1.0, -1.4)])
def test_wake_error_garbled_input_fails(model, transistors):
    with pytest.raises(MeasureError):
        wake_error_pct(model, transistors)


# decks

def test_model_pins_are_the_top_levels():
    assert [port.upper() for port in check_ports(TOP, SOURCE)] == [
        "VDD", "VSS", "EN", "FAST", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "VREF"]


def test_model_with_other_pins_fails(tmp_path):
    source = tmp_path / "hawref.va"
    source.write_text(SOURCE.read_text().replace("TRIM4, TRIM3", "TRIM3, TRIM4", 1))
    with pytest.raises(SimulationError, match="not the top level's"):
        check_ports(TOP, source)


def test_block_lines_break_the_loop_at_the_amplifier():
    lines = block_lines(TOP, "amp_out")
    amplifier = [line for line in lines if line.endswith("hawref_amp")]
    assert len(amplifier) == 1 and " amp_out " in amplifier[0] and " vg " not in amplifier[0]
    assert all(" vg " in line for line in lines if line.split()[-1] in ("hawref_core", "hawref_bias"))
    assert all(line.split()[1:3] == ["vdd", "0"] for line in lines)
    assert any(line.split()[-6:-1] == ["t4", "t3", "t2", "t1", "t0"] for line in lines)


def test_block_lines_need_an_amplifier(tmp_path):
    top = tmp_path / "hawref.spice"
    top.write_text("\n".join(line for line in TOP.read_text().splitlines() if "hawref_amp" not in line))
    with pytest.raises(SimulationError, match="no hawref_amp"):
        block_lines(top, "amp_out")


def test_wake_deck_drive():
    deck = wake_deck("title", ["a.spice"])
    assert "ven en_drive 0 dc {vdd} pwl(0 0 1e-06 0 1.002e-06 {vdd})" in deck.splitlines()
    assert "ren en_drive en 1k" in deck.splitlines() and "cload vref 0 5e-12" in deck.splitlines()


# records

def test_read_parameters():
    parameters = read_parameters(CASES / "params_tt.txt")
    assert parameters["code_nominal"] == 16 and parameters["trim_step"] == pytest.approx(2.9974388e-3)


@pytest.mark.parametrize("name, message", [
    ("params_garbled.txt", ":2: not 'name = number'"),
    ("params_nan.txt", ":2: not 'name = number'"),
    ("params_missing.txt", "not found"),
])
def test_read_parameters_garbled_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        read_parameters(CASES / name)


@pytest.mark.parametrize("big", [0, 30])
def test_ladder_largest_step_either_end(big):
    steps = np.full(31, 3e-3)
    steps[big] = 4e-3
    values = np.concatenate([[0.55], 0.55 + np.cumsum(steps)])
    result = ladder(range(32), values)
    assert result["largest_step"] == pytest.approx(4e-3) and result["largest_from"] == big
    assert result["least_step"] == pytest.approx(3e-3) and result["monotonic"]
    assert result["mean_step"] == pytest.approx((30 * 3e-3 + 4e-3) / 31)


def test_ladder_that_falls_once_is_not_monotonic():
    values = 0.55 + 3e-3 * np.arange(32)
    values[20] -= 4e-3
    assert not ladder(range(32), values)["monotonic"]


def test_ladder_garbled_input_fails():
    with pytest.raises(MeasureError, match="follow one another"):
        ladder([0, 2, 3], [0.5, 0.51, 0.52])
    with pytest.raises(MeasureError, match="same length"):
        ladder([0], [0.5])


def test_psrr_at_interpolates_in_log_frequency():
    freq = [1e4, 1e6]
    assert psrr_at(freq, [-60.0, -20.0], 1e5) == pytest.approx(40.0)
    with pytest.raises(MeasureError, match="outside"):
        psrr_at(freq, [-60.0, -20.0], 1e7)


def test_read_row():
    assert read_row(CASES / "values_psrr.csv", "psrr_fast_stretch") == (pytest.approx(38.98701), "tt")
    with pytest.raises(MeasureError, match="2 values"):
        read_row(CASES / "values_psrr_tworows.csv", "psrr_fast_stretch")
    with pytest.raises(MeasureError, match="0 values"):
        read_row(CASES / "values_psrr.csv", "psrr_lp")


# the model itself, compiled and run

PARAMETERS = {
    "vref_nominal": 0.6, "ptat_coefficient": 0.8e-3, "ctat_coefficient": -0.75e-3, "curvature": -1e-7,
    "trim_step": 3e-3, "trim_bow": 1e-6, "supply_coefficient": -2e-3, "mode_shift": -1e-3,
    "delay_fast": 200e-9, "delay_lp": 400e-9, "loop_tau_fast": 100e-9, "loop_tau_lp": 1e-6,
    "crossover_fast": 0.76e6, "crossover_lp": 0.12e6, "output_resistance": 40e3, "output_capacitance": 0.0,
    "supply_gain_open": -0.085, "supply_capacitance": 0.0,
}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if not shutil.which("openvaf") or not shutil.which("ngspice"):
        pytest.fail("openvaf and ngspice are needed to run the model")
    path = tmp_path_factory.mktemp("osdi") / "hawref.osdi"
    subprocess.run(["openvaf", str(SOURCE), "-o", str(path)], check=True, capture_output=True)
    return path


@pytest.fixture
def session(tmp_path, osdi, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    session = model_session(tmp_path / "model", PARAMETERS, TOP, SOURCE, osdi)
    yield session
    session.close()


def model_op(session, temp=27, supply=1.2, code=16, fast=True):
    name = f"op_{temp}_{supply}_{code}_{fast}.txt"
    commands = set_pins(supply, code, fast) + [f"option temp = {temp}", "op", f"wrdata {name} v(vref)"]
    return read_point(session.analysis(commands, name, name), "v(vref)")


def test_model_level_trim_supply_and_mode(session):
    assert model_op(session) == pytest.approx(0.6, abs=1e-7)
    assert model_op(session, code=17) - model_op(session) == pytest.approx(3e-3 + 1e-6, rel=1e-4)
    assert model_op(session, code=0) == pytest.approx(0.6 - 16 * 3e-3 + 256e-6, abs=1e-7)
    assert model_op(session, supply=1.32) - model_op(session) == pytest.approx(-2e-3 * 0.12, rel=1e-3)
    assert model_op(session, fast=False) - model_op(session) == pytest.approx(-1e-3, rel=1e-4)


def test_model_slope_and_trim_over_temperature(session):
    # the trim moves the PTAT part, so a code's step grows as T / T_nominal
    hot = model_op(session, temp=100)
    assert hot == pytest.approx(0.6 + 0.05e-3 * 73 - 1e-7 * 73 ** 2, abs=1e-7)
    step = model_op(session, temp=100, code=17) - hot
    assert step == pytest.approx((3e-3 + 1e-6) * 373.15 / 300.15, rel=1e-4)


def test_model_disabled_is_zero(session):
    commands = set_pins(1.2, 16, True) + ["alter ven dc = 0", "op", "wrdata off.txt v(vref)"]
    assert abs(read_point(session.analysis(commands, "off.txt", "off"), "v(vref)")) < 1e-9


def test_model_supply_coefficient_at_low_frequency(session):
    commands = set_pins(1.2, 16, True) + ["alter vsupply ac = 1", "ac lin 1 10 10", "wrdata low.txt v(vref)"]
    _, vectors = read_wrdata(session.analysis(commands, "low.txt", "low"), ["v(vref)"], complex_values=True)
    assert vectors["v(vref)"][0].real == pytest.approx(-2e-3, rel=1e-3)


def test_trim_record_of_a_known_model(session, tmp_path):
    summary = trim_record(session, tmp_path, "known")
    assert summary["mean_step"] == pytest.approx(3e-3 - 1e-6, rel=1e-4)
    assert summary["largest_step"] == pytest.approx(3e-3 + 29e-6, rel=1e-4) and summary["largest_from"] == 30
    assert summary["largest_any"] == pytest.approx((3e-3 + 29e-6) * 373.15 / 300.15, rel=1e-4)
    assert summary["largest_any_temp"] == 100 and summary["monotonic_all"]
    temps = np.arange(-20, 101)
    values = 0.6 + 0.05e-3 * (temps - 27) - 1e-7 * (temps - 27) ** 2
    expected = (values.max() - values.min()) / (0.6 * 120) * 1e6
    assert summary["tempco16"] == pytest.approx(expected, rel=1e-3)
    assert (tmp_path / "trim_known.csv").read_text().splitlines()[0].startswith("code,-20C_mV,-19C_mV")


def cascade_settling(first, second, tol):
    time = np.linspace(0, 10 * (first + second), 200001)
    error = (first * np.exp(-time / first) - second * np.exp(-time / second)) / (first - second)
    return time[np.nonzero(error > tol)[0][-1] + 1]


def test_model_wake_is_delay_then_two_lags(tmp_path, osdi, monkeypatch):
    # delay 200 ns, then the loop's 100 ns and the output's 40 kOhm into 5 pF
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    session = model_session(tmp_path / "model", PARAMETERS, TOP, SOURCE, osdi, enable=WAKE_ENABLE)
    try:
        final = read_point(session.analysis(["op", "wrdata final.txt v(vref)"], "final.txt", "final"), "v(vref)")
        path = session.analysis(["tran 2n 4u", "wrdata wake.txt v(vref)"], "wake.txt", "wake")
        time, vectors = read_wrdata(path, ["v(vref)"], scale="time")
    finally:
        session.close()
    wake = settling_time(time, vectors["v(vref)"], final, 0.005, 1e-6, 0.5e-6)
    assert final == pytest.approx(0.6, abs=1e-7)
    assert wake == pytest.approx(200e-9 + cascade_settling(100e-9, 200e-9, 0.005), rel=0.01)


def test_model_supply_transfer_gives_its_coupling_back(tmp_path, osdi, monkeypatch):
    parameters = dict(PARAMETERS, output_capacitance=0.05e-12, supply_capacitance=0.1e-12)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    session = model_session(tmp_path / "model", parameters, TOP, SOURCE, osdi)
    try:
        commands = set_pins(1.2, 16, True) + ["alter vsupply ac = 1", "ac lin 1 10meg 10meg", "wrdata h.txt v(vref)"]
        _, vectors = read_wrdata(session.analysis(commands, "h.txt", "h"), ["v(vref)"], complex_values=True)
    finally:
        session.close()
    coupling = supply_coupling(10e6, vectors["v(vref)"][0], -2e-3, -0.085, 0.76e6, 40e3, 0.15e-12, 5e-12)
    assert coupling == pytest.approx(0.1e-12, rel=1e-3)


def test_model_supply_transfer_follows_its_equation(session):
    # no coupling and no pin capacitance, 40 kOhm into the 5 pF load
    commands = set_pins(1.2, 16, True) + ["alter vsupply ac = 1", "ac dec 1 10k 10meg", "wrdata t.txt v(vref)"]
    freq, vectors = read_wrdata(session.analysis(commands, "t.txt", "t"), ["v(vref)"], complex_values=True)
    expected = model_supply(freq, -2e-3, -0.085, 0.76e6, 40e3, 0.0, 5e-12, 0.0)
    assert np.max(np.abs(vectors["v(vref)"] / expected - 1)) < 2e-3


def test_model_card_names_every_parameter():
    card = model_card(check_ports(TOP, SOURCE), PARAMETERS)
    assert card.splitlines()[0].startswith(".model hawref_model hawref vref_nominal=0.6 ")
    assert "delay_fast=2e-07" in card and ".subckt hawref VDD VSS EN FAST" in card


# the bench's own failures

def test_model_bench_without_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCHES / "model.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 2 and result.stdout == ""
    assert "environment incomplete" in result.stderr


def test_model_bench_that_cannot_simulate_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27",
                       SPICE_USERINIT_DIR=str(tmp_path))
    (tmp_path / "header.spice").write_text("* no device models\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([sys.executable, str(BENCHES / "model.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.startswith("model: ")


def test_model_bench_with_missing_netlist_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
    (tmp_path / "header.spice").write_text("* header\n")
    result = subprocess.run([sys.executable, str(BENCHES / "model.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 2 and result.stdout == ""
    assert "cells.spice not found" in result.stderr
