"""Tone amplitude, gain and distortion from transient waveforms."""

import numpy as np

from waves import MeasureError

POINTS_PER_CYCLE = 256


def uniform(time, signal, start, stop, count):
    """The signal at count evenly spaced times from start, stop excluded, by cubic Lagrange interpolation."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, signal = time[keep], signal[keep]
    if len(time) < 4:
        raise MeasureError(f"only {len(time)} time points were written")
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"the window {start * 1e3:.4g} to {stop * 1e3:.4g} ms lies outside the run "
                           f"({time[0] * 1e3:.4g} to {time[-1] * 1e3:.4g} ms)")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 4:
        raise MeasureError(f"only {inside} time points lie in the window {start * 1e3:.4g} to {stop * 1e3:.4g} ms")
    grid = start + (stop - start) * np.arange(count) / count
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 1, len(time) - 3)
    nodes = [time[index + offset] for offset in (-1, 0, 1, 2)]
    result = np.zeros(count)
    for one in range(4):
        weight = np.ones(count)
        for other in range(4):
            if other != one:
                weight *= (grid - nodes[other]) / (nodes[one] - nodes[other])
        result += weight * signal[index + one - 1]
    return result


def harmonics(time, signal, frequency, start, cycles, count=10):
    """Complex peak amplitudes of the fundamental and its harmonics up to count, over whole cycles from start."""
    points = cycles * POINTS_PER_CYCLE
    samples = uniform(time, signal, start, start + cycles / frequency, points)
    spectrum = np.fft.rfft(samples) * 2 / points
    return spectrum[[cycles * order for order in range(1, count + 1)]]


def amplitude(time, signal, frequency, start, cycles):
    return abs(harmonics(time, signal, frequency, start, cycles, 1)[0])


def thd_pct(time, signal, frequency, start, cycles, count=10):
    lines = np.abs(harmonics(time, signal, frequency, start, cycles, count))
    if lines[0] == 0:
        raise MeasureError("the output has no fundamental")
    return 100 * np.sqrt(np.sum(lines[1:] ** 2)) / lines[0]


def gain_db(time, source, output, frequency, start, cycles):
    into, out = amplitude(time, source, frequency, start, cycles), amplitude(time, output, frequency, start, cycles)
    if into == 0 or out == 0:
        raise MeasureError(f"no tone at {frequency:.6g} Hz on the {'input' if into == 0 else 'output'}")
    return 20 * np.log10(out / into)


def cycle_gains(time, source, output, frequency, start, cycles):
    """The gain in dB of each single cycle from start on."""
    return np.array([gain_db(time, source, output, frequency, start + cycle / frequency, 1) for cycle in range(cycles)])


def settled_gain(time, source, output, frequency, cycles=8, drift_db=0.1, label="the run", end=None):
    """Gain over the last cycles before end (default: the end of the run), which must vary less than drift_db."""
    end = time[-1] if end is None else end
    start = end - cycles / frequency
    gains = cycle_gains(time, source, output, frequency, start, cycles)
    drift = gains.max() - gains.min()
    if drift > drift_db:
        raise MeasureError(f"{label}: the gain moves {drift:.3f} dB across the last {cycles} cycles "
                           f"(at most {drift_db} dB), so the loop has not settled")
    return gain_db(time, source, output, frequency, start, cycles)


def mean(time, signal, start, stop, count=4096):
    return float(np.mean(uniform(time, signal, start, stop, count)))


def window(time, signal, start, stop):
    """The raw samples from start to stop."""
    time, signal = np.asarray(time), np.asarray(signal)
    inside = (time >= start) & (time <= stop)
    if time[-1] < stop - 1e-9 * (stop - start) or not inside.any():
        raise MeasureError(f"the run ends at {time[-1] * 1e3:.4g} ms, before the window {start * 1e3:.4g} to {stop * 1e3:.4g} ms")
    return signal[inside]
