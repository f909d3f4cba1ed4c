"""Output left from 31 to 41 ms, 30 ms after a 10 pA pulse into the quiet closed loop."""

import numpy as np

from tone import uniform
from waves import main, read_table

START, STOP, POINTS = 31e-3, 41e-3, 10000


def figures():
    table = read_table("quiet.txt")
    late = uniform(table.scale, table["i(vout)"], START, STOP, POINTS)
    return {"residual_na": 1e9 * np.std(late)}


if __name__ == "__main__":
    main(figures)
