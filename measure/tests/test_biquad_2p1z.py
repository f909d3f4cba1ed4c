import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import biquad_2p1z  # noqa: E402
from waves import MeasureError  # noqa: E402


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def write_bandpass(path, centre, quality=1.0):
    frequency = np.logspace(2, 5, 301)
    s, w0 = 2j * np.pi * frequency, 2 * np.pi * centre
    response = 1e7 * s * w0 / quality / (s ** 2 + s * w0 / quality + w0 ** 2)
    # wrdata with wr_singlescale gives the scale once and the complex vector in two columns
    data = np.column_stack([frequency, response.real, response.imag])
    np.savetxt(path, data, header="frequency bandpass bandpass", comments="", fmt="%.12e")


def test_centre_frequency_of_a_bandpass(folder):
    write_bandpass(folder / "biquad_2p1z.txt", 3780.0)
    assert biquad_2p1z.figures()["cf_khz"] == pytest.approx(3.78, rel=2e-3)


def test_missing_table_fails(folder):
    with pytest.raises(MeasureError):
        biquad_2p1z.figures()


def test_peak_at_the_sweep_end_fails(folder):
    write_bandpass(folder / "biquad_2p1z.txt", 2e5)
    with pytest.raises(MeasureError):
        biquad_2p1z.figures()
