import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

MEASURE = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(MEASURE))

import testmode  # noqa: E402
from waves import MeasureError  # noqa: E402

F0 = 3000.0


def ozgf(frequency, quality):
    s, w0 = 2j * np.pi * np.asarray(frequency), 2 * np.pi * F0
    return w0 ** 7 * (s + w0 / 10) / (s ** 2 + s * w0 / quality + w0 ** 2) ** 4


def sweep(path, response, start=100.0, stop=20e3):
    frequency = np.logspace(np.log10(start), np.log10(stop), int(200 * np.log10(stop / start)) + 1)
    source = np.ones_like(frequency, dtype=complex)
    output = response(frequency)
    data = np.column_stack([frequency, source.real, source.imag, output.real, output.imag])
    np.savetxt(path, data, header="frequency i(vin) i(vin) i(vout) i(vout)", comments="", fmt="%.12e")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_ozgf_q10_at_both_settings(folder):
    sweep(folder / "testmode_q1.txt", lambda f: ozgf(f, 1.0))
    sweep(folder / "testmode_qmax.txt", lambda f: ozgf(f, 5.0))
    found = testmode.figures()
    # an OZGF with Q=5 in every section has Q10 5.6, and with Q=1 0.92
    assert found["q10_qmax"] == pytest.approx(5.6, abs=0.06)
    assert found["q10_q1"] == pytest.approx(0.92, abs=0.015)
    assert found["cf_qmax_khz"] == pytest.approx(F0 / 1e3, rel=0.01)
    dense = np.linspace(0.8 * F0, 1.2 * F0, 100001)
    assert found["peak_qmax_db"] == pytest.approx(20 * np.log10(abs(ozgf(dense, 5.0)).max()), abs=0.05)


def test_q10_follows_the_file_not_the_setting(folder):
    # the Q=1 response in the maximum-Q file must give the smaller Q10 there
    sweep(folder / "testmode_q1.txt", lambda f: ozgf(f, 5.0))
    sweep(folder / "testmode_qmax.txt", lambda f: ozgf(f, 1.0))
    found = testmode.figures()
    assert found["q10_qmax"] == pytest.approx(0.92, abs=0.015)
    assert found["q10_q1"] == pytest.approx(5.6, abs=0.06)


def test_missing_low_edge_is_a_failure(folder):
    # a sweep from 2 kHz never falls 10 dB under the Q=1 peak on its low side
    sweep(folder / "testmode_q1.txt", lambda f: ozgf(f, 1.0), start=2e3)
    sweep(folder / "testmode_qmax.txt", lambda f: ozgf(f, 5.0))
    with pytest.raises(MeasureError, match="low side"):
        testmode.figures()
    done = subprocess.run([sys.executable, str(MEASURE / "testmode.py")], cwd=folder, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "q10" not in done.stdout and "cf_q1_khz" not in done.stdout


def test_missing_file_is_a_failure(folder):
    sweep(folder / "testmode_q1.txt", lambda f: ozgf(f, 1.0))
    with pytest.raises(MeasureError, match="testmode_qmax.txt is missing"):
        testmode.figures()
