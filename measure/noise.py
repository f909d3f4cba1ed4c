"""Input-referred noise over the 3 dB band in test mode at maximum Q."""

import numpy as np

from response import band, peak
from waves import MeasureError, main, read_table

# the deck reads the output current as 1 V per nA
VOLTS_PER_AMP = 1e9


def band_power(frequency, density, low, high):
    """Integral of density from low to high, trapezoidal, with the ends interpolated."""
    if low < frequency[0] or high > frequency[-1]:
        raise MeasureError(f"the band {low:.6g} to {high:.6g} Hz is not inside the noise sweep")
    inner = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inner], [high]))
    values = np.interp(points, frequency, density)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def figures():
    transfer, spectrum = read_table("noise_ac.txt"), read_table("noise_spectrum.txt")
    response = transfer["i(vout)"] / transfer["i(vin)"]
    gain_db, centre = peak(transfer.scale, response)
    low, high = band(transfer.scale, response, 3)
    density = (spectrum["onoise_spectrum"] / VOLTS_PER_AMP) ** 2
    output = np.sqrt(band_power(spectrum.scale, density, low, high))
    return {"input_pa": 1e12 * output / 10 ** (gain_db / 20), "band_hz": high - low, "cf_khz": centre / 1e3}


if __name__ == "__main__":
    main(figures)
