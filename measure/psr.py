"""Supply tone at the test-mode centre frequency, referred to the input."""

import numpy as np

from response import at, peak
from waves import MeasureError, main, read_table


def figures():
    signal, supply = read_table("psr_input.txt"), read_table("psr_supply.txt")
    frequency = signal.scale
    if len(frequency) != len(supply.scale) or not np.allclose(frequency, supply.scale):
        raise MeasureError("psr_input.txt and psr_supply.txt have different frequency points")
    gain_db, centre = peak(frequency, signal["i(vout)"] / signal["i(vin)"])
    output = at(frequency, supply["i(vout)"], centre)
    return {"input_pa": 1e12 * output / 10 ** (gain_db / 20), "output_na": 1e9 * output, "cf_khz": centre / 1e3}


if __name__ == "__main__":
    main(figures)
