import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import compression  # noqa: E402
from waves import MeasureError  # noqa: E402

Q1 = 2800.0


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "cf.txt").write_text(f"cf_q1_hz = {Q1}\n")
    return tmp_path


def tone_run(path, peak, gain_db, third=0.0, drift_db=0.0, stop=4e-3 + 8 / Q1):
    steps = (0.7 + 0.6 * np.random.default_rng(5).random(int(2 * stop * Q1 * 60))) / (Q1 * 60)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop], stop)
    phase = 2 * np.pi * Q1 * time
    source = peak * np.sin(phase)
    gain = 10 ** ((gain_db + drift_db * time / stop) / 20)
    output = gain * peak * (np.sin(phase) + third * np.sin(3 * phase))
    data = np.column_stack([time, source, output])
    np.savetxt(path, data, header="time i(vin) i(vout)", comments="", fmt="%.12e")


@pytest.mark.parametrize("small_db, large_db", [(1.3, -9.7), (-9.7, 1.3)])
def test_compression_is_small_less_large(folder, small_db, large_db):
    tone_run(folder / "compression_2na.txt", 2e-9, small_db)
    tone_run(folder / "compression_200na.txt", 200e-9, large_db, third=0.04)
    found = compression.figures()
    assert found["compression_db"] == pytest.approx(small_db - large_db, abs=0.01)
    assert found["gain_2na_db"] == pytest.approx(small_db, abs=0.01)
    assert found["thd_q1_pct"] == pytest.approx(4.0, abs=0.01)


def test_wrong_input_level_fails(folder):
    tone_run(folder / "compression_2na.txt", 20e-9, 1.0)
    tone_run(folder / "compression_200na.txt", 200e-9, 0.0)
    with pytest.raises(MeasureError, match="compression_2na has"):
        compression.figures()


def test_drifting_gain_fails(folder):
    tone_run(folder / "compression_2na.txt", 2e-9, 1.0)
    tone_run(folder / "compression_200na.txt", 200e-9, 0.0, drift_db=3.0)
    with pytest.raises(MeasureError, match="not settled"):
        compression.figures()


def test_missing_run_and_frequency_fail(folder):
    tone_run(folder / "compression_2na.txt", 2e-9, 1.0)
    with pytest.raises(MeasureError, match="compression_200na.txt is missing"):
        compression.figures()
    tone_run(folder / "compression_200na.txt", 200e-9, 0.0)
    (folder / "cf.txt").write_text(f"cf_qmax_hz = {Q1}\n")
    with pytest.raises(MeasureError, match="cf_q1_hz"):
        compression.figures()
