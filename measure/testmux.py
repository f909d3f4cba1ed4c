"""Test mux: the output through TP, the detector current on TP, and TP off."""

import os

import numpy as np

from response import at, peak
from tone import settled_gain, window
from waves import main, read_table, read_values, value

# detector splitter bias at 27 C, PTAT like IBIAS
DETECTOR_BIAS = 0.15e-9
DETECTOR_SCALE = 10


def through_tp(hold):
    direct, through = read_table(f"mux_direct_{hold}.txt"), read_table(f"mux_tp_{hold}.txt")
    gain_db, centre = peak(direct.scale, direct["i(vout)"] / direct["i(vin)"])
    return 20 * np.log10(at(through.scale, through["i(vtp)"] / through["i(vin)"], centre)) - gain_db


def detector_error_pct(output, test_pin, celsius):
    """TP against the rectified sum that a DC output current gives in the detector splitter."""
    bias = DETECTOR_BIAS * (celsius + 273.15) / 300.15
    expected = np.hypot(output / DETECTOR_SCALE, 2 * bias)
    return 100 * (abs(test_pin) - expected) / expected


def figures():
    found = {"error_db": max(abs(through_tp("04")), abs(through_tp("08")))}

    times, table = read_values("cf.txt"), read_table("mux_tone.txt")
    frequency, t10, t11 = (value(times, key, "cf.txt") for key in ("cf_qmax_hz", "t10_s", "t11_s"))
    time, source, test_pin = table.scale, table["i(vin)"], table["i(vtp)"]
    direct = settled_gain(time, source, table["i(vout)"], frequency, label="TPSEL=00", end=t10)
    through = settled_gain(time, source, test_pin, frequency, label="TPSEL=10", end=t11)
    found["tp10_error_db"] = through - direct
    found["tp00_na"] = 1e9 * abs(window(time, test_pin, t10 - 8 / frequency, t10)).max()
    found["tp11_na"] = 1e9 * abs(window(time, test_pin, t11 + 1e-3, time[-1])).max()
    found["tp10_iout_na"] = 1e9 * abs(window(time, table["i(vout)"], t10 + 1e-3, t11)).max()

    dc = read_values("mux_dc.txt")
    celsius = float(os.environ.get("SIGNOFF_TEMP") or 27)
    found["tp01_error_pct"] = detector_error_pct(value(dc, "iout_a", "mux_dc.txt"), value(dc, "itp_a", "mux_dc.txt"), celsius)
    return found


if __name__ == "__main__":
    main(figures)
