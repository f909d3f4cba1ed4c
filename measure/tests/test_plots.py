import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))

import plots  # noqa: E402
from plots import PlotError  # noqa: E402


def test_read_csv_takes_columns_by_name(tmp_path):
    (tmp_path / "step.csv").write_text("pair,time_s,level_a,gain_db,ipd_a\n1,0.0,5e-11,40,1e-9\n2,0.06,1e-7,0.5,3e-9\n")
    data = plots.read_csv(tmp_path / "step.csv", ["time_s", "gain_db"], ["pair"])
    assert np.allclose(data["time_s"], [0.0, 0.06])
    assert np.allclose(data["gain_db"], [40, 0.5])
    assert data["pair"] == ["1", "2"]


@pytest.mark.parametrize("text, message", [
    ("level_a,freq_hz\n5e-11,1000\n", "no column gain_db"),
    ("level_a,freq_hz,gain_db\n5e-11,1000\n", "2 fields"),
    ("level_a,freq_hz,gain_db\n5e-11,1000,high\n", "not a number"),
    ("level_a,freq_hz,gain_db\n5e-11,1000,inf\n", "finite"),
    ("level_a,freq_hz,gain_db\n", "no data rows"),
    ("", "empty"),
])
def test_read_csv_refuses_a_garbled_file(tmp_path, text, message):
    (tmp_path / "response.csv").write_text(text)
    with pytest.raises(PlotError, match=message):
        plots.read_csv(tmp_path / "response.csv", ["level_a", "freq_hz", "gain_db"])


def test_a_missing_input_fails_before_drawing(tmp_path, capsys):
    assert plots.main(["response", "--csv", str(tmp_path / "response.csv"), "--run", "run A",
                       "--out", str(tmp_path / "response.png")]) == 1
    assert "cannot be read" in capsys.readouterr().err
    assert not (tmp_path / "response.png").exists()


def test_a_missing_run_folder_fails(tmp_path, capsys):
    assert plots.main(["psr", "--folder", str(tmp_path), "--run", "run A", "--out", str(tmp_path / "psr.png")]) == 1
    assert "psr_input.txt is missing" in capsys.readouterr().err


def test_level_labels():
    assert plots.level_label(50e-12) == "50 pA"
    assert plots.level_label(3e-9) == "3 nA"
    assert plots.level_label(1e-6) == "1 uA"


def write_pair(folder, name, gain_db, frequency=3300.0, stop=0.15):
    where = folder / name
    where.mkdir(parents=True)
    (where / "cf.txt").write_text(f"cf_qmax_hz = {frequency}\n")
    time = np.linspace(0, stop, int(stop * frequency * 40) + 1)
    source = 1e-9 * np.sin(2 * np.pi * frequency * time)
    rows = np.column_stack([time, source, 10 ** (gain_db / 20) * source])
    np.savetxt(where / "agc_step.txt", rows, header="time i(vin) i(vout)", comments="", fmt="%.12e")


def test_bench_steps_reads_each_pair_on_the_model_time_axis(tmp_path):
    write_pair(tmp_path, "pair1", 40.0)
    write_pair(tmp_path, "pair2", 20.0)
    found = plots.bench_steps(tmp_path)
    assert set(found) == {"50pA_5nA", "1nA_100nA"}
    time, gains = found["50pA_5nA"]
    assert np.allclose(gains, 40.0, atol=0.01) and np.allclose(found["1nA_100nA"][1], 20.0, atol=0.01)
    assert time[0] == pytest.approx(5e-3 + 0.5 / 3300.0 + 30e-3)


def test_bench_steps_needs_both_pairs(tmp_path):
    write_pair(tmp_path, "pair1", 40.0)
    with pytest.raises(PlotError, match="pair2"):
        plots.bench_steps(tmp_path)
