import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

MEASURE = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(MEASURE))

import agc_gain  # noqa: E402
from waves import MeasureError  # noqa: E402

QMAX = 3430.0


def quiet_run(folder, gain_db):
    stop = 25e-3 + 8 / QMAX
    time = np.linspace(0, stop, 20001)
    source = 70.711e-12 * np.sin(2 * np.pi * QMAX * time)
    data = np.column_stack([time, source, 10 ** (gain_db / 20) * source])
    np.savetxt(folder / "gain_50pa.txt", data, header="time i(vin) i(vout)", comments="", fmt="%.12e")
    (folder / "cf.txt").write_text(f"cf_qmax_hz = {QMAX}\n")


def run(folder, *arguments):
    return subprocess.run([sys.executable, str(MEASURE / "agc_gain.py"), *arguments], cwd=folder, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_quiet_run_alone(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    quiet_run(tmp_path, 44.1)
    assert agc_gain.quiet_figures() == {"gain_50pa_db": pytest.approx(44.1, abs=1e-3)}
    done = run(tmp_path, "50pa")
    assert done.returncode == 0 and done.stdout.strip() == "gain_50pa_db = 44.1"


def test_full_reading_needs_every_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    quiet_run(tmp_path, 44.1)
    with pytest.raises(MeasureError, match="gain_100pa.txt is missing"):
        agc_gain.figures(agc_gain.gains())
    assert run(tmp_path).returncode != 0


def test_unknown_argument_fails(tmp_path):
    quiet_run(tmp_path, 44.1)
    done = run(tmp_path, "100pa")
    assert done.returncode != 0 and "=" not in done.stdout
