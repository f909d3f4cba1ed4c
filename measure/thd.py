"""THD at 200 nA peak at both test-mode centre frequencies, the larger kept."""

from tone import settled_gain, thd_pct
from waves import main, read_table, read_values, value

RUNS = {"q1": "cf_q1_hz", "qmax": "cf_qmax_hz"}


def figures():
    tones, found = read_values("cf.txt"), {}
    for run, key in RUNS.items():
        table, frequency = read_table(f"thd_{run}.txt"), value(tones, key, "cf.txt")
        time, output = table.scale, table["i(vout)"]
        found[f"gain_{run}_db"] = settled_gain(time, table["i(vin)"], output, frequency, label=f"thd_{run}")
        found[f"thd_{run}_pct"] = thd_pct(time, output, frequency, time[-1] - 8 / frequency, 8)
    return {"thd_pct": max(found["thd_q1_pct"], found["thd_qmax_pct"])} | found


if __name__ == "__main__":
    main(figures)
