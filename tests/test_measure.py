import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

from measure import (  # noqa: E402
    MeasureError, box_tempco_ppm, choose_code, last_rising_crossing, loop_margins, peak_above, read_point, read_wrdata,
    settling_time, tian_loop_gain,
)
from loopgain import worst_margin  # noqa: E402
from trim import (  # noqa: E402
    NODESET, SECOND_NODESET, SimulationError, TwoStarts, deck_text, missing_blocks, source_levels, spiceinit_text)

LG_NAMES = ["v(amp_out)", "v(vg)", "i(vlg)"]


def wake(name):
    time, vectors = read_wrdata(CASES / name, ["v(vref)"], scale="time")
    return time, vectors["v(vref)"]


def loop_gain(tag):
    runs = []
    for kind in ("v", "i"):
        freq, vectors = read_wrdata(CASES / f"measure_lg_{kind}_{tag}.txt", LG_NAMES, complex_values=True,
                                    scale="frequency")
        runs.append(tuple(vectors[name] for name in LG_NAMES))
    return freq, tian_loop_gain(*runs)


def write_tian(folder, mode, code, freq, gain):
    # a transconductance into real driver and load resistances, so that the break is loaded
    driver, load = 1 / 2e6, 1 / 1e6
    transconductance = gain * (driver + load)
    v_b = driver / (transconductance + driver + load)
    i_node = 1 / (transconductance + driver + load)
    runs = {"v": (v_b - 1, v_b, -load * v_b), "i": (i_node, i_node, -load * i_node)}
    for kind, vectors in runs.items():
        rows = [" frequency " + " ".join(f"{name} {name}" for name in LG_NAMES)]
        for index, f in enumerate(freq):
            values = [f] + [part for vector in vectors for part in (vector[index].real, vector[index].imag)]
            rows.append(" ".join(f"{value:.12e}" for value in values))
        (folder / f"lg_{kind}_{mode}_code{code}.txt").write_text("\n".join(rows) + "\n")


def two_pole(freq, a0, p1, p2):
    return a0 / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))


def two_pole_answer(a0, p1, p2):
    # |T| = 1 is a quadratic in f^2
    x = np.roots([1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2])
    ugf = math.sqrt(max(x.real))
    pm = 180 - math.degrees(math.atan(ugf / p1) + math.atan(ugf / p2))
    return ugf, pm


# reading wrdata

def test_read_final_point():
    assert read_point(CASES / "measure_wake_final.txt", "v(vref)") == pytest.approx(0.6)


def test_read_point_rejects_two_rows():
    with pytest.raises(MeasureError, match="expected one operating point"):
        read_point(CASES / "measure_wake_final_tworows.txt", "v(vref)")


@pytest.mark.parametrize("name, message", [
    ("measure_wake_missing.txt", "not found"),
    ("measure_wake_truncated.txt", "1 columns, expected 2"),
    ("measure_wake_nonnumber.txt", "not a number"),
    ("measure_wake_nan.txt", "not finite"),
    ("measure_wake_noheader.txt", "no header"),
    ("measure_wake_wrongvector.txt", "do not match"),
])
def test_read_garbled_wake_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        wake(name)


def test_read_wrong_scale_fails():
    with pytest.raises(MeasureError, match="scale is 'time'"):
        read_wrdata(CASES / "measure_wake_tau200n.txt", ["v(vref)"], scale="frequency")


def test_read_real_file_as_complex_fails():
    with pytest.raises(MeasureError, match="complex"):
        read_wrdata(CASES / "measure_wake_tau200n.txt", ["v(vref)"], complex_values=True)


def test_read_truncated_complex_row_fails():
    with pytest.raises(MeasureError, match="6 columns, expected 7"):
        read_wrdata(CASES / "measure_lg_v_truncated.txt", LG_NAMES, complex_values=True)


# settling

