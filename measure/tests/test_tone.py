import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tone import amplitude, gain_db, mean, settled_gain, thd_pct, uniform, window  # noqa: E402
from waves import MeasureError  # noqa: E402

FREQUENCY = 3700.0


def uneven_time(stop, per_cycle=60, seed=1):
    """Time points with steps that wander between a half and one and a half of period/per_cycle."""
    steps = (0.5 + np.random.default_rng(seed).random(int(stop * FREQUENCY * per_cycle * 1.2))) / (FREQUENCY * per_cycle)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def test_uniform_follows_a_sine():
    time = uneven_time(3e-3)
    grid = 1e-3 + 1e-3 * np.arange(500) / 500
    result = uniform(time, np.sin(2 * np.pi * FREQUENCY * time), 1e-3, 2e-3, 500)
    assert np.max(abs(result - np.sin(2 * np.pi * FREQUENCY * grid))) < 2e-5


def test_uniform_refuses_a_window_past_the_end():
    time = uneven_time(3e-3)
    with pytest.raises(MeasureError, match="outside the run"):
        uniform(time, time, 2e-3, 4e-3, 100)


def test_thd_of_known_harmonics():
    time = uneven_time(4e-3)
    phase = 2 * np.pi * FREQUENCY * time
    signal = 2e-7 * (np.sin(phase) + 0.03 * np.sin(2 * phase + 1) + 0.04 * np.sin(3 * phase - 0.5)) + 1e-9
    assert thd_pct(time, signal, FREQUENCY, 1e-3, 8) == pytest.approx(5.0, abs=0.005)
    assert amplitude(time, signal, FREQUENCY, 1e-3, 8) == pytest.approx(2e-7, rel=1e-5)
    lone = 2e-7 * (np.sin(phase) + 0.02 * np.sin(2 * phase))
    assert thd_pct(time, lone, FREQUENCY, 1e-3, 8) == pytest.approx(2.0, abs=0.002)


def test_thd_counts_up_to_the_tenth():
    time = uneven_time(4e-3, per_cycle=120)
    phase = 2 * np.pi * FREQUENCY * time
    signal = np.sin(phase) + 0.01 * np.sin(10 * phase) + 0.5 * np.sin(11 * phase)
    assert thd_pct(time, signal, FREQUENCY, 1e-3, 8) == pytest.approx(1.0, abs=0.01)


def test_gain_has_its_sign():
    time = uneven_time(4e-3)
    source = 50e-12 * np.sin(2 * np.pi * FREQUENCY * time)
    output = -5e-9 * np.cos(2 * np.pi * FREQUENCY * time)
    assert gain_db(time, source, output, FREQUENCY, 1e-3, 8) == pytest.approx(40.0, abs=1e-4)
    assert gain_db(time, output, source, FREQUENCY, 1e-3, 8) == pytest.approx(-40.0, abs=1e-4)


def drifting(drift_db):
    """A 40 dB gain whose output grows by drift_db over the last 8 cycles of a 5 ms run."""
    time = uneven_time(5e-3)
    start = 5e-3 - 8 / FREQUENCY
    envelope = 10 ** ((40 + drift_db * np.clip((time - start) * FREQUENCY / 8, 0, 1)) / 20)
    return time, 1e-10 * np.sin(2 * np.pi * FREQUENCY * time), envelope * 1e-10 * np.sin(2 * np.pi * FREQUENCY * time)


def test_settled_gain():
    time, source, output = drifting(0.05)
    assert settled_gain(time, source, output, FREQUENCY) == pytest.approx(40.025, abs=0.005)


def test_unsettled_gain_fails():
    time, source, output = drifting(0.2)
    with pytest.raises(MeasureError, match="not settled"):
        settled_gain(time, source, output, FREQUENCY, label="gain_50pa")


def test_mean_and_window():
    time = uneven_time(2e-3)
    assert mean(time, 3 + np.sin(2 * np.pi * FREQUENCY * time), 0, 4 / FREQUENCY) == pytest.approx(3, abs=1e-6)
    assert window(time, time, 1e-3, 1.5e-3).min() >= 1e-3
    with pytest.raises(MeasureError, match="before the window"):
        window(time, time, 1e-3, 3e-3)
