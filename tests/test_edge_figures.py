# GAIN_LO edge script

import math

import pytest

import edge_figures

TONE = 500e6
EDGE = 200e-9
STEP = 40e-12


def envelope(t, before, after, tau):
    if t < EDGE:
        return before
    return after + (before - after) * math.exp(-(t - EDGE) / tau)


def write_edge(path, before, after, tau, rising=True, end=400e-9, extra_edge=False, vdd=1.8):
    rows, k = [], 0
    while k * STEP <= end + 1e-15:
        t = k * STEP
        high = (t >= EDGE) == rising
        if extra_edge and t >= 300e-9:
            high = not high
        control = vdd if high else 0.0
        out = envelope(t, before, after, tau) * math.sin(2 * math.pi * TONE * t)
        rows.append(f"{t:.9e} {out:.9e} {control:.9e}")
        k += 1
    path.write_text("\n".join(rows) + "\n")


def expected_down(tau, ratio):
    return tau * math.log((ratio - 1) / (10 ** (1 / 20) - 1))


def expected_up(tau, ratio):
    return tau * math.log((1 - ratio) / (1 - 10 ** (-1 / 20)))


def test_high_to_low_known_answer(tmp_path):
    write_edge(tmp_path / "edge_down.txt", 0.4, 0.1, 10e-9)
    settle_ns, step_db = edge_figures.settling(tmp_path / "edge_down.txt", lower=True)
    assert settle_ns == pytest.approx(expected_down(10e-9, 4) * 1e9, abs=2.5)
    assert step_db == pytest.approx(20 * math.log10(4), abs=0.1)


def test_twice_the_time_constant_reads_twice_the_time(tmp_path):
    write_edge(tmp_path / "edge_down.txt", 0.4, 0.1, 20e-9)
    settle_ns, _ = edge_figures.settling(tmp_path / "edge_down.txt", lower=True)
    assert settle_ns == pytest.approx(expected_down(20e-9, 4) * 1e9, abs=2.5)
    assert settle_ns > 55


def test_low_to_high_known_answer(tmp_path):
    write_edge(tmp_path / "edge_up.txt", 0.025, 0.1, 10e-9, rising=False)
    settle_ns, step_db = edge_figures.settling(tmp_path / "edge_up.txt", lower=False)
    assert settle_ns == pytest.approx(expected_up(10e-9, 0.25) * 1e9, abs=2.5)
    assert step_db == pytest.approx(-20 * math.log10(4), abs=0.1)


def test_swapped_edge_fails(tmp_path):
    write_edge(tmp_path / "edge_down.txt", 0.4, 0.1, 10e-9, rising=False)
    with pytest.raises(edge_figures.EdgeError, match="expected it to rise"):
        edge_figures.settling(tmp_path / "edge_down.txt", lower=True)


def test_gain_moving_the_wrong_way_fails(tmp_path):
    write_edge(tmp_path / "edge_down.txt", 0.025, 0.1, 10e-9)
    with pytest.raises(edge_figures.EdgeError, match="rose across an edge"):
        edge_figures.settling(tmp_path / "edge_down.txt", lower=True)


def test_two_edges_fail(tmp_path):
    write_edge(tmp_path / "edge_down.txt", 0.4, 0.1, 10e-9, extra_edge=True)
    with pytest.raises(edge_figures.EdgeError, match="2 times"):
        edge_figures.settling(tmp_path / "edge_down.txt", lower=True)


def test_unsettled_tone_fails(tmp_path):
    write_edge(tmp_path / "edge_down.txt", 0.4, 0.1, 200e-9)
    with pytest.raises(edge_figures.EdgeError, match="does not settle"):
        edge_figures.settling(tmp_path / "edge_down.txt", lower=True)


def test_missing_file_fails(tmp_path):
    with pytest.raises(edge_figures.EdgeError, match="no such file"):
        edge_figures.settling(tmp_path / "edge_down.txt", lower=True)


def test_garbled_line_fails(tmp_path):
    write_edge(tmp_path / "edge_down.txt", 0.4, 0.1, 10e-9)
    text = (tmp_path / "edge_down.txt").read_text().split("\n")
    text[500] = "1.0e-8 nan? 0"
    (tmp_path / "edge_down.txt").write_text("\n".join(text))
    with pytest.raises(edge_figures.EdgeError, match="not a number"):
        edge_figures.settling(tmp_path / "edge_down.txt", lower=True)


def test_main_prints_both_ways(tmp_path, capsys):
    write_edge(tmp_path / "edge_down.txt", 0.4, 0.1, 10e-9)
    write_edge(tmp_path / "edge_up.txt", 0.025, 0.1, 5e-9, rising=False)
    assert edge_figures.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.strip().split("\n"))
    assert float(figures["settle_down_ns"]) == pytest.approx(expected_down(10e-9, 4) * 1e9, abs=2.5)
    assert float(figures["settle_up_ns"]) == pytest.approx(expected_up(5e-9, 0.25) * 1e9, abs=2.5)
    assert float(figures["step_down_db"]) == pytest.approx(12.04, abs=0.1)
    assert float(figures["step_up_db"]) == pytest.approx(12.04, abs=0.1)


def test_main_fails_without_the_second_run(tmp_path):
    write_edge(tmp_path / "edge_down.txt", 0.4, 0.1, 10e-9)
    assert edge_figures.main(["--dir", str(tmp_path)]) == 1
