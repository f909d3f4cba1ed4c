"""Test-mode centre frequency, peak gain and Q10 at Q=1 and at maximum Q."""

from response import peak, q10
from waves import main, read_table


def figures():
    found = {}
    for case in ("q1", "qmax"):
        table = read_table(f"testmode_{case}.txt")
        response = table["i(vout)"] / table["i(vin)"]
        gain, centre = peak(table.scale, response)
        found[f"cf_{case}_khz"] = centre / 1e3
        found[f"peak_{case}_db"] = gain
        found[f"q10_{case}"] = q10(table.scale, response)
    return found


if __name__ == "__main__":
    main(figures)
