"""Closed-loop gain at 50 pA and its drop from 100 pA to 100 nA."""

import sys

from tone import settled_gain
from waves import main, read_table, read_values, value

RUNS = {"50pa": "cf_qmax_hz", "100pa": "cf_qmax_hz", "100na_qmax": "cf_qmax_hz", "100na_q1": "cf_q1_hz"}


def gains(runs=RUNS):
    tones = read_values("cf.txt")
    found = {}
    for run, key in runs.items():
        table = read_table(f"gain_{run}.txt")
        found[run] = settled_gain(table.scale, table["i(vin)"], table["i(vout)"], value(tones, key, "cf.txt"), label=f"gain_{run}")
    return found


def figures(found):
    loud = max(found["100na_qmax"], found["100na_q1"])
    return {"gain_50pa_db": found["50pa"], "gain_100pa_db": found["100pa"], "gain_100na_db": loud,
            "drop_db": found["100pa"] - loud}


def quiet_figures():
    return {"gain_50pa_db": gains({"50pa": RUNS["50pa"]})["50pa"]}


# "50pa" reads the 50 pA run alone, which the deck makes with loud=0
if __name__ == "__main__":
    if sys.argv[1:] == ["50pa"]:
        main(quiet_figures)
    elif sys.argv[1:]:
        sys.exit(f"Error: agc_gain.py takes no argument or 50pa, not {' '.join(sys.argv[1:])}")
    else:
        main(lambda: figures(gains()))
