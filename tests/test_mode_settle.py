import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

from measure import MeasureError, window  # noqa: E402
from mode_settle import change_figures  # noqa: E402

FINAL_FAST = 0.600
FINAL_LP = 0.599
T1, T2, STOP = 5e-6, 45e-6, 60e-6
TIMING = ["--t1", str(T1), "--t2", str(T2), "--stop", str(STOP)]


def record(lp_step, lp_tau, fast_step, fast_tau, stop=STOP, step=10e-9):
    # fast final until t1, then a step of lp_step from the low-power final decaying with lp_tau,
    # and the same at t2 towards the fast final
    index = np.arange(round(stop / step) + 1)
    time = index * step
    values = np.full(len(time), FINAL_FAST)
    low = (index > round(T1 / step)) & (index <= round(T2 / step))
    values[low] = FINAL_LP + lp_step * np.exp(-(time[low] - T1) / lp_tau)
    high = index > round(T2 / step)
    values[high] = FINAL_FAST + fast_step * np.exp(-(time[high] - T2) / fast_tau)
    return time, values


def write_run(folder, time, values, fast=FINAL_FAST, lp=FINAL_LP):
    (folder / "final_fast.txt").write_text(f" vdd_src v(vref)\n 1.2 {fast:.12e}\n")
    (folder / "final_lp.txt").write_text(f" vdd_src v(vref)\n 1.2 {lp:.12e}\n")
    rows = [" time v(vref)"] + [f" {t:.12e} {v:.12e}" for t, v in zip(time, values)]
    (folder / "mode.txt").write_text("\n".join(rows) + "\n")


def run_script(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCHES / "mode_settle.py"), *TIMING, *arguments],
                          env=environment, capture_output=True, text=True)


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


# known answer

def test_step_and_exponential_return(tmp_path):
    # a 30 mV sag that returns with 4 us, a 20 mV peak that returns with 0.5 us, each first
    # seen one 10 ns sample after its change
    write_run(tmp_path, *record(-0.030, 4e-6, 0.020, 0.5e-6))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["dist_lp_mv"] == pytest.approx(30 * math.exp(-0.01 / 4), rel=1e-4)
    assert printed["dist_fast_mv"] == pytest.approx(20 * math.exp(-0.01 / 0.5), rel=1e-4)
    assert printed["t_back_lp_us"] == pytest.approx(4 * math.log(0.030 / (0.005 * FINAL_LP)), rel=1e-3)
    assert printed["t_back_fast_us"] == pytest.approx(0.5 * math.log(0.020 / (0.005 * FINAL_FAST)), rel=1e-3)


def test_each_change_against_its_own_final(tmp_path):
    # 1 mV between the finals, so a record judged against the wrong one is off by 1 mV
    write_run(tmp_path, *record(-0.030, 4e-6, 0.020, 0.5e-6), lp=FINAL_LP + 0.001)
    printed = figures(run_script(tmp_path).stdout)
    assert printed["dist_lp_mv"] == pytest.approx(30 * math.exp(-0.01 / 4) + 1, rel=1e-4)
    assert printed["dist_fast_mv"] == pytest.approx(20 * math.exp(-0.01 / 0.5), rel=1e-4)


@pytest.mark.parametrize("first, second", [(-0.012, 0.018), (0.018, -0.012), (-0.018, 0.012), (0.012, -0.018)])
def test_largest_excursion_in_both_orders(first, second):
    # a swing of the first sign, then one of the other, back to final by 6 us
    time = np.array([0, 1, 2, 3, 4, 6, 20]) * 1e-6
    values = 0.6 + np.array([0, first, 0, second, 0, 0, 0])
    distance, back = change_figures(time, values, 0.6, 0, 20e-6, 0.005, 1e-6)
    assert distance == pytest.approx(0.018, rel=1e-9)
    expected = 3 + (abs(second) - 0.003) / abs(second)
    assert back == pytest.approx(expected * 1e-6, rel=1e-9)


def test_change_inside_the_band_returns_at_once():
    time = np.linspace(0, 20e-6, 201)
    values = 0.6 + 0.002 * np.sin(time / 2e-6)
    distance, back = change_figures(time, values, 0.6, 0, 20e-6, 0.005, 1e-6)
    assert distance == pytest.approx(0.002, rel=1e-3)
    assert back == 0.0


def test_window_takes_only_its_samples():
    time = np.arange(11) * 1e-6
    values = np.arange(11.0)
    part_time, part_values = window(time, values, 3e-6, 7e-6)
    assert list(part_values) == [3, 4, 5, 6, 7]
    assert part_time[0] == 3e-6 and part_time[-1] == 7e-6


# failures

def test_window_outside_the_record_fails():
    time = np.arange(11) * 1e-6
    with pytest.raises(MeasureError, match="does not cover"):
        window(time, np.zeros(11), 3e-6, 12e-6)
    with pytest.raises(MeasureError, match="not before"):
        window(time, np.zeros(11), 7e-6, 3e-6)


def test_slow_return_prints_nothing(tmp_path):
    # 30 us to come back leaves the low-power window outside the band at t2
    write_run(tmp_path, *record(-0.030, 30e-6, 0.020, 0.5e-6))
    result = run_script(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "change to lp" in result.stderr and "still outside the band" in result.stderr


def test_short_hold_at_the_end_fails(tmp_path):
    # the fast window is back at 14.3 us, 0.7 us before its end
    write_run(tmp_path, *record(-0.030, 4e-6, 0.030, 6.2e-6))
    result = run_script(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "change to fast" in result.stderr and "inside the band at the end" in result.stderr


def test_truncated_record_fails(tmp_path):
    write_run(tmp_path, *record(-0.030, 4e-6, 0.020, 0.5e-6, stop=50e-6))
    result = run_script(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "does not cover" in result.stderr


def test_changes_out_of_order_fail(tmp_path):
    write_run(tmp_path, *record(-0.030, 4e-6, 0.020, 0.5e-6))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(BENCHES / "mode_settle.py"), "--t1", str(T2), "--t2", str(T1),
                             "--stop", str(STOP)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
    assert "in that order" in result.stderr


def test_stuck_final_fails(tmp_path):
    write_run(tmp_path, *record(-0.030, 4e-6, 0.020, 0.5e-6), lp=0.27)
    result = run_script(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "lp final value" in result.stderr and "taken as stuck" in result.stderr


@pytest.mark.parametrize("name", ["final_fast.txt", "final_lp.txt", "mode.txt"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path, *record(-0.030, 4e-6, 0.020, 0.5e-6))
    (tmp_path / name).unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert f"{name}: file not found" in result.stderr


@pytest.mark.parametrize("line, message", [
    (" 2.0e-05 0.59x\n", "not a number"),
    (" 2.0e-05\n", "1 columns, expected 2"),
    (" 2.0e-05 nan\n", "not finite"),
])
def test_garbled_record_fails(tmp_path, line, message):
    write_run(tmp_path, *record(-0.030, 4e-6, 0.020, 0.5e-6))
    with open(tmp_path / "mode.txt", "a") as handle:
        handle.write(line)
    result = run_script(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr


def test_wrong_vector_fails(tmp_path):
    write_run(tmp_path, *record(-0.030, 4e-6, 0.020, 0.5e-6))
    text = (tmp_path / "mode.txt").read_text().replace("v(vref)", "v(vg)", 1)
    (tmp_path / "mode.txt").write_text(text)
    result = run_script(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "do not match" in result.stderr