def test_settling_exponential():
    # 0.6 V (1 - exp(-(t - 1 us) / 200 ns)) reaches 0.5 % at 200 ns ln(200)
    time, values = wake("measure_wake_tau200n.txt")
    result = settling_time(time, values, 0.6, 0.005, 1e-6)
    assert result == pytest.approx(200e-9 * math.log(200), rel=1e-3)


def test_settling_wider_band_is_shorter():
    time, values = wake("measure_wake_tau200n.txt")
    result = settling_time(time, values, 0.6, 0.01, 1e-6)
    assert result == pytest.approx(200e-9 * math.log(100), rel=1e-3)


def test_settling_from_above():
    # ramp to 0.63 V by 1.2 us, then 0.6 V + 30 mV exp(-(t - 1.2 us) / 300 ns)
    time, values = wake("measure_wake_overshoot.txt")
    result = settling_time(time, values, 0.6, 0.005, 1e-6)
    assert result == pytest.approx(0.2e-6 + 300e-9 * math.log(10), rel=1e-3)


@pytest.mark.parametrize("values", [
    [0, 0, 0.63, 0.6, 0.594, 0.6, 0.6],
    [0, 0, 0.594, 0.6, 0.606, 0.6, 0.6],
])
def test_settling_takes_the_last_entry(values):
    # band 597..603 mV, last excursion ends at 2.75 us in both orders
    time = np.array([0, 1.0, 1.5, 2.0, 2.5, 3.0, 5.0]) * 1e-6
    assert settling_time(time, values, 0.6, 0.005, 1e-6) == pytest.approx(1.75e-6, rel=1e-9)


def test_settling_stuck_core_fails():
    time, values = wake("measure_wake_stuck.txt")
    with pytest.raises(MeasureError, match="still outside the band"):
        settling_time(time, values, 0.6, 0.005, 1e-6)


def test_settling_before_enable_fails():
    time, values = wake("measure_wake_before_t0.txt")
    with pytest.raises(MeasureError, match="before t0"):
        settling_time(time, values, 0.6, 0.005, 1e-6)


def test_settling_never_outside_fails():
    time, _ = wake("measure_wake_tau200n.txt")
    with pytest.raises(MeasureError, match="never leaves"):
        settling_time(time, np.full(len(time), 0.6), 0.6, 0.005, 1e-6)


def test_settling_short_record():
    time, values = wake("measure_wake_short.txt")
    assert settling_time(time, values, 0.6, 0.005, 1e-6) == pytest.approx(200e-9 * math.log(200), rel=1e-3)
    with pytest.raises(MeasureError, match="inside the band at the end"):
        settling_time(time, values, 0.6, 0.005, 1e-6, hold=1e-6)


# peak above the final value

def test_peak_of_overshoot():
    # the overshoot case peaks at 0.63 V, 30 mV above 0.6 V
    time, values = wake("measure_wake_overshoot.txt")
    assert peak_above(time, values, 0.6, 1e-6) == pytest.approx(0.030, rel=1e-6)


def test_peak_from_below_is_zero():
    time, values = wake("measure_wake_tau200n.txt")
    assert peak_above(time, values, 0.6, 1e-6) == 0.0


def test_peak_is_above_final_not_below():
    # a dip 50 mV under the final value and a rise 10 mV over it: the peak is the rise
    time = np.array([0, 1, 2, 3, 4]) * 1e-6
    assert peak_above(time, [0, 0.55, 0.61, 0.6, 0.6], 0.6, 1e-6) == pytest.approx(0.010, rel=1e-9)


@pytest.mark.parametrize("values", [
    [0, 0.62, 0.6, 0.65, 0.6],
    [0, 0.65, 0.6, 0.62, 0.6],
])
def test_peak_takes_the_higher_of_two(values):
    time = np.array([0, 1, 2, 3, 4]) * 1e-6
    assert peak_above(time, values, 0.6, 0.5e-6) == pytest.approx(0.050, rel=1e-9)


