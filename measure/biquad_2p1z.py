"""Band-pass centre frequency of the two-pole, one-zero biquad alone at Q=1."""

from response import peak
from waves import main, read_table


def figures():
    table = read_table("biquad_2p1z.txt")
    centre = peak(table.scale, table["bandpass"])[1]
    return {"cf_khz": centre / 1e3}


if __name__ == "__main__":
    main(figures)
