# Bench time script

import os
import resource
import subprocess
import sys
from pathlib import Path

import pytest

import bench_times

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "bench_times.py"


def run_folder(spec, bench, run, wall, cpu, marker="run.sp"):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / marker).write_text("* run\n")
    (folder / bench_times.TIME_FILE).write_text(f"wall_s = {wall}\ncpu_s = {cpu}\n")
    return folder


def rows(text):
    """Table rows as {second column: [columns]}."""
    found = {}
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        found[cells[1]] = cells
    return found


def test_known_table(tmp_path):
    print("bench times: two corners, a command bench and a fault rerun")
    output = tmp_path / "jacana_wake"
    run_folder(output / "spec", "wake", "ss_cold", 120, 100)
    run_folder(output / "spec", "wake", "tt", 180, 150)
    run_folder(output / "spec", "model", "tt", 540, 1500, marker="command.log")
    run_folder(output / "faults" / "model_vbc" / "run" / "spec", "model_wake", "tt", 300, 900, marker="command.log")
    table = rows(bench_times.table([output]))
    assert table["wake"][2:] == ["2", "3.0", "5.0", "4.2"]
    assert table["model"][2:] == ["1", "9.0", "9.0", "25.0"]
    assert table["fault model_vbc (model_wake)"][2:] == ["1", "5.0", "5.0", "15.0"]
    assert table[""][5] == "44.2"


@pytest.mark.parametrize("first, second", [(120, 180), (180, 120)])
def test_longest_run_either_order(tmp_path, first, second):
    print(f"bench times: longest of {first} s and {second} s")
    output = tmp_path / "jw_core"
    run_folder(output / "spec", "noise", "ss_cold", first, 10)
    run_folder(output / "spec", "noise", "tt", second, 10)
    assert rows(bench_times.table([output]))["noise"][3] == "3.0"


def test_missing_time_file_fails(tmp_path, capsys):
    print("bench times: a run with no time file")
    output = tmp_path / "jacana_wake"
    folder = run_folder(output / "spec", "ac", "tt", 5, 4)
    run_folder(output / "spec", "ac", "ff_hot", 5, 4)
    (folder / bench_times.TIME_FILE).unlink()
    assert bench_times.main(["table", str(output)]) == 1
    assert "run_time.txt: no such file" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["wall_s = 5\ncpu_s = four\n", "wall_s = 5\n", "wall_s = 5\ncpu_s = 4\ncpu_s = 4\n",
                                  "wall_s = -5\ncpu_s = 4\n", "Total elapsed time (seconds) = 5\n"])
def test_garbled_time_file_fails(tmp_path, text):
    print(f"bench times: garbled time file {text!r}")
    output = tmp_path / "jacana_wake"
    folder = run_folder(output / "spec", "ac", "tt", 5, 4)
    (folder / bench_times.TIME_FILE).write_text(text)
    assert bench_times.main(["table", str(output)]) == 1


def test_no_spec_folder_fails(tmp_path):
    print("bench times: an output folder whose spec check never ran")
    (tmp_path / "jacana_wake").mkdir()
    assert bench_times.main(["table", str(tmp_path / "jacana_wake")]) == 1


def test_mark_outside_ngspice_fails(tmp_path, monkeypatch):
    print("bench times: mark with no ngspice above it")
    monkeypatch.chdir(tmp_path)
    assert bench_times.main(["mark"]) == 1
    assert not (tmp_path / bench_times.TIME_FILE).exists()


def test_mark_from_a_deck(tmp_path):
    print("bench times: a deck's shell line records its ngspice run")
    (tmp_path / "run.sp").write_text(
        "* busy deck\nr1 a 0 1k\nv1 a 0 sin(0 1 1meg)\n.control\nset num_threads=1\ntran 1n 600u\n"
        f"shell {sys.executable} {SCRIPT} mark\n.endc\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, check=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    times = bench_times.read_times(tmp_path / bench_times.TIME_FILE)
    # The mark reads ngspice before it exits, so it misses only the shell line and the exit
    assert 0.2 < used
    assert times["cpu_s"] == pytest.approx(used, rel=0.25, abs=0.1)
    assert times["wall_s"] >= times["cpu_s"] - 0.05


def test_run_records_children_and_status(tmp_path, monkeypatch):
    print("bench times: run times a command and passes its status on")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    busy = "import sys; sum(range(20_000_000)); sys.exit(3)"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert bench_times.main(["run", "--", sys.executable, "-c", busy]) == 3
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    times = bench_times.read_times(tmp_path / bench_times.TIME_FILE)
    assert times["cpu_s"] == pytest.approx(used, abs=0.02)
    assert times["wall_s"] >= times["cpu_s"] - 0.05


def test_run_without_signoff_fails(tmp_path, monkeypatch):
    print("bench times: run outside signoff")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench_times.main(["run", "--", "true"]) == 1
    assert os.listdir(tmp_path) == []