def test_peak_ignores_the_record_before_t0():
    # a glitch before EN rises is not part of the wake-up
    time = np.array([0, 0.5, 1, 2, 3]) * 1e-6
    assert peak_above(time, [0, 0.9, 0, 0.6, 0.6], 0.6, 1e-6) == 0.0


def test_peak_record_ending_before_t0_fails():
    time = np.array([0, 0.5]) * 1e-6
    with pytest.raises(MeasureError, match="before t0"):
        peak_above(time, [0, 0.1], 0.6, 1e-6)


def test_peak_garbled_input_fails():
    with pytest.raises(MeasureError, match="same length"):
        peak_above([0, 1e-6, 2e-6], [0, 0.6], 0.6, 0.0)
    with pytest.raises(MeasureError, match="not increasing"):
        peak_above([0, 2e-6, 1e-6], [0, 0.6, 0.6], 0.6, 0.0)


# box tempco

def test_tempco_rising_and_falling():
    for name in ("measure_tempco_rising.txt", "measure_tempco_falling.txt"):
        temps, vectors = read_wrdata(CASES / name, ["v(vref)"], scale="temp-sweep")
        assert box_tempco_ppm(temps, vectors["v(vref)"]) == pytest.approx(50, rel=1e-6)


def test_tempco_bow():
    # 0.6 V (1 - 5e-6 (T - 40)^2): top at 40 C, bottom at -20 C
    temps, vectors = read_wrdata(CASES / "measure_tempco_bow.txt", ["v(vref)"], scale="temp-sweep")
    expected = 5e-6 * 60 ** 2 / ((1 - 5e-6 * 13 ** 2) * 120) * 1e6
    assert box_tempco_ppm(temps, vectors["v(vref)"]) == pytest.approx(expected, rel=1e-6)


def test_tempco_order_does_not_matter():
    temps, vectors = read_wrdata(CASES / "measure_tempco_bow.txt", ["v(vref)"], scale="temp-sweep")
    values = vectors["v(vref)"]
    assert box_tempco_ppm(temps[::-1], values[::-1]) == pytest.approx(box_tempco_ppm(temps, values))


def test_tempco_garbled_input_fails():
    with pytest.raises(MeasureError, match="not finite"):
        box_tempco_ppm([-20, 27, 100], [0.6, math.nan, 0.6])
    with pytest.raises(MeasureError, match="twice"):
        box_tempco_ppm([-20, 27, 27], [0.6, 0.6, 0.601])


def test_tempco_without_reference_point_fails():
    temps, vectors = read_wrdata(CASES / "measure_tempco_no27.txt", ["v(vref)"], scale="temp-sweep")
    with pytest.raises(MeasureError, match="reference temperature"):
        box_tempco_ppm(temps, vectors["v(vref)"])


# trim code

def test_trim_best_code_above_target():
    codes, vectors = read_wrdata(CASES / "measure_trim_above.txt", ["v(vref)"], scale="code")
    assert choose_code(codes, vectors["v(vref)"], 0.6) == 17


def test_trim_best_code_below_target():
    codes, vectors = read_wrdata(CASES / "measure_trim_below.txt", ["v(vref)"], scale="code")
    assert choose_code(codes, vectors["v(vref)"], 0.6) == 16


def test_trim_order_of_table_does_not_matter():
    codes, vectors = read_wrdata(CASES / "measure_trim_above.txt", ["v(vref)"], scale="code")
    assert choose_code(codes[::-1], vectors["v(vref)"][::-1], 0.6) == 17


def test_trim_tie_takes_lower_code():
    assert choose_code([5, 4], [0.601, 0.599], 0.6) == 4
    assert choose_code([4, 5], [0.599, 0.601], 0.6) == 4


def test_trim_garbled_table_fails():
    with pytest.raises(MeasureError, match="not finite"):
        choose_code([0, 1], [0.6, math.nan], 0.6)
    with pytest.raises(MeasureError, match="twice"):
        choose_code([3, 3], [0.6, 0.601], 0.6)
    with pytest.raises(MeasureError, match="same length"):
        choose_code([], [], 0.6)


