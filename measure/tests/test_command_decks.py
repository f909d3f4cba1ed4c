import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from command_decks import deck, finish  # noqa: E402


class Done:
    def __init__(self, code):
        self.code = code

    def wait(self):
        return self.code


def bench(root, text):
    (root / "benches").mkdir()
    (root / "benches" / "probe.sp").write_text(text)


def run(folder, name, code, log_text, files=()):
    where = folder / name
    where.mkdir()
    (where / "run.log").write_text(log_text)
    for file in files:
        (where / file).write_text("time v\n0 0\n")
    return Done(code), open(where / "run.log", "a")


def test_deck_puts_the_netlist_first_and_the_header_last(tmp_path):
    bench(tmp_path, "* probe deck\n.param vdd=1.8\nV1 a 0 {vdd}\n.END\n")
    lines = deck(tmp_path, "probe.sp", "/corner/header.spice", "/corner/cells.spice", [".param level=2"]).splitlines()
    assert lines[0] == "* probe deck"
    assert lines[1] == ".include /corner/cells.spice"
    assert lines.index(".include /corner/header.spice") > lines.index("V1 a 0 {vdd}")
    assert lines[-2:] == [".param level=2", ".end"]
    assert [line.lower() for line in lines].count(".end") == 1


def test_deck_of_a_missing_bench_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    with pytest.raises(FileNotFoundError):
        deck(tmp_path, "absent.sp", "h", "n")


def test_finish_names_each_failed_run(tmp_path):
    runs = {
        "good": run(tmp_path, "good", 0, "done\n", ["out.txt"]),
        "crashed": run(tmp_path, "crashed", 1, "done\n", ["out.txt"]),
        "printed": run(tmp_path, "printed", 0, "Error: no convergence\n", ["out.txt"]),
        "silent": run(tmp_path, "silent", 0, "done\n"),
    }
    failed = finish(runs, {name: ["out.txt"] for name in runs})
    assert failed == ["crashed: exit 1, no error line", "printed: exit 0, Error: no convergence",
                      "silent: exit 0, no out.txt"]


def test_finish_passes_runs_that_wrote_everything(tmp_path):
    runs = {name: run(tmp_path, name, 0, "done\n", ["a.txt", "b.txt"]) for name in ("one", "two")}
    assert finish(runs, {"one": ["a.txt", "b.txt"], "two": ["b.txt", "a.txt"]}) == []


def test_finish_without_a_log_fails(tmp_path):
    process, log = run(tmp_path, "lost", 0, "done\n", ["out.txt"])
    (tmp_path / "lost" / "run.log").unlink()
    with pytest.raises(FileNotFoundError):
        finish({"lost": (process, log)}, {"lost": ["out.txt"]})
