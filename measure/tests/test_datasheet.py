import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

LIMITS = """kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0

[[spec]]
name = "gain_50pa"
figure = "agc_gain.gain_50pa_db"
min = 40
unit = "dB"
about = "peak gain, 50 pA input"

[[spec]]
name = "thd_200na"
figure = "thd.thd_pct"
max = 5
unit = "%"
samples = 2
corners = ["tt"]
reason = "mismatch"
about = "THD at 200 nA peak"

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 2
unit = "dB"
about = "model against transistors"

[[spec]]
name = "noise"
figure = "noise.input_pa"
max = 10
unit = "pA"
stretch = true
about = "input noise"
"""

CONFIG = """include = "limits.toml"

[[cell]]
name = "ronzgf_biquad_2p1z"
layout = "build/gds/ronzgf_biquad_2p1z.gds"

[[bench]]
name = "agc_gain"
deck = "benches/agc_gain.sp"

[[bench]]
name = "thd"
deck = "benches/thd.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "splitter"
deck = "benches/splitter.sp"

[[spec]]
name = "split"
figure = "splitter.error_pct"
min = -1
max = 1
unit = "%"
about = "splitter alone"
"""

VALUES = """row,where,value,unit,netlist
gain_50pa,tt,44.1,dB,schematic
gain_50pa,ss_cold,43.4,dB,schematic
thd_200na,tt sample 1,5.6,%,schematic
thd_200na,tt sample 2,4.1,%,schematic
noise,tt,6.3,pA,schematic
split,tt,0.2,%,schematic
"""

