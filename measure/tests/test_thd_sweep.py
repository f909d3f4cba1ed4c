import csv
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import thd_sweep  # noqa: E402
from waves import MeasureError  # noqa: E402

Q1, QMAX = 2800.0, 3400.0


def tone_file(path, frequency, peak, gain_db, third=0.0, second=0.0, stop=18 / 2800.0):
    steps = (0.7 + 0.6 * np.random.default_rng(7).random(int(2 * stop * frequency * 80))) / (frequency * 80)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop], stop)
    phase = 2 * np.pi * frequency * time
    source = peak * np.sin(phase)
    output = 10 ** (gain_db / 20) * peak * (np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase))
    np.savetxt(path, np.column_stack([time, source, output]), header="time i(vin) i(vout)", comments="", fmt="%.12e")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for case, frequency, key in [("q1", Q1, "cf_q1_hz"), ("qmax", QMAX, "cf_qmax_hz")]:
        (tmp_path / case).mkdir()
        (tmp_path / case / "cf.txt").write_text(f"cf_qmax_hz = {QMAX}\ncf_q1_hz = {Q1}\n")
    return tmp_path


def fill(folder, shares):
    """Every level of both cases, with a second harmonic of shares[case][level] and a gain falling 10 dB a level."""
    for case, frequency in [("q1", Q1), ("qmax", QMAX)]:
        for number, (_, peak) in enumerate(thd_sweep.LEVELS, start=1):
            tone_file(folder / case / f"level{number}.txt", frequency, peak, 40 - 10 * number, second=shares[case][number - 1])


def test_sweep_reads_every_level_and_writes_the_table(folder):
    shares = {"q1": [0.01, 0.02, 0.03, 0.04, 0.2], "qmax": [0.005, 0.01, 0.06, 0.07, 0.1]}
    fill(folder, shares)
    found = thd_sweep.figures()
    assert found["thd_q1_100pa_pct"] == pytest.approx(1.0, abs=0.003)
    assert found["thd_qmax_200na_peak_pct"] == pytest.approx(7.0, abs=0.003)
    assert found["thd_200na_peak_pct"] == pytest.approx(7.0, abs=0.003)
    assert found["thd_1ua_pct"] == pytest.approx(20.0, abs=0.01)
    assert found["gain_q1_3na_db"] == pytest.approx(20.0, abs=0.01)
    rows = thd_sweep.read_csv(folder / "thd.csv")
    assert len(rows) == 10
    first = rows[0]
    assert first["case"] == "q1" and first["peak_a"] == pytest.approx(141.42e-12, rel=1e-5)
    assert first["level_a"] == pytest.approx(100e-12, rel=1e-4)
    assert first["gain_db"] == pytest.approx(30.0, abs=0.01)


def test_sweep_fails_on_a_level_the_deck_did_not_give(folder):
    fill(folder, {"q1": [0.01] * 5, "qmax": [0.01] * 5})
    tone_file(folder / "qmax" / "level3.txt", QMAX, 2 * 141.42e-9, 10.0)
    with pytest.raises(MeasureError, match="qmax/level3.txt has"):
        thd_sweep.sweep()


def test_sweep_fails_on_a_missing_level(folder):
    fill(folder, {"q1": [0.01] * 5, "qmax": [0.01] * 5})
    (folder / "q1" / "level5.txt").unlink()
    with pytest.raises(MeasureError, match="level5.txt is missing"):
        thd_sweep.sweep()


@pytest.mark.parametrize("order", [("q1", "qmax"), ("qmax", "q1")])
def test_worst_by_level_keeps_the_larger_case(order):
    rows = [{"level_a": 1e-9, "case": order[0], "thd_pct": 2.0, "gain_db": 10.0},
            {"level_a": 1e-9, "case": order[1], "thd_pct": 3.0, "gain_db": 11.0},
            {"level_a": 1e-10, "case": order[0], "thd_pct": 1.0, "gain_db": 30.0}]
    assert thd_sweep.worst_by_level(rows) == [(1e-10, 1.0, 30.0), (1e-9, 3.0, 11.0)]


def test_level_at_thd_interpolates_in_log_level():
    level, reached = thd_sweep.level_at_thd([1e-10, 1e-8, 1e-6], [1.0, 3.0, 7.0], 5.0)
    assert reached and level == pytest.approx(1e-7, rel=1e-9)


def test_level_at_thd_takes_the_first_crossing():
    level, reached = thd_sweep.level_at_thd([1e-10, 1e-9, 1e-8, 1e-7], [1.0, 9.0, 4.0, 12.0], 5.0)
    assert reached and level == pytest.approx(10 ** -9.5, rel=1e-9)


def test_level_at_thd_never_reached_gives_the_top():
    assert thd_sweep.level_at_thd([1e-10, 1e-9], [1.0, 2.0], 5.0) == (1e-9, False)


@pytest.mark.parametrize("levels, thds", [([1e-9, 1e-10], [1.0, 7.0]), ([1e-9], [1.0]), ([1e-10, 1e-9], [6.0, 7.0])])
def test_level_at_thd_refuses_bad_input(levels, thds):
    with pytest.raises(MeasureError):
        thd_sweep.level_at_thd(levels, thds, 5.0)


def test_dynamic_range():
    assert thd_sweep.dynamic_range_db(100e-9, 10e-12) == pytest.approx(80.0)
    with pytest.raises(MeasureError):
        thd_sweep.dynamic_range_db(100e-9, 0.0)


def write_rows(path, rows):
    with open(path, "w", newline="") as stream:
        csv.writer(stream).writerows(rows)


@pytest.mark.parametrize("rows, message", [
    ([["level_a", "peak_a", "case", "thd_pct"], ["1e-10", "1.4e-10", "q1", "1"]], "header"),
    ([thd_sweep.COLUMNS, ["1e-10", "1.4e-10", "q1", "1"]], "4 fields"),
    ([thd_sweep.COLUMNS, ["1e-10", "1.4e-10", "q1", "one", "3"]], "not a number"),
    ([thd_sweep.COLUMNS, ["1e-10", "1.4e-10", "q2", "1", "3"]], "case"),
    ([thd_sweep.COLUMNS, ["nan", "1.4e-10", "q1", "1", "3"]], "nan"),
    ([thd_sweep.COLUMNS], "no data rows"),
])
def test_read_csv_refuses_a_garbled_table(tmp_path, rows, message):
    write_rows(tmp_path / "thd.csv", rows)
    with pytest.raises(MeasureError, match=message):
        thd_sweep.read_csv(tmp_path / "thd.csv")


def test_read_csv_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        thd_sweep.read_csv(tmp_path / "thd.csv")
