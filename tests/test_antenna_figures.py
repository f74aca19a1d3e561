# Antenna figures script

import shutil
from pathlib import Path

import pytest

import antenna_figures

# Logs of layout/antenna.tcl on the drawn core as Magic wrote them. clean.log is under the kit's own
# rules; the two others come from a copy of the kit's tech file with the metal1 to metal3 sidewall
# ratio lowered from 400 to 2 and to 0.5, so that the check finds violations on the core's own gates.
CASES = Path(__file__).resolve().parent / "cases" / "antenna"


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    return tmp_path


def figures(path, capsys, code):
    assert antenna_figures.main([str(path)]) == code
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return dict(line.split(" = ") for line in lines)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_clean_core(run, capsys):
    print("antenna: the drawn core under the kit's rules")
    printed = figures(run / "clean.log", capsys, 0)
    assert printed == {"devices": "282", "violations": "0", "nets": "none"}


@pytest.mark.parametrize("log, count, nets", [
    ("metal_ratio_2.log", "2", "G1 Q"),
    ("metal_ratio_0p5.log", "7", "G1 G2 G3 G4 Q VBC"),
])
def test_violations_fail(run, capsys, log, count, nets):
    print(f"antenna: {count} violations in {log}")
    printed = figures(run / log, capsys, 1)
    assert printed == {"devices": "282", "violations": count, "nets": nets}


def test_missing_log_fails(run):
    assert antenna_figures.main([str(run / "none.log")]) == 1


def test_empty_log_fails(run):
    (run / "empty.log").write_text("\n\n")
    assert antenna_figures.main([str(run / "empty.log")]) == 1


@pytest.mark.parametrize("log, old, new", [
    ("metal_ratio_2.log", "ratio 571.419 >", "ratio 571.4l9 >"),
    ("metal_ratio_2.log", "Gate rect (3083 600)", "Gate rect (3083, 600)"),
    ("metal_ratio_2.log", "Antenna rect (1892 380) to (3440 460)\n", ""),
    ("metal_ratio_2.log", "antenna: gate 3083 600 3113 1600 G1", "antenna: gate 3083 600 3113 1601 G1"),
    ("metal_ratio_2.log", "antenna: gate 13408 2200 13448 3200 Q", "antenna: gate 13408 2200 13448 3200 Q X"),
    ("metal_ratio_2.log", "antennacheck finished.", "antennacheck finish"),
    ("clean.log", "antenna: checked jw_core, 0 feedback areas", "antenna: checked jw_core, 3 feedback areas"),
    ("clean.log", "antenna: checked jw_core, 0 feedback areas", ""),
    ("clean.log", "extracted 282 devices", "extracted 0 devices"),
    ("clean.log", "Running antenna checks.\n", "Running antenna checks.\nAntenna violation at plane metal1\n"),
])
def test_garbled_log_fails(run, log, old, new):
    edit(run / log, old, new)
    assert antenna_figures.main([str(run / log)]) == 1


def test_cut_log_fails(run):
    lines = (run / "clean.log").read_text().splitlines(keepends=True)
    (run / "clean.log").write_text("".join(line for line in lines if "antennacheck" not in line)[:-40])
    assert antenna_figures.main([str(run / "clean.log")]) == 1
