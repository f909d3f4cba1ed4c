import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

MEASURE = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(MEASURE))

from waves import MeasureError, read_table, read_values  # noqa: E402

SCRIPTS = ["testmode", "agc_gain", "thd", "psr", "agc_step", "ringdown", "power", "channel", "startup", "noise", "testmux",
           "compression", "quiet"]


def test_real_and_complex_columns(tmp_path):
    (tmp_path / "ac.txt").write_text(" frequency v(y) v(y) i(vx)\n 1.0e+01 1.0 -2.0 3.0\n 2.0e+01 0.5 0.25 4.0\n")
    table = read_table("ac.txt", tmp_path)
    assert table.names == ["frequency", "v(y)", "i(vx)"]
    assert np.allclose(table.scale, [10, 20])
    assert np.allclose(table["v(y)"], [1 - 2j, 0.5 + 0.25j])
    assert np.allclose(table["i(vx)"], [3, 4])


def test_header_is_case_blind(tmp_path):
    (tmp_path / "t.txt").write_text("time I(Vout)\n0 1\n1 2\n")
    assert np.allclose(read_table("t.txt", tmp_path)["i(vout)"], [1, 2])


@pytest.mark.parametrize("text, words", [
    ("time i(vout)\n0 1\n1 2 3\n", "line 3 has 3 columns"),
    ("time i(vout)\n0 1\n1 abc\n", "line 3 is not a row of numbers"),
    ("time i(vout)\n0 1\n1 nan\n", "nan"),
    ("time i(vout)\n", "no data rows"),
])
def test_garbled_table(tmp_path, text, words):
    (tmp_path / "t.txt").write_text(text)
    with pytest.raises(MeasureError, match=words):
        read_table("t.txt", tmp_path)


def test_missing_table_and_column(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_table("absent.txt", tmp_path)
    (tmp_path / "t.txt").write_text("time i(vout)\n0 1\n1 2\n")
    with pytest.raises(MeasureError, match="no column i\\(vin\\)"):
        read_table("t.txt", tmp_path)["i(vin)"]


def test_values(tmp_path):
    (tmp_path / "cf.txt").write_text("cf_qmax_hz = 3701.73\ncf_q1_hz = 2999.71\n")
    assert read_values("cf.txt", tmp_path) == {"cf_qmax_hz": 3701.73, "cf_q1_hz": 2999.71}
    (tmp_path / "bad.txt").write_text("cf_qmax_hz = $&cf\n")
    with pytest.raises(MeasureError, match="line 1"):
        read_values("bad.txt", tmp_path)
    with pytest.raises(MeasureError, match="missing"):
        read_values("absent.txt", tmp_path)


def run(script, folder):
    return subprocess.run([sys.executable, str(MEASURE / f"{script}.py")], cwd=folder, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


@pytest.mark.parametrize("script", SCRIPTS)
def test_script_without_files_fails(tmp_path, script):
    done = run(script, tmp_path)
    assert done.returncode != 0
    assert "Error:" in done.stderr and "missing" in done.stderr
    assert "=" not in done.stdout


@pytest.mark.parametrize("script", SCRIPTS)
def test_script_with_garbled_files_fails(tmp_path, script):
    for name in ["cf.txt", "mux_dc.txt"]:
        (tmp_path / name).write_text("cf_qmax_hz = 3700\ncf_q1_hz = 3000\nt10_s = 0.03\nt11_s = 0.035\niout_a = 1e-8\nitp_a = 1e-9\nquiet_itp_a = 3e-10\n")
    for name in ["testmode_q1", "testmode_qmax", "gain_50pa", "gain_100pa", "gain_100na_qmax", "gain_100na_q1", "thd_q1",
                 "thd_qmax", "psr_input", "psr_supply", "agc_step", "ringdown", "power", "channel_04", "channel_08",
                 "channel_open", "startup", "noise_ac", "noise_spectrum", "mux_direct_04", "mux_tp_04", "mux_direct_08",
                 "mux_tp_08", "mux_tone", "compression_2na", "compression_200na", "quiet"]:
        (tmp_path / f"{name}.txt").write_text("time i(vin) i(vout)\n0 0 0\n1e-5 1e-9 garbled\n")
    for pair in ["pair1", "pair2"]:
        (tmp_path / pair).mkdir()
        (tmp_path / pair / "cf.txt").write_text("cf_qmax_hz = 3700\n")
        (tmp_path / pair / "agc_step.txt").write_text("time i(vin) i(vout)\n0 0 0\n1e-5 1e-9 garbled\n")
    done = run(script, tmp_path)
    assert done.returncode != 0
    assert "Error:" in done.stderr and "line 3" in done.stderr
    assert "=" not in done.stdout
