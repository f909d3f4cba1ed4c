"""Supply and bias power at 1 nA over the settled cycles."""

from tone import mean, settled_gain
from waves import main, read_table, read_values, value


def figures():
    table, frequency = read_table("power.txt"), value(read_values("cf.txt"), "cf_qmax_hz", "cf.txt")
    time = table.scale
    gain = settled_gain(time, table["i(vin)"], table["i(vout)"], frequency, label="power")
    start, stop = time[-1] - 8 / frequency, time[-1]
    supply = mean(time, -table["i(vsupply)"] * table["v(vsupply)"], start, stop)
    bias = mean(time, table["i(vbias)"] * table["v(ibias)"], start, stop)
    return {"total_uw": 1e6 * (supply + bias), "supply_uw": 1e6 * supply, "bias_uw": 1e6 * bias, "gain_1na_db": gain}


if __name__ == "__main__":
    main(figures)
