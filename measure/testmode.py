"""Test-mode centre frequency, peak gain and Q10 at Q=1 and at maximum Q."""

import sys

from response import peak, q10
from waves import MeasureError, main, read_table


def figures():
    found = {}
    for case in ("q1", "qmax"):
        table = read_table(f"testmode_{case}.txt")
        response = table["i(vout)"] / table["i(vin)"]
        gain, centre = peak(table.scale, response)
        found[f"cf_{case}_khz"] = centre / 1e3
        found[f"peak_{case}_db"] = gain

        # Q10 has no row of its own, so a response too odd to give one must not hide the centre frequency
        try:
            found[f"q10_{case}"] = q10(table.scale, response)
        except MeasureError as error:
            print(f"note: q10_{case} not printed, {error}", file=sys.stderr)
    return found


if __name__ == "__main__":
    main(figures)
