"""Runs the distortion sweep's two cases side by side, one ngspice each, in subfolders of the run folder."""

import sys

from command_decks import deck, environment, finish, start

CASES = {"q1": 1, "qmax": 2}
LEVELS = 5


def main():
    root, folder, header, netlist = environment()

    runs = {}
    for name, case in CASES.items():
        where = folder / name
        where.mkdir(exist_ok=True)
        for old in [*where.glob("level*.txt"), where / "starts.txt"]:
            old.unlink(missing_ok=True)
        runs[name] = start(root, where, deck(root, "thd_sweep.sp", header, netlist, [f".param sweepcase={case}"]))

    levels = [f"level{number}.txt" for number in range(1, LEVELS + 1)]
    failed = finish(runs, {name: levels for name in CASES})
    if failed:
        sys.exit("Error: " + "; ".join(failed))


if __name__ == "__main__":
    main()
