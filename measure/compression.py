"""Test-mode gain at Q=1 at 2 nA and 200 nA peak, their difference and the THD at 200 nA."""

import numpy as np

from tone import amplitude, settled_gain, thd_pct
from waves import MeasureError, main, read_table, read_values, value

LEVELS = {"2na": 2e-9, "200na": 200e-9}


def figures():
    frequency = value(read_values("cf.txt"), "cf_q1_hz", "cf.txt")
    found = {}
    for level, peak in LEVELS.items():
        table = read_table(f"compression_{level}.txt")
        time, source, output = table.scale, table["i(vin)"], table["i(vout)"]
        start = time[-1] - 8 / frequency
        given = amplitude(time, source, frequency, start, 8)
        if abs(20 * np.log10(given / peak)) > 0.5:
            raise MeasureError(f"compression_{level} has {given:.4g} A peak in, not {peak:.4g} A")
        found[f"gain_{level}_db"] = settled_gain(time, source, output, frequency, label=f"compression_{level}")
        if level == "200na":
            found["thd_q1_pct"] = thd_pct(time, output, frequency, start, 8)
    return {"compression_db": found["gain_2na_db"] - found["gain_200na_db"]} | found


if __name__ == "__main__":
    main(figures)
