import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

MEASURE = Path(__file__).resolve().parents[1]
ROOT = MEASURE.parent
sys.path.insert(0, str(MEASURE))

from model_compare import ipd_from_cap, model_figures, transistor_run, worst_error  # noqa: E402
from waves import MeasureError  # noqa: E402

PRINTED = "gain_db = 41.2220\nipd = 1.226442e-09\nq = 3.01906\nf0_hz = 3412.134\n"


def test_model_figures():
    assert model_figures(PRINTED) == {"gain_db": 41.222, "ipd": 1.226442e-09, "q": 3.01906, "f0_hz": 3412.134}


@pytest.mark.parametrize("text, message", [
    ("Error: not settled within 4000 cycles\n", "not settled"),
    (PRINTED.replace("q = 3.01906\n", ""), "no q"),
    (PRINTED.replace("41.2220", "41.2x"), "not a number"),
    (PRINTED + "gain_db = 40\n", "twice"),
    (PRINTED.replace("1.226442e-09", "-1e-9"), "settled Ipd"),
    ("", "no gain_db"),
])
def test_model_figures_refuse_a_bad_run(text, message):
    with pytest.raises(MeasureError, match=message):
        model_figures(text)


@pytest.mark.parametrize("model, transistor, level, error", [
    ({"100pa": 41.2, "3na": 21.9, "100na": 4.9}, {"100pa": 40.0, "3na": 18.6, "100na": -2.9}, "100na", 7.8),
    ({"100pa": 40.0, "3na": 18.6, "100na": -2.9}, {"100pa": 41.2, "3na": 21.9, "100na": 4.9}, "100na", -7.8),
    ({"100pa": 35.0, "3na": 21.9, "100na": 4.9}, {"100pa": 40.0, "3na": 18.6, "100na": 4.0}, "100pa", -5.0),
    ({"100pa": 40.0, "3na": 18.6, "100na": 4.0}, {"100pa": 35.0, "3na": 21.9, "100na": 4.9}, "100pa", 5.0),
    ({"100pa": 40.0, "3na": 20.0, "100na": 1.0}, {"100pa": 40.5, "3na": 18.0, "100na": 0.0}, "3na", 2.0),
])
def test_worst_level_either_way(model, transistor, level, error):
    found = worst_error(model, transistor)
    assert found[0] == level and found[1] == pytest.approx(error)


def test_worst_needs_the_same_levels():
    with pytest.raises(MeasureError, match="levels"):
        worst_error({"100pa": 40.0, "3na": 20.0}, {"100pa": 40.0, "3na": 20.0, "100na": 0.0})
    with pytest.raises(MeasureError, match="finite"):
        worst_error({"100pa": float("nan")}, {"100pa": 40.0})


def channel_run(folder, gain_db, drift_db=0.0, cap=0.2, name="model_channel.txt"):
    """18 cycles at 3341.69 Hz on uneven time steps, the output gain_db above the input and shifted in phase."""
    frequency = 3341.69
    steps = np.random.default_rng(5).uniform(2e-6, 9e-6, 2000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= 18 / frequency]
    source = 141.42e-12 * np.sin(2 * np.pi * frequency * time)
    scale = 10 ** ((gain_db + drift_db * time * frequency / 18) / 20)
    output = -scale * 141.42e-12 * np.sin(2 * np.pi * frequency * time + 0.7)
    capacitor = cap + 1e-3 * np.sin(4 * np.pi * frequency * time)
    np.savetxt(folder / name, np.column_stack([time, source, output, capacitor]),
               header="time i(vin) i(vout) v(x1.xlpf.cap)", comments="", fmt="%.12e")
    return frequency


def test_transistor_gain_and_capacitor(tmp_path):
    frequency = channel_run(tmp_path, 39.98, cap=0.1867)
    gain, cap = transistor_run(tmp_path, frequency, "100pa")
    assert gain == pytest.approx(39.98, abs=0.01)
    assert cap == pytest.approx(0.1867, abs=1e-4)


def test_transistor_run_unsettled_or_missing_fails(tmp_path):
    frequency = channel_run(tmp_path, 39.98, drift_db=1.0)
    with pytest.raises(MeasureError, match="not settled"):
        transistor_run(tmp_path, frequency, "100pa")
    (tmp_path / "model_channel.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        transistor_run(tmp_path, frequency, "100pa")


def test_ipd_from_capacitor():
    table = (np.array([0.6e-9, 6e-9, 60e-9]), np.array([0.16, 0.236, 0.312]))
    assert ipd_from_cap(0.198, table) == pytest.approx(np.sqrt(0.6e-9 * 6e-9), rel=1e-9)
    with pytest.raises(MeasureError, match="outside"):
        ipd_from_cap(0.1, table)


def test_bench_needs_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, capture_output=True,
                          text=True, env=environment)
    assert done.returncode != 0 and "only under signoff" in done.stderr and "=" not in done.stdout


def test_bench_deck_puts_the_corner_last(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.syspath_prepend(str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    text = bench.deck(ROOT, "model_channel.sp", "HEADER.spice", "CELLS.spice", [".param fc=3341.69"])
    lines = text.splitlines()
    assert lines[0].startswith("* ronzgf") and lines[1] == ".include CELLS.spice"
    assert lines[-3:] == [".include HEADER.spice", ".param fc=3341.69", ".end"]
    assert sum(line.strip().lower() == ".end" for line in lines) == 1
