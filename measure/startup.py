"""Time from the supply ramp until the output tone stays within 1 dB of final."""

from envelope import ready
from waves import main, read_table, read_values, value


def figures():
    table, frequency = read_table("startup.txt"), value(read_values("cf.txt"), "cf_qmax_hz", "cf.txt")
    return {"ready_ms": 1e3 * ready(table.scale, table["i(vout)"], frequency)}


if __name__ == "__main__":
    main(figures)