def test_trim_pins_msb_first():
    levels = dict(source_levels(1.2, 16, True))
    assert [levels[f"vt{bit}"] for bit in (4, 3, 2, 1, 0)] == [1.2, 0, 0, 0, 0]
    levels = dict(source_levels(1.08, 1, False))
    assert [levels[f"vt{bit}"] for bit in (4, 3, 2, 1, 0)] == [0, 0, 0, 0, 1.08]
    assert levels["vfast"] == 0 and levels["ven"] == 1.08


def test_trim_deck_has_the_enabled_nodeset_and_every_block(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt hawref_core VDD VSS VG VA VB VC VREF\n.ends hawref_core\n")
    blocks = missing_blocks(netlist, ROOT)
    assert [path.name for path in blocks] == [
        "hawref_trim.spice", "hawref_amp.spice", "hawref_bias.spice", "hawref_startup.spice"]
    deck = deck_text(tmp_path / "header.spice", netlist, blocks, ROOT / "cells" / "hawref.spice")
    assert deck.splitlines()[0] == "hawref trim search and tempco"
    assert NODESET in deck.splitlines()
    assert "v(xdut.vg)={vdd-0.51}" in NODESET


class FakeSession:
    """Ops from a table of levels by code; codes in `fails` stop as a solver failure would."""

    def __init__(self, offset=0.0, fails=()):
        self.offset = offset
        self.fails = set(fails)
        self.calls = []
        self.closed = False

    def vref(self, supply, temp, code, fast):
        self.calls.append(code)
        if code in self.fails:
            raise SimulationError(f"code {code}: timestep too small")
        return 0.59 + 0.001 * code + self.offset

    def temperature_sweep(self, supply, code, fast):
        if code in self.fails:
            raise SimulationError(f"sweep at code {code}: timestep too small")
        return np.array([-20.0, 100.0]), np.array([0.6, 0.6 + self.offset])

    def close(self):
        self.closed = True


def test_trim_second_start_takes_a_failed_op():
    first, second = FakeSession(fails=[12]), FakeSession()
    opened = []
    solver = TwoStarts(first, lambda: opened.append(1) or second)
    values = [solver.vref(1.2, 27, code, True) for code in (11, 12, 13)]
    assert values == pytest.approx([0.601, 0.602, 0.603], abs=1e-12)
    assert opened == [1] and second.calls == [12]
    assert solver.retried == ["op at 1.2 V, 27 C, code 12, fast"]
    solver.check_draw()
    assert second.calls == [12, 11]
    solver.close()
    assert first.closed and second.closed


def test_trim_second_start_takes_a_failed_sweep():
    solver = TwoStarts(FakeSession(fails=[5]), lambda: FakeSession())
    solver.vref(1.2, 27, 4, True)
    temps, values = solver.temperature_sweep(1.32, 5, False)
    assert list(temps) == [-20.0, 100.0]
    assert solver.retried == ["temperature sweep at 1.32 V, code 5, lp"]
    solver.check_draw()


def test_trim_second_start_on_another_draw_fails():
    for offset in (1e-5, -1e-5):
        solver = TwoStarts(FakeSession(fails=[12]), lambda: FakeSession(offset=offset))
        solver.vref(1.2, 27, 11, True)
        solver.vref(1.2, 27, 12, True)
        with pytest.raises(SimulationError, match="drew apart"):
            solver.check_draw()


def test_trim_second_start_with_nothing_to_compare_fails():
    solver = TwoStarts(FakeSession(fails=[0]), lambda: FakeSession())
    solver.vref(1.2, 27, 0, True)
    with pytest.raises(SimulationError, match="no op to compare"):
        solver.check_draw()


def test_trim_both_starts_failing_fails():
    solver = TwoStarts(FakeSession(fails=[12]), lambda: FakeSession(fails=[12]))
    with pytest.raises(SimulationError, match="code 12: timestep too small; from the second start: code 12"):
        solver.vref(1.2, 27, 12, True)


def test_trim_second_start_unused_when_the_first_solves():
    def never():
        raise AssertionError("second start opened")
    solver = TwoStarts(FakeSession(), never)
    solver.vref(1.2, 27, 3, True)
    solver.check_draw()
    assert solver.retried == []


def test_trim_second_deck_names_more_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    deck = deck_text(tmp_path / "h.spice", netlist, [], ROOT / "cells" / "hawref.spice", SECOND_NODESET)
    assert SECOND_NODESET in deck.splitlines() and NODESET not in deck.splitlines()
    assert SECOND_NODESET.startswith(NODESET) and "v(xdut.xstart.ba)={vdd}" in SECOND_NODESET


def test_trim_spiceinit(tmp_path):
    kit = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* comment\nosdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    lines = spiceinit_text(tmp_path).splitlines()
    assert lines == ["set num_threads=1", f"osdi  '{tmp_path}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'"]
    (kit / ".spiceinit").write_text("* no models\n")
    with pytest.raises(SimulationError, match="no osdi lines"):
        spiceinit_text(tmp_path)


# loop gain

def test_loop_gain_two_pole():
    # T = 1000 / ((1 + jf/1 kHz)(1 + jf/3 MHz)), with a loaded break
    freq, gain = loop_gain("twopole")
    s = 2j * np.pi * freq
    exact = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 3e6)))
    assert np.max(np.abs(gain / exact - 1)) < 1e-6

    ugf, pm = two_pole_answer(1000, 1e3, 3e6)
    margins = loop_margins(freq, gain)
    assert margins["ugf_hz"] == pytest.approx(ugf, rel=0.01)
    assert margins["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert margins["dc_gain_db"] == pytest.approx(60, abs=0.01)


def test_loop_gain_from_ngspice():
    # a known loop simulated through the same probe, see measure_lg_ngspice.sp
    freq, gain = loop_gain("ngspice")
    resistance = 2e6 / 3
    p1 = 1 / (2 * np.pi * resistance * 11e-12)
    p2 = 1 / (2 * np.pi * 10e-9)
    assert np.max(np.abs(gain / two_pole(freq, 1e-3 * resistance, p1, p2) - 1)) < 1e-4

    ugf, pm = two_pole_answer(1e-3 * resistance, p1, p2)
    margins = loop_margins(freq, gain)
    assert margins["ugf_hz"] == pytest.approx(ugf, rel=0.01)
    assert margins["pm_deg"] == pytest.approx(pm, abs=0.5)


def test_loop_gain_single_run_is_not_enough():
    freq, vectors = read_wrdata(CASES / "measure_lg_v_twopole.txt", LG_NAMES, complex_values=True)
    tv = -vectors["v(amp_out)"] / vectors["v(vg)"]
    _, gain = loop_gain("twopole")
    assert np.max(np.abs(tv / gain - 1)) > 0.05


@pytest.mark.parametrize("tag, message", [
    ("lowgain", "0 unity-gain crossings"),
    ("peaking", "3 unity-gain crossings"),
    ("positive", "not a negative-feedback loop"),
    ("rising", "rises through unity"),
])
def test_loop_gain_undecided_fails(tag, message):
    freq, gain = loop_gain(tag)
    with pytest.raises(MeasureError, match=message):
        loop_margins(freq, gain)


def test_loop_gain_swapped_runs_fail():
    runs = []
    for kind in ("i", "v"):
        _, vectors = read_wrdata(CASES / f"measure_lg_{kind}_twopole.txt", LG_NAMES, complex_values=True)
        runs.append(tuple(vectors[name] for name in LG_NAMES))
    with pytest.raises(MeasureError, match="does not inject 1 V"):
        tian_loop_gain(*runs)


# post scripts

def run_script(script, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCHES / script), *arguments], env=environment,
                          capture_output=True, text=True)


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def test_settle_script(tmp_path):
    shutil.copy(CASES / "measure_wake_final.txt", tmp_path / "final.txt")
    shutil.copy(CASES / "measure_wake_tau200n.txt", tmp_path / "wake.txt")
    result = run_script("settle.py", tmp_path, "--t0", "1e-6", "--tol", "0.005")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["t_wake_us"] == pytest.approx(0.2 * math.log(200), rel=1e-3)
    assert figures(result.stdout)["peak_over_mv"] == 0.0


