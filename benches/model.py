"""Model bench: block simulations give the model its parameters, and the model is compared with the transistors."""

import math
import os
import subprocess
import sys
from pathlib import Path

from command_decks import deck, environment, finish, start

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "measure"))

import model_params  # noqa: E402
from model_compare import LEVELS, ipd_from_cap, model_figures, transistor_run, worst_error  # noqa: E402
from waves import MeasureError, emit  # noqa: E402

BLOCKS = {"testmode": "testmode.sp", "agc_law": "agc_law.sp", "detector": "detector.sp"}
WRITES = {"testmode": ["testmode_q1.txt", "testmode_qmax.txt"], "agc_law": ["agc_law.txt"],
          "detector": ["detector.txt", "detector_dc.txt"]}
MODEL_SOURCES = ["model/ronzgf.sv", "model/ronzgf_run.sv"]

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


def simulate(runs, writes):
    failed = finish(runs, writes)
    if failed:
        raise MeasureError("; ".join(failed))


def figures(folder, corner, header, netlist):
    runs = {name: start(ROOT, folder / name, deck(ROOT, bench, header, netlist)) for name, bench in BLOCKS.items()}
    simulate(runs, WRITES)

    # Compression at Q=1 needs the Q=1 centre from the test-mode run, so it runs alone after the blocks.
    frequency = model_params.centre_q1(folder / "testmode")[0]
    text = deck(ROOT, "model_compression.sp", header, netlist, [f".param fc={frequency:.9g}"])
    simulate({"compression": start(ROOT, folder / "compression", text)}, {"compression": ["model_compression.txt"]})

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
        text = deck(ROOT, "model_channel.sp", header, netlist,
                    [f".param fc={frequency:.9g} amp={current * math.sqrt(2):.9g} vcap={start_v:.6f}"])
        runs[level] = start(ROOT, folder / f"channel_{level}", text)
    simulate(runs, {level: ["model_channel.txt"] for level in LEVELS})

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
    root, folder, header, netlist = environment()
    corner = os.environ.get("SIGNOFF_CORNER") or sys.exit("Error: SIGNOFF_CORNER is not set, so this runs only under signoff")
    try:
        emit(figures(folder, corner, header, netlist))
    except MeasureError as error:
        sys.exit(f"Error: {error}")


if __name__ == "__main__":
    main()
