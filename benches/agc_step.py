"""Runs the AGC step bench's two step pairs side by side, one ngspice each, in subfolders of the run folder."""

import os
import re
import subprocess
import sys
from pathlib import Path

# quiet and loud tone of each pair in nA peak: 50 pA and 5 nA rms, then 1 nA and 100 nA rms
PAIRS = {"pair1": (0.070711, 7.0711), "pair2": (1.4142, 141.42)}

# the simulator settings that signoff gives its own deck benches
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


def deck(root, header, netlist, quiet, loud):
    lines = (root / "benches" / "agc_step.sp").read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]

    # The corner's header goes last, so that its vdd overrides the harness's default.
    return "\n".join([lines[0], f".include {netlist}", *body, f".include {header}",
                      f".param quiet={quiet} loud={loud}", ".end", ""])


def main():
    try:
        root, folder = Path.cwd(), Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"Error: {missing} is not set, so this runs only under signoff")

    runs = {}
    for name, (quiet, loud) in PAIRS.items():
        where = folder / name
        where.mkdir(exist_ok=True)
        (where / ".spiceinit").write_text(SPICEINIT.format(root=root))
        (where / "run.sp").write_text(deck(root, header, netlist, quiet, loud))
        log = open(where / "run.log", "w")
        runs[name] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT), log)

    failed = []
    for name, (process, log) in runs.items():
        code = process.wait()
        log.close()
        text = (folder / name / "run.log").read_text(errors="replace")
        errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
        if code != 0 or errors or not (folder / name / "agc_step.txt").is_file():
            failed.append(f"{name}: exit {code}, {errors[0] if errors else 'no agc_step.txt'}")
    if failed:
        sys.exit("Error: " + "; ".join(failed))


if __name__ == "__main__":
    main()