def test_settle_script_overshoot(tmp_path):
    shutil.copy(CASES / "measure_wake_final.txt", tmp_path / "final.txt")
    shutil.copy(CASES / "measure_wake_overshoot.txt", tmp_path / "wake.txt")
    result = run_script("settle.py", tmp_path, "--t0", "1e-6", "--tol", "0.005")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["peak_over_mv"] == pytest.approx(30.0, abs=0.01)


def test_settle_script_stuck_prints_nothing(tmp_path):
    shutil.copy(CASES / "measure_wake_final.txt", tmp_path / "final.txt")
    shutil.copy(CASES / "measure_wake_stuck.txt", tmp_path / "wake.txt")
    result = run_script("settle.py", tmp_path, "--t0", "1e-6")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "still outside the band" in result.stderr


def test_settle_script_stuck_operating_point_fails(tmp_path):
    (tmp_path / "final.txt").write_text(" vdd v(vref)\n 1.2 0.27\n")
    shutil.copy(CASES / "measure_wake_stuck.txt", tmp_path / "wake.txt")
    result = run_script("settle.py", tmp_path, "--t0", "1e-6")
    assert result.returncode != 0 and result.stdout == ""
    assert "taken as stuck" in result.stderr


def test_settle_script_missing_final(tmp_path):
    shutil.copy(CASES / "measure_wake_tau200n.txt", tmp_path / "wake.txt")
    result = run_script("settle.py", tmp_path, "--t0", "1e-6")
    assert result.returncode != 0 and result.stdout == ""
    assert "final.txt: file not found" in result.stderr


