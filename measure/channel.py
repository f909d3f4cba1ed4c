"""Closed-loop gain at 3 nA with IOUT at 0.4 V and 0.8 V, and with the logic inputs open."""

from tone import mean, settled_gain
from waves import main, read_table, read_values, value

# middle of the 10 to 50 dB window of the function rows
CENTRE_DB = 30.0


def run(name, frequency):
    table = read_table(f"channel_{name}.txt")
    time = table.scale
    gain = settled_gain(time, table["i(vin)"], table["i(vout)"], frequency, label=f"channel_{name}")
    return gain, mean(time, -table["i(vsupply)"], time[-1] - 8 / frequency, time[-1])


def figures(low, high, opened):
    """Each of low, high and opened is (gain in dB, supply current)."""
    worst = max(low[0], high[0], key=lambda gain: abs(gain - CENTRE_DB))
    return {"gain_db": worst, "gain_04_db": low[0], "gain_08_db": high[0], "open_gain_db": opened[0],
            "open_supply_ratio_pct": 100 * opened[1] / low[1], "supply_na": 1e9 * low[1]}


if __name__ == "__main__":
    def measure():
        frequency = value(read_values("cf.txt"), "cf_qmax_hz", "cf.txt")
        return figures(run("04", frequency), run("08", frequency), run("open", frequency))

    main(measure)
