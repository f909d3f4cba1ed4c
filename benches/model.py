"""Model bench: block simulations give the model its parameters, and the model is compared with the transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "measure"))

import model_params  # noqa: E402
from model_compare import LEVELS, ipd_from_cap, model_figures, transistor_run, worst_error  # noqa: E402
from waves import MeasureError, emit  # noqa: E402

BLOCKS = {"testmode": "testmode.sp", "agc_law": "agc_law.sp", "detector": "detector.sp"}
WRITES = {"testmode": ["testmode_q1.txt", "testmode_qmax.txt"], "agc_law": ["agc_law.txt"],
          "detector": ["detector.txt", "detector_dc.txt"]}
MODEL_SOURCES = ["model/ronzgf.sv", "model/ronzgf_run.sv"]

# the simulator settings that signoff gives its own deck benches
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


def deck(header, netlist, bench, params=""):
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]

    # The corner's header goes last, so that its vdd overrides the deck's default.
    return "\n".join([lines[0], f".include {netlist}", *body, f".include {header}", params, ".end", ""])


def start(where, text):
    where.mkdir(exist_ok=True)
    (where / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    (where / "run.sp").write_text(text)
    log = open(where / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT), log


def finish(runs, writes):
    """Waits for every run and names each one that failed or left a file unwritten."""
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
    if failed:
        raise MeasureError("; ".join(failed))


def run_model(folder, params, frequency):
    """The model's figures at each level, from one compiled run driver."""
    program = folder / "ronzgf_run.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), *[str(ROOT / source) for source in MODEL_SOURCES]],
                           capture_output=True, text=True)
    if build.returncode != 0 or not program.is_file():
        raise MeasureError(f"iverilog failed on the model: {(build.stderr or build.stdout).strip()[:300]}")
    found = {}
    for level, current in LEVELS.items():
        run = subprocess.run(["vvp", "-n", str(program), f"+params={params}", f"+freq={frequency:.9g}",
                              f"+level={current:.9g}", f"+trace={folder / f'model_{level}.txt'}"],
                             capture_output=True, text=True, timeout=600)
        (folder / f"model_{level}.log").write_text(run.stdout + run.stderr)
        label = f"the model at {level}"
        if run.returncode != 0:
            error = [line for line in (run.stdout + run.stderr).splitlines() if line.startswith("Error")]
            raise MeasureError(f"{label} exited {run.returncode}: {error[0] if error else 'no Error line'}")
        found[level] = model_figures(run.stdout, label)
    return found


def figures(folder, corner, header, netlist):
    runs = {name: start(folder / name, deck(header, netlist, bench)) for name, bench in BLOCKS.items()}
    finish(runs, WRITES)

    # Compression at Q=1 needs the Q=1 centre from the test-mode run, so it runs alone after the blocks.
    frequency = model_params.centre_q1(folder / "testmode")[0]
    runs = {"compression": start(folder / "compression",
                                 deck(header, netlist, "model_compression.sp", f".param fc={frequency:.9g}"))}
    finish(runs, {"compression": ["model_compression.txt"]})

    params = model_params.build(folder / "testmode", folder / "agc_law", folder / "detector", folder / "compression",
                                corner)
    path = folder / "model_params.txt"
    model_params.write(path, params)
    frequency = params["cf_qmax_hz"]
    model = run_model(folder, path, frequency)

    # Each level starts from the capacitor voltage at the model's settled Ipd.
    table = model_params.cap_table(folder / "detector")
    runs = {}
    for level, current in LEVELS.items():
        ipd = min(max(model[level]["ipd"], table[0][0]), table[0][-1])
        start_v = model_params.cap_voltage(ipd, table)
        text = deck(header, netlist, "model_channel.sp",
                    f".param fc={frequency:.9g} amp={current * math.sqrt(2):.9g} vcap={start_v:.6f}")
        runs[level] = start(folder / f"channel_{level}", text)
    finish(runs, {level: ["model_channel.txt"] for level in LEVELS})

    transistor, found = {}, {}
    for level in LEVELS:
        gain, cap = transistor_run(folder / f"channel_{level}", frequency, f"the transistors at {level}")
        transistor[level] = gain
        found[f"model_{level}_db"] = model[level]["gain_db"]
        found[f"transistor_{level}_db"] = gain
        found[f"model_{level}_ipd_na"] = model[level]["ipd"] * 1e9
        found[f"transistor_{level}_ipd_na"] = ipd_from_cap(cap, table) * 1e9
        found[f"model_{level}_q"] = model[level]["q"]
    worst = worst_error({level: model[level]["gain_db"] for level in LEVELS}, transistor)[1]

    readable = {
        "f0_q1_khz": params["f0_q1_hz"] / 1e3, "q_q1": params["q_q1"],
        "f0_qmax_khz": params["f0_qmax_hz"] / 1e3, "q_qmax": params["q_qmax"],
        "gain_db": 20 * math.log10(params["gain"]), "iq_floor": params["iq_floor"],
        "det_gain": params["det_gain"], "det_floor_na": params["det_floor_a"] * 1e9,
        "attack_ms": params["attack_s"] * 1e3, "release_ms": params["release_s"] * 1e3,
        "cf_qmax_khz": frequency / 1e3,
        "compression_top_db": 20 * math.log10(params["compression"][-1][1]),
    }
    return {"gain_error_db": abs(worst)} | found | readable


def main():
    try:
        folder, corner = Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"Error: {missing} is not set, so this runs only under signoff")
    try:
        emit(figures(folder, corner, header, netlist))
    except MeasureError as error:
        sys.exit(f"Error: {error}")


if __name__ == "__main__":
    main()
