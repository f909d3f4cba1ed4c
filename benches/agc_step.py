"""Runs the AGC step bench's two step pairs side by side, one ngspice each, in subfolders of the run folder."""

import sys

from command_decks import deck, environment, finish, start

# quiet and loud tone of each pair in nA peak: 50 pA and 5 nA rms, then 1 nA and 100 nA rms
PAIRS = {"pair1": (0.070711, 7.0711), "pair2": (1.4142, 141.42)}


def main():
    root, folder, header, netlist = environment()

    runs = {}
    for name, (quiet, loud) in PAIRS.items():
        text = deck(root, "agc_step.sp", header, netlist, [f".param quiet={quiet} loud={loud}"])
        runs[name] = start(root, folder / name, text)

    failed = finish(runs, {name: ["agc_step.txt"] for name in PAIRS})
    if failed:
        sys.exit("Error: " + "; ".join(failed))


if __name__ == "__main__":
    main()
