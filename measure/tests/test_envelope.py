import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from envelope import level, ready  # noqa: E402
from waves import MeasureError  # noqa: E402

FREQUENCY = 3700.0
STEP, END = 10e-3, 70e-3


def tone(stop, gain_db, per_cycle=40):
    """Time, a 1 nA input and the output with a gain that follows gain_db(time after the step)."""
    steps = (0.7 + 0.6 * np.random.default_rng(2).random(int(1.5 * stop * FREQUENCY * per_cycle))) / (FREQUENCY * per_cycle)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop], stop)
    source = 1e-9 * np.sin(2 * np.pi * FREQUENCY * time)
    return time, source, source * 10 ** (gain_db(time - STEP) / 20)


def settling(after):
    return np.where(after < 0, 50.0, 20 + 10 * np.exp(-np.clip(after, 0, None) / 3e-3))


def test_settling_time():
    settle, past, final = level(*tone(END, settling), FREQUENCY, STEP, END, louder=True)
    assert final == pytest.approx(20, abs=0.01)
    assert settle == pytest.approx(3e-3 * np.log(10), abs=0.6 / FREQUENCY)
    assert past == pytest.approx(0, abs=0.01)


def dip(after):
    return np.where(after < 0, 50.0, 20 + 10 * np.exp(-np.clip(after, 0, None) / 0.5e-3)
                    - 1.5 * np.exp(-((after - 6e-3) / 1e-3) ** 2))


def test_overshoot_below_final_after_a_louder_input():
    settle, past, _ = level(*tone(END, dip), FREQUENCY, STEP, END, louder=True)
    assert past == pytest.approx(1.5, abs=0.03)
    assert settle == pytest.approx(6e-3 + np.sqrt(np.log(1.5)) * 1e-3, abs=0.6 / FREQUENCY)


def test_a_dip_is_no_overshoot_after_a_quieter_input():
    _, past, _ = level(*tone(END, dip), FREQUENCY, STEP, END, louder=False)
    assert past < 0.25


def test_overshoot_above_final_after_a_quieter_input():
    def bump(after):
        return 20 + 2.5 * np.exp(-((after - 5e-3) / 1e-3) ** 2)

    assert level(*tone(END, bump), FREQUENCY, STEP, END, louder=False)[1] == pytest.approx(2.5, abs=0.05)
    assert level(*tone(END, bump), FREQUENCY, STEP, END, louder=True)[1] == pytest.approx(0, abs=0.01)


def test_filter_memory_in_the_first_2_ms_is_skipped():
    def memory(after):
        return 20 - 3 * np.exp(-((after - 0.8e-3) / 0.2e-3) ** 2)

    settle, past, _ = level(*tone(END, memory), FREQUENCY, STEP, END, louder=True)
    assert past < 0.01
    assert 0.8e-3 < settle < 1.5e-3


def test_unsettled_level_fails():
    def creeping(after):
        return 20 + 0.05e3 * after

    with pytest.raises(MeasureError, match="level 2: the gain moves 0.2"):
        level(*tone(END, creeping), FREQUENCY, STEP, END, louder=True, label="level 2")


def power_up(stop, envelope):
    time, _, _ = tone(stop, lambda after: after * 0)
    return time, envelope(time) * 1e-8 * np.sin(2 * np.pi * FREQUENCY * time)


def test_ready_from_below():
    time, output = power_up(40e-3, lambda t: 1 - np.exp(-t / 4e-3))
    expected = 4e-3 * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert ready(time, output, FREQUENCY) == pytest.approx(expected, abs=0.6 / FREQUENCY)


def test_ready_from_above():
    time, output = power_up(40e-3, lambda t: 1 + 0.5 * np.exp(-t / 4e-3))
    expected = 4e-3 * np.log(0.5 / (10 ** (1 / 20) - 1))
    assert ready(time, output, FREQUENCY) == pytest.approx(expected, abs=0.6 / FREQUENCY)


def test_ready_needs_a_settled_end():
    time, output = power_up(40e-3, lambda t: 1 - np.exp(-t / 30e-3))
    with pytest.raises(MeasureError, match="not settled"):
        ready(time, output, FREQUENCY)


def test_silent_output_fails():
    time, output = power_up(40e-3, lambda t: 0 * t)
    with pytest.raises(MeasureError, match="no tone"):
        ready(time, output, FREQUENCY)
