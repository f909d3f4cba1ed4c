"""Test mux: the output through TP, the detector current on TP, and TP off."""

import numpy as np

from response import at, peak
from tone import amplitude, mean, settled_gain, window
from waves import MeasureError, main, read_table, read_values, value


def through_tp(hold):
    direct, through = read_table(f"mux_direct_{hold}.txt"), read_table(f"mux_tp_{hold}.txt")
    gain_db, centre = peak(direct.scale, direct["i(vout)"] / direct["i(vin)"])
    return 20 * np.log10(at(through.scale, through["i(vtp)"] / through["i(vin)"], centre)) - gain_db


def off_na(time, test_pin, frequency, start, stop):
    """What reaches TP while it is off: its mean or the tone on it, whichever is larger, in nA."""
    cycles = int((stop - start) * frequency)
    if cycles < 1:
        raise MeasureError(f"the window {start * 1e3:.4g} to {stop * 1e3:.4g} ms holds no whole cycle")
    begin = stop - cycles / frequency
    return 1e9 * max(abs(mean(time, test_pin, begin, stop)), amplitude(time, test_pin, frequency, begin, cycles))


def detector_error_pct(test_pin, detector):
    """TP against the detector's own output current, both averaged over the same cycles."""
    if detector == 0:
        raise MeasureError("the detector output carries no current")
    return 100 * (abs(test_pin) - abs(detector)) / abs(detector)


def figures():
    found = {"error_db": max(abs(through_tp("04")), abs(through_tp("08")))}

    times, table = read_values("cf.txt"), read_table("mux_tone.txt")
    frequency, t10, t11, t01 = (value(times, key, "cf.txt") for key in ("cf_qmax_hz", "t10_s", "t11_s", "t01_s"))
    time, source, test_pin = table.scale, table["i(vin)"], table["i(vtp)"]
    # Each reading ends 0.1 ms before the next TPSEL edge, because the interpolation
    # of the last cycle would otherwise reach into the switching glitch.
    direct = settled_gain(time, source, table["i(vout)"], frequency, label="TPSEL=00", end=t10 - 1e-4)
    through = settled_gain(time, source, test_pin, frequency, label="TPSEL=10", end=t11 - 1e-4)
    found["tp10_error_db"] = through - direct
    found["tp00_na"] = off_na(time, test_pin, frequency, t10 - 1e-4 - 8 / frequency, t10 - 1e-4)
    found["tp11_na"] = off_na(time, test_pin, frequency, t11 + 1e-3, t01 - 1e-4)
    found["tp10_iout_na"] = 1e9 * abs(window(time, table["i(vout)"], t10 + 1e-3, t11)).max()

    start, stop = time[-1] - 8 / frequency, time[-1]
    # A device current missing from the save list comes back as its final value
    # alone, so a flat reading means it was never saved.
    if np.ptp(window(time, table["ipd"], start, stop)) == 0:
        raise MeasureError("the detector current holds one value over the TPSEL=01 reading, so it was not saved as a waveform")
    found["tp01_error_pct"] = detector_error_pct(mean(time, test_pin, start, stop), mean(time, table["ipd"], start, stop))
    found["tp01_na"] = 1e9 * abs(mean(time, test_pin, start, stop))
    return found


if __name__ == "__main__":
    main(figures)
