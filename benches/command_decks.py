"""Decks and ngspice runs of the command benches, with the settings that signoff gives its own deck benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


def environment():
    """The project root, the run folder, and the corner's header and netlist that signoff gives a command bench."""
    try:
        return Path.cwd(), Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"Error: {missing} is not set, so this runs only under signoff")


def deck(root, bench, header, netlist, params=()):
    """A bench deck with the corner's netlist first and its header last, so that the header's vdd wins."""
    lines = (Path(root) / "benches" / bench).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], f".include {netlist}", *body, f".include {header}", *params, ".end", ""])


def start(root, where, text):
    """Starts one ngspice on the deck text in its own folder, and returns the process and its open log."""
    where = Path(where)
    where.mkdir(exist_ok=True)
    (where / ".spiceinit").write_text(SPICEINIT.format(root=root))
    (where / "run.sp").write_text(text)
    log = open(where / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT), log


def finish(runs, writes):
    """Waits for every run and returns a line for each one that failed, printed an error or left a file unwritten."""
    failed = []
    for name, (process, log) in runs.items():
        code = process.wait()
        log.close()
        where = Path(log.name).parent
        text = (where / "run.log").read_text(errors="replace")
        errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
        absent = [file for file in writes[name] if not (where / file).is_file()]
        if code != 0 or errors or absent:
            reason = errors[0] if errors else f"no {absent[0]}" if absent else "no error line"
            failed.append(f"{name}: exit {code}, {reason}")
    return failed
