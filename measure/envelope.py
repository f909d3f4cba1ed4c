"""Cycle-by-cycle gain after an input step and output amplitude after power-up."""

import numpy as np

from tone import amplitude, cycle_gains, gain_db
from waves import MeasureError


def level(time, source, output, frequency, step, end, louder, cycles=8, band_db=1.0, skip=2e-3,
          window=5e-3, settled_db=0.2, label="the level"):
    """(settling time, overshoot, final gain) of the level that runs from an input step to end.

    Cycles are counted from the step. The final gain is that of the last whole cycles. The overshoot is how far
    the gain goes past final from skip after the step on, which is below final after a louder input and above it
    after a quieter one.
    """
    count = int((end - step) * frequency * (1 + 1e-9))
    if count < cycles or count / frequency < 2 * window + skip:
        raise MeasureError(f"{label} is only {count} cycles long")
    gains = cycle_gains(time, source, output, frequency, step, count)
    ends = step + (np.arange(count) + 1) / frequency
    final = gain_db(time, source, output, frequency, step + (count - cycles) / frequency, cycles)

    last_end = ends[-1]
    early = gains[(ends > last_end - 2 * window + 1e-9 / frequency) & (ends <= last_end - window + 1e-9 / frequency)]
    late = gains[ends > last_end - window + 1e-9 / frequency]
    shift = abs(late.mean() - early.mean())
    if shift > settled_db:
        raise MeasureError(f"{label}: the gain moves {shift:.3f} dB between its last two {window * 1e3:g} ms "
                           f"(at most {settled_db} dB), so it has not settled")

    outside = np.flatnonzero(abs(gains - final) > band_db)
    settle = ends[outside[-1]] - step if len(outside) else 0.0
    after = gains[ends - 1 / frequency >= step + skip - 1e-9 / frequency]
    past = final - after.min() if louder else after.max() - final
    return settle, max(0.0, past), final


def ready(time, output, frequency, cycles=8, band_db=1.0, drift_db=0.1):
    """Time from zero until the output amplitude stays within band_db of its value over the last cycles."""
    count = int(time[-1] * frequency * (1 + 1e-9))
    if count < 2 * cycles:
        raise MeasureError(f"the run holds only {count} cycles")
    amplitudes = np.array([amplitude(time, output, frequency, cycle / frequency, 1) for cycle in range(count)])
    ends = (np.arange(count) + 1) / frequency
    final = amplitude(time, output, frequency, (count - cycles) / frequency, cycles)
    if final == 0:
        raise MeasureError("the output carries no tone at the end of the run")
    with np.errstate(divide="ignore"):
        error = 20 * np.log10(amplitudes / final)
    tail = error[-cycles:]
    if tail.max() - tail.min() > drift_db:
        raise MeasureError(f"the output amplitude moves {tail.max() - tail.min():.3f} dB across the last {cycles} cycles "
                           f"(at most {drift_db} dB), so it has not settled by the end of the run")
    outside = np.flatnonzero(~(abs(error) <= band_db))
    return ends[outside[-1]] if len(outside) else 0.0
