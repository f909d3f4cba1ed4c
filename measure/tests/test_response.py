import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from response import at, band, peak, q10  # noqa: E402
from waves import MeasureError  # noqa: E402

F0 = 3730.0
SWEEP = np.logspace(3, np.log10(20e3), 261)


def biquad(frequency, quality):
    s, w0 = 2j * np.pi * np.asarray(frequency), 2 * np.pi * F0
    return w0 ** 2 / (s ** 2 + s * w0 / quality + w0 ** 2)


def ozgf(frequency, quality):
    s, w0 = 2j * np.pi * np.asarray(frequency), 2 * np.pi * F0
    return w0 ** 7 * (s + w0 / 10) / (s ** 2 + s * w0 / quality + w0 ** 2) ** 4


def crossing(function, low, high, level):
    """Bisection for |function| = level between a frequency above it and one below it."""
    for _ in range(100):
        middle = (low + high) / 2
        if (abs(function(middle)) > level) == (abs(function(low)) > level):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def dense_q10(function):
    grid = np.linspace(0.2 * F0, 3 * F0, 1_000_001)
    magnitude = abs(function(grid))
    top = int(np.argmax(magnitude))
    level = magnitude[top] / np.sqrt(10)
    centre = grid[top]
    return centre / (crossing(function, centre, 3 * F0, level) - crossing(function, centre, 0.2 * F0, level)), centre, magnitude[top]


@pytest.mark.parametrize("quality", [4.0, 8.0])
def test_biquad_against_closed_form(quality):
    gain, centre = peak(SWEEP, biquad(SWEEP, quality))
    expected = quality / np.sqrt(1 - 1 / (4 * quality ** 2))
    assert gain == pytest.approx(20 * np.log10(expected), abs=0.01)
    assert centre == pytest.approx(F0 * np.sqrt(1 - 1 / (2 * quality ** 2)), rel=2e-3)

    # |H|^2 = peak^2/10 is a quadratic in (f/F0)^2
    roots = np.roots([1, -(2 - 1 / quality ** 2), 1 - 10 / expected ** 2])
    low, high = np.sqrt(np.sort(roots[roots > 0]))
    assert q10(SWEEP, biquad(SWEEP, quality)) == pytest.approx(np.sqrt(1 - 1 / (2 * quality ** 2)) / (high - low), rel=5e-3)


@pytest.mark.parametrize("quality", [1.0, 5.0])
def test_ozgf_against_dense_search(quality):
    expected_q10, expected_centre, expected_peak = dense_q10(lambda frequency: ozgf(frequency, quality))
    gain, centre = peak(SWEEP, ozgf(SWEEP, quality))
    assert gain == pytest.approx(20 * np.log10(expected_peak), abs=0.02)
    assert centre == pytest.approx(expected_centre, rel=2e-3)
    assert q10(SWEEP, ozgf(SWEEP, quality)) == pytest.approx(expected_q10, rel=5e-3)


def test_ozgf_design_values():
    assert peak(SWEEP, ozgf(SWEEP, 1.0))[1] == pytest.approx(0.804 * F0, rel=3e-3)
    gain, centre = peak(SWEEP, ozgf(SWEEP, 5.0))
    assert gain == pytest.approx(56.1, abs=0.1)
    assert centre == pytest.approx(0.9925 * F0, rel=2e-3)
    assert q10(SWEEP, ozgf(SWEEP, 5.0)) > 2 * q10(SWEEP, ozgf(SWEEP, 1.0))


def test_band_edges_are_ordered():
    low, high = band(SWEEP, ozgf(SWEEP, 5.0), 3)
    assert low < peak(SWEEP, ozgf(SWEEP, 5.0))[1] < high
    assert 20 * np.log10(abs(ozgf(low, 5.0) / ozgf(high, 5.0))) == pytest.approx(0, abs=0.05)


def test_peak_at_the_sweep_end_fails():
    narrow = np.logspace(3, np.log10(3e3), 50)
    with pytest.raises(MeasureError, match="end of the sweep"):
        peak(narrow, ozgf(narrow, 5.0))


def test_band_outside_the_sweep_fails():
    narrow = np.logspace(np.log10(2.9e3), np.log10(4.2e3), 50)
    with pytest.raises(MeasureError, match="low side"):
        band(narrow, ozgf(narrow, 1.0), 10)


def test_at_interpolates():
    assert at(SWEEP, ozgf(SWEEP, 5.0), 3456.7) == pytest.approx(abs(ozgf(3456.7, 5.0)), rel=1e-3)
    with pytest.raises(MeasureError, match="outside the sweep"):
        at(SWEEP, ozgf(SWEEP, 5.0), 25e3)
