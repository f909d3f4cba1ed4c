"""Peak gain, centre frequency and bandwidths of an AC response."""

import numpy as np

from waves import MeasureError


def _vertex(x, y):
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        return None
    return -b / (2 * a), c - b * b / (4 * a)


def peak(frequency, response):
    """(peak gain in dB, its frequency), from a parabola in log frequency through the largest point and its neighbours."""
    frequency, gain = np.real(np.asarray(frequency)), 20 * np.log10(np.abs(np.asarray(response)))
    top = int(np.argmax(gain))
    if top == 0 or top == len(gain) - 1:
        raise MeasureError(f"the response peaks at the end of the sweep ({frequency[top]:.6g} Hz), so its peak lies outside it")
    fitted = _vertex(np.log(frequency[top - 1:top + 2]), gain[top - 1:top + 2])
    if fitted is None:
        return gain[top], frequency[top]
    return fitted[1], float(np.exp(fitted[0]))


def at(frequency, response, wanted):
    """|response| at a frequency inside the sweep, by a parabola in log frequency through the nearest three points."""
    frequency, gain = np.real(np.asarray(frequency)), 20 * np.log10(np.abs(np.asarray(response)))
    if not frequency[0] <= wanted <= frequency[-1]:
        raise MeasureError(f"{wanted:.6g} Hz lies outside the sweep")
    middle = int(np.clip(np.argmin(abs(np.log(frequency / wanted))), 1, len(frequency) - 2))
    coefficients = np.polyfit(np.log(frequency[middle - 1:middle + 2]), gain[middle - 1:middle + 2], 2)
    return 10 ** (np.polyval(coefficients, np.log(wanted)) / 20)


def band(frequency, response, below_db):
    """The frequencies on either side of the peak where the gain is below_db under it."""
    frequency, gain = np.real(np.asarray(frequency)), 20 * np.log10(np.abs(np.asarray(response)))
    level = peak(frequency, response)[0] - below_db
    top = int(np.argmax(gain))
    edges = []
    for side, indices in (("low", range(top, 0, -1)), ("high", range(top, len(gain) - 1))):
        step = -1 if side == "low" else 1
        for index in indices:
            if gain[index + step] < level <= gain[index]:
                x = np.log(frequency[[index, index + step]])
                share = (gain[index] - level) / (gain[index] - gain[index + step])
                edges.append(float(np.exp(x[0] + share * (x[1] - x[0]))))
                break
        else:
            raise MeasureError(f"the response does not fall {below_db:g} dB under its peak on the {side} side of the sweep")
    return tuple(edges)


def q10(frequency, response):
    low, high = band(frequency, response, 10)
    return peak(frequency, response)[1] / (high - low)
