"""Runs the distortion sweep's two cases side by side, one ngspice each, in subfolders of the run folder."""

import os
import re
import subprocess
import sys
from pathlib import Path

from agc_step import SPICEINIT

CASES = {"q1": 1, "qmax": 2}
LEVELS = 5


def deck(root, header, netlist, case):
    lines = (root / "benches" / "thd_sweep.sp").read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]

    # The corner's header goes last, so that its vdd overrides the harness's default.
    return "\n".join([lines[0], f".include {netlist}", *body, f".include {header}",
                      f".param sweepcase={case}", ".end", ""])


def main():
    try:
        root, folder = Path.cwd(), Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"Error: {missing} is not set, so this runs only under signoff")

    runs = {}
    for name, case in CASES.items():
        where = folder / name
        where.mkdir(exist_ok=True)
        for old in [*where.glob("level*.txt"), where / "starts.txt"]:
            old.unlink(missing_ok=True)
        (where / ".spiceinit").write_text(SPICEINIT.format(root=root))
        (where / "run.sp").write_text(deck(root, header, netlist, case))
        log = open(where / "run.log", "w")
        runs[name] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT), log)

    failed = []
    for name, (process, log) in runs.items():
        code = process.wait()
        log.close()
        text = (folder / name / "run.log").read_text(errors="replace")
        errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
        missing = [f"level{number}.txt" for number in range(1, LEVELS + 1) if not (folder / name / f"level{number}.txt").is_file()]
        if code != 0 or errors or missing:
            failed.append(f"{name}: exit {code}, {errors[0] if errors else 'no ' + missing[0] if missing else 'no error line'}")
    if failed:
        sys.exit("Error: " + "; ".join(failed))


if __name__ == "__main__":
    main()