# wake-up after a power-down: EN high, low from 0.5 us for the off-time, then high
# again with a 2 ns edge. VREF falls while EN is low and settles with 200 ns
# after the rise

def write_reenable(folder, off, en_column=True):
    rise = 0.502e-6 + off
    time = np.unique(np.concatenate([np.linspace(0, rise + 4e-6, 4001), [0.5e-6, 0.502e-6, rise, rise + 2e-9]]))
    en = np.interp(time, [0, 0.5e-6, 0.502e-6, rise, rise + 2e-9, 1], [1.2, 1.2, 0, 0, 1.2, 1.2])
    vref = np.where(time < 0.5e-6, 0.6, 0.0)
    after = time >= rise
    vref[after] = 0.6 * (1 - np.exp(-(time[after] - rise) / 200e-9))
    names = "v(vref) v(en_src)" if en_column else "v(vref)"
    rows = [f" time {names}"]
    for index, t in enumerate(time):
        values = [t, vref[index]] + ([en[index]] if en_column else [])
        rows.append(" ".join(f"{value:.12e}" for value in values))
    (folder / "wake.txt").write_text("\n".join(rows) + "\n")
    shutil.copy(CASES / "measure_wake_final.txt", folder / "final.txt")
    return rise


def test_rising_crossing_takes_the_last_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    assert last_rising_crossing(time, [0, 1, 0, 0, 1, 1], 0.25) == pytest.approx(3.25)
    assert last_rising_crossing(time, [0, 0, 1, 0, 0, 1], 0.25) == pytest.approx(4.25)


def test_rising_crossing_ignores_falling_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert last_rising_crossing(time, [0, 1, 1, 0], 0.5) == pytest.approx(0.5)


