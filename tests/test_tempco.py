import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tempco"
sys.path.insert(0, str(ROOT / "benches"))

from tempco_budget import BudgetError, core_with_offsets, line_slope, trimmed_slope  # noqa: E402
from tempco_record import RecordError, read_values, report, summary  # noqa: E402


# trimmed slope

def test_line_slope_known():
    temps = np.arange(-20, 101, 5)
    assert line_slope(temps, 0.6 + 12e-6 * (temps - 27)) == pytest.approx(12e-6, rel=1e-9)
    assert line_slope(temps, 0.6 - 12e-6 * (temps - 27)) == pytest.approx(-12e-6, rel=1e-9)


def test_line_slope_short_or_not_finite():
    with pytest.raises(BudgetError):
        line_slope([27, 30], [0.6, 0.6])
    with pytest.raises(BudgetError):
        line_slope([0, 27, 50], [0.6, float("nan"), 0.6])


def test_trimmed_slope_known():
    # one code: +2.4 mV and +8 uV/K. the offset moves the level +4.8 mV and
    # the slope -10 uV/K, so two codes down leave -10 - (-16) = +6 uV/K
    base, code = (0.600, 1e-6), (0.6024, 9e-6)
    offset = (0.6048, -9e-6)
    assert trimmed_slope(base, code, offset) == pytest.approx(-10e-6 - 2 * 8e-6, abs=1e-12)


def test_trimmed_slope_sign_of_level():
    base, code = (0.600, 0.0), (0.6024, 8e-6)
    assert trimmed_slope(base, code, (0.5976, 0.0)) == pytest.approx(8e-6)
    assert trimmed_slope(base, code, (0.6024, 0.0)) == pytest.approx(-8e-6)


def test_trimmed_slope_needs_a_step():
    with pytest.raises(BudgetError):
        trimmed_slope((0.6, 0.0), (0.6, 1e-6), (0.601, 0.0))


def test_core_offsets_move_only_mp2_and_mp3():
    text = (ROOT / "cells" / "hawref_core.spice").read_text()
    moved = core_with_offsets(text)
    assert "XMP1a VA VG VDD" in moved
    assert "XMP2a VB vg_mp2 VDD" in moved
    assert "XMP3a VREF vg_mp3 VDD" in moved
    assert moved.index("vos_mp2 vg_mp2 VG") < moved.lower().index(".ends")


def test_core_without_mirror_fails():
    with pytest.raises(BudgetError):
        core_with_offsets((CASES / "core_no_mirror.spice").read_text())


# tempco record

def test_summary_known():
    figures = summary([10, 20, 30, 40], stretch=30)
    assert figures["count"] == 4
    assert figures["mean"] == pytest.approx(25)
    assert figures["sigma"] == pytest.approx(12.9099, rel=1e-4)
    assert figures["mean_3sigma"] == pytest.approx(25 + 3 * 12.9099, rel=1e-4)
    assert figures["worst"] == 40
    assert figures["within"] == 3


def test_summary_either_order():
    assert summary([45, 15], 30) == summary([15, 45], 30)
    assert summary([45, 15], 30)["worst"] == 45


def test_summary_needs_two():
    with pytest.raises(RecordError):
        summary([12.0], 30)


def test_read_values_known():
    table = read_values(CASES / "values_known.csv")
    assert table[("tempco_fast", "fast_hot temp=27.0 vdd=1.08")] == {1: 10, 2: 20, 3: 30, 4: 40}
    assert table[("tempco_lp", "fast_hot temp=27.0 vdd=1.08")] == {1: 45, 2: 15}
    text = report(table, 30)
    assert "| fast_hot temp=27.0 vdd=1.08 | fast | 4 | 25.0 | 12.9 | 63.7 | 40.0 | 3 of 4 |" in text
    assert "| fast_hot temp=27.0 vdd=1.08 | low power | 2 | 30.0 | 21.2 | 93.6 | 45.0 | 1 of 2 |" in text


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_nosample.csv", "values_twice.csv",
                                  "values_norow.csv", "missing.csv"])
def test_read_values_bad(name):
    with pytest.raises(RecordError):
        read_values(CASES / name)


def test_record_command(tmp_path):
    out = tmp_path / "tempco.md"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "tempco_record.py"), "--values",
                             str(CASES / "values_known.csv"), "--out", str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "3 of 4" in out.read_text()
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "tempco_record.py"), "--values",
                             str(CASES / "values_garbled.csv"), "--out", str(tmp_path / "bad.md")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "bad.md").exists()
