"""Residual output from 10 ms to 30 ms after a 1 nA, 0.1 ms input pulse."""

from tone import window
from waves import main, read_table


def figures():
    table = read_table("ringdown.txt")
    output = table["i(vout)"]
    late = window(table.scale, output, 10e-3, 30e-3)
    early = window(table.scale, output - output[0], 0, 10e-3)
    return {"residual_na": 1e9 * (late.max() - late.min()) / 2, "pulse_peak_na": 1e9 * abs(early).max()}


if __name__ == "__main__":
    main(figures)