def test_rising_crossing_without_rise_fails():
    with pytest.raises(MeasureError, match="never rises"):
        last_rising_crossing([0.0, 1.0, 2.0], [1, 1, 0], 0.5)
    with pytest.raises(MeasureError, match="same length"):
        last_rising_crossing([0.0, 1.0], [0.0], 0.5)


@pytest.mark.parametrize("off", [20e-9, 10e-6])
def test_settle_script_edge_from_the_wake_file(tmp_path, off):
    write_reenable(tmp_path, off)
    result = run_script("settle.py", tmp_path, "--t0-edge", "v(en_src)", "--tol", "0.005")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["t_wake_us"] == pytest.approx(0.2 * math.log(200), abs=2e-4)


def test_settle_script_edge_missing_vector_fails(tmp_path):
    write_reenable(tmp_path, 1e-6, en_column=False)
    result = run_script("settle.py", tmp_path, "--t0-edge", "v(en_src)")
    assert result.returncode != 0 and result.stdout == ""
    assert "do not match" in result.stderr


def test_settle_script_needs_one_start(tmp_path):
    write_reenable(tmp_path, 1e-6)
    assert run_script("settle.py", tmp_path).returncode != 0
    both = run_script("settle.py", tmp_path, "--t0", "1e-6", "--t0-edge", "v(en_src)")
    assert both.returncode != 0 and both.stdout == ""


def test_worst_margin_both_orders():
    low, high = {"pm_deg": 48.0}, {"pm_deg": 63.0}
    assert worst_margin({0: low, 16: high, 31: high}) == (0, 48.0)
    assert worst_margin({0: high, 16: high, 31: low}) == (31, 48.0)
    with pytest.raises(MeasureError):
        worst_margin({})


def write_codes(folder, second_poles):
    freq = np.logspace(0, 9, 181)
    for mode in ("fast", "lp"):
        for code, p2 in second_poles.items():
            write_tian(folder, mode, code, freq, two_pole(freq, 1000, 1e3, p2))


@pytest.mark.parametrize("worst", [0, 31])
def test_loopgain_script(tmp_path, worst):
    poles = {0: 3e6, 16: 3e6, 31: 3e6}
    poles[worst] = 1.5e6
    write_codes(tmp_path, poles)
    result = run_script("loopgain.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    nominal_ugf, nominal_pm = two_pole_answer(1000, 1e3, 3e6)
    _, worst_pm = two_pole_answer(1000, 1e3, 1.5e6)
    assert worst_pm < nominal_pm - 10
    for mode in ("fast", "lp"):
        assert printed[f"pm_{mode}_deg"] == pytest.approx(worst_pm, abs=0.5)
        assert printed[f"pm_{mode}_code{worst}_deg"] == pytest.approx(worst_pm, abs=0.5)
        assert printed[f"pm_{mode}_code16_deg"] == pytest.approx(nominal_pm, abs=0.5)
        assert printed[f"ugf_{mode}_mhz"] == pytest.approx(nominal_ugf / 1e6, rel=0.01)
        assert printed[f"dc_gain_{mode}_db"] == pytest.approx(60, abs=0.01)


def test_loopgain_script_missing_run_fails(tmp_path):
    write_codes(tmp_path, {0: 3e6, 16: 3e6, 31: 3e6})
    (tmp_path / "lg_i_lp_code31.txt").unlink()
    result = run_script("loopgain.py", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "lp mode, code 31" in result.stderr and "not found" in result.stderr


def test_loopgain_script_undecided_code_fails(tmp_path):
    write_codes(tmp_path, {0: 3e6, 16: 3e6, 31: 3e6})
    for kind in ("v", "i"):
        shutil.copy(CASES / f"measure_lg_{kind}_peaking.txt", tmp_path / f"lg_{kind}_fast_code16.txt")
    result = run_script("loopgain.py", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "fast mode, code 16" in result.stderr and "unity-gain crossings" in result.stderr