DOCUMENT = f"""# ronzgf

Before.

{datasheet.CHARACTERISTICS[0]}
old table
{datasheet.CHARACTERISTICS[1]}

{datasheet.DYNAMIC_RANGE[0]}
old range
{datasheet.DYNAMIC_RANGE[1]}

After.
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "ronzgf.toml").write_text(CONFIG)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "harness.inc").write_text("X1 a b ronzgf\n")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "ronzgf.spice").write_text(".subckt ronzgf a b\nXbp a b ronzgf_biquad_2p1z\n.ends\n")
    for name in ("agc_gain", "thd", "noise"):
        (tmp_path / "benches" / f"{name}.sp").write_text("* deck\n.include benches/harness.inc\n.include cells/ronzgf.spice\n")
    (tmp_path / "benches" / "splitter.sp").write_text("* splitter alone\nX1 a b ronzgf_splitter\n")
    (tmp_path / "values.csv").write_text(VALUES)
    (tmp_path / "pending").write_text("ronzgf:spec:thd_200na  open after four attempts\nmodel  not written yet\n")
    (tmp_path / "datasheet.md").write_text(DOCUMENT)
    return tmp_path


def loaded(values=VALUES, folder=None):
    rows, corners = datasheet.load_rows(Path("ronzgf.toml"), Path.cwd())
    Path("values.csv").write_text(values)
    return {row.name: row for row in datasheet.read_values("values.csv", rows, corners)}


def test_rows_keep_their_limits_views_and_groups(project):
    rows = loaded()
    assert rows["gain_50pa"].low == 40 and rows["gain_50pa"].high is None and rows["gain_50pa"].locked
    assert rows["gain_50pa"].view == datasheet.EXTRACTED
    assert rows["model_gain"].view == "model"
    assert rows["split"].view == "schematic" and not rows["split"].locked
    assert rows["noise"].stretch
    assert rows["thd_200na"].values == [("tt sample 1", 5.6), ("tt sample 2", 4.1)]


@pytest.mark.parametrize("first, second", [("43.4", "44.1"), ("44.1", "43.4")])
def test_summary_finds_least_and_greatest_in_either_order(project, first, second):
    values = f"row,where,value,unit,netlist\ngain_50pa,ss_cold,{first},dB,schematic\ngain_50pa,tt,{second},dB,schematic\n"
    row = loaded(values)["gain_50pa"]
    typical, spread, status = datasheet.summary(row, False)
    assert typical == second
    assert spread == "43.4 to 44.1"
    assert status == "met"


@pytest.mark.parametrize("first, second", [("5.6", "4.1"), ("4.1", "5.6")])
def test_summary_misses_on_any_sample(project, first, second):
    values = f"row,where,value,unit,netlist\nthd_200na,tt sample 1,{first},%,schematic\nthd_200na,tt sample 2,{second},%,schematic\n"
    row = loaded(values)["thd_200na"]
    assert datasheet.summary(row, True) == ("samples only", "4.1 to 5.6", "missed, pending")


def test_summary_of_a_row_without_values(project):
    row = loaded()["model_gain"]
    assert datasheet.summary(row, False) == ("", "", "not measured in this run")


def test_limits_read_as_words(project):
    rows = loaded()
    assert datasheet.limit_text(rows["gain_50pa"]) == "≥ 40"
    assert datasheet.limit_text(rows["thd_200na"]) == "≤ 5"
    assert datasheet.limit_text(rows["split"]) == "-1 to 1"


def test_pending_marks_the_rows_that_stand_on_it(project):
    keys = datasheet.read_pending("pending")
    rows = loaded()
    assert keys == ["ronzgf:spec:thd_200na", "model"]
    assert datasheet.is_pending(rows["thd_200na"], keys, "ronzgf")
    assert not datasheet.is_pending(rows["gain_50pa"], keys, "ronzgf")
    assert datasheet.is_pending(rows["gain_50pa"], ["ronzgf:spec:gain_*"], "ronzgf")


@pytest.mark.parametrize("line, message", [
    ("gain_50pa,tt,forty,dB,schematic", "where a number belongs"),
    ("gain_50pa,tt,44.1,dB", "4 fields"),
    ("gain_50pa,tt,44.1,dB,schematic,extra", "6 fields"),
    ("gain_50pa,fast,44.1,dB,schematic", "where a corner"),
    ("gain_50pa,tt,44.1,mV,schematic", "in 'mV'"),
    ("gain_60pa,tt,44.1,dB,schematic", "does not define"),
    ("gain_50pa,tt,nan,dB,schematic", "finite"),
    ("gain_50pa,tt,44.1,dB,drawn", "netlist"),
])
def test_a_garbled_line_fails(project, line, message):
    with pytest.raises(DatasheetError, match=message):
        loaded(f"row,where,value,unit,netlist\n{line}\n")


def test_a_missing_column_in_the_header_fails(project):
    with pytest.raises(DatasheetError, match="header"):
        loaded("row,where,value,unit\ngain_50pa,tt,44.1,dB\n")


def test_a_missing_values_file_fails(project):
    rows, corners = datasheet.load_rows(Path("ronzgf.toml"), Path.cwd())
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.read_values("missing.csv", rows, corners)


def test_a_garbled_pending_line_fails(project):
    Path("pending").write_text("ronzgf:spec:thd_200na\n")
    with pytest.raises(DatasheetError, match="line 1"):
        datasheet.read_pending("pending")


def test_a_missing_deck_fails(project):
    Path("benches/thd.sp").unlink()
    with pytest.raises(DatasheetError, match="benches/thd.sp"):
        datasheet.load_rows(Path("ronzgf.toml"), Path.cwd())


def test_main_fills_the_table_and_keeps_the_rest(project):
    assert datasheet.main(["--values", "values.csv", "--run", "run A", "--config", "ronzgf.toml",
                           "--pending", "pending", "--document", "datasheet.md"]) == 0
    text = Path("datasheet.md").read_text()
    assert text.startswith("# ronzgf\n\nBefore.\n") and text.endswith("After.\n")
    assert "old table" not in text and "old range" in text
    assert "Values from run A." in text
    table = [line for line in text.splitlines() if line.startswith("| ")]
    assert table[0].startswith("| Parameter |")
    names = [line.split("`")[1] for line in table[1:]]
    assert names == ["gain_50pa", "thd_200na", "model_gain", "noise", "split"]
    assert "| not measured in this run |" in table[3]
    assert "Input noise (stretch)" in table[4]


def test_main_states_the_dynamic_range(project):
    Path("thd.csv").write_text("level_a,peak_a,case,thd_pct,gain_db\n"
                               "1e-10,1.4142e-10,q1,1,40\n1e-10,1.4142e-10,qmax,2,41\n"
                               "1e-08,1.4142e-08,q1,4,20\n1e-08,1.4142e-08,qmax,3,21\n"
                               "1e-06,1.4142e-06,q1,6,0\n1e-06,1.4142e-06,qmax,8,1\n")
    assert datasheet.main(["--values", "values.csv", "--run", "run A", "--config", "ronzgf.toml", "--pending", "pending",
                           "--document", "datasheet.md", "--thd", "thd.csv", "--thd-run", "sweep B"]) == 0
    text = Path("datasheet.md").read_text()
    assert "old range" not in text
    # 4% at 10 nA and 8% at 1 uA put 5% at 10^-7.5 A, 31.6 nA, which is 74.0 dB over 6.3 pA
    assert "at 31.6 nA rms" in text and "74.0 dB" in text
    assert "| 10 nA | 14.1 nA | 4.00% | 3.00% | 20.0 dB | 21.0 dB |" in text


def test_main_fails_without_the_markers(project):
    Path("datasheet.md").write_text("# ronzgf\n")
    assert datasheet.main(["--values", "values.csv", "--run", "run A", "--config", "ronzgf.toml",
                           "--pending", "pending", "--document", "datasheet.md"]) == 1
    assert Path("datasheet.md").read_text() == "# ronzgf\n"


def test_the_project_rows_load():
    rows, corners = datasheet.load_rows(ROOT / "signoff" / "ronzgf.toml", ROOT)
    names = [row.name for row in rows]
    assert corners == ["tt", "ss_cold", "ff_hot"]
    assert {"cf_q1", "gain_50pa", "thd_200na", "psr", "model_gain", "noise"} <= set(names)
    assert len(names) == len(set(names))
