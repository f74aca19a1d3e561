# Wake time and gain script

import math

import pytest

import wake_figures

VDD = 1.8
TONE = 500e6


def waveform(path, en_ns=100.0, ready_ns=500.0, release_ns=400.0, tau_ns=30.0, out_peak=0.5, in_peak=0.05,
             end_ns=1300.0, step_ps=50.0):
    """A tone at OUT that starts at the clamp's release and settles exponentially to out_peak."""
    rows, t = [], 0.0
    while t <= end_ns * 1e-9:
        ns = t * 1e9
        growth = 0.0 if ns < release_ns else 1 - math.exp(-(ns - release_ns) / tau_ns)
        tone = math.sin(2 * math.pi * TONE * t)
        values = [out_peak * growth * tone, in_peak * tone, VDD * (ns >= en_ns), VDD * (ns >= ready_ns)]
        rows.append(" ".join(f"{t:.6e} {value:.6e}" for value in values))
        t += step_ps * 1e-12
    path.write_text("\n".join(rows) + "\n")
    return path


def settle_ns(release_ns, tau_ns):
    # envelope within 1 dB below the final value: 1 - exp(-x/tau) >= 10^(-1/20)
    return release_ns + tau_ns * -math.log(1 - 10 ** (-1 / 20))


def test_gain_and_times(tmp_path):
    print("wake: settled before READY")
    time, values = wake_figures.read_wrdata(waveform(tmp_path / "wake.txt"))
    figures = wake_figures.wake_figures(time, values, VDD, TONE, 200e-9)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["ready_ns"] == pytest.approx(400.0, abs=0.1)
    # The envelope is read once per tone period, so the settle time is known to 2 ns
    assert figures["settle_ns"] == pytest.approx(settle_ns(400, 30) - 100, abs=2.5)
    assert figures["time_ns"] == pytest.approx(400.0, abs=0.1)
    assert figures["ready_margin_ns"] == pytest.approx(502 - settle_ns(400, 30), abs=2.5)


def test_margin_of_a_settled_wake(tmp_path):
    print("wake: tone within 1 dB as soon as the clamp opens")
    path = waveform(tmp_path / "wake.txt", ready_ns=500.0, release_ns=500.3, tau_ns=0.05)
    time, values = wake_figures.read_wrdata(path)
    figures = wake_figures.wake_figures(time, values, VDD, TONE, 200e-9)
    assert figures["ready_margin_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["time_ns"] == pytest.approx(400.0, abs=0.01)


def test_settle_after_ready(tmp_path):
    print("wake: READY before the tone settles")
    path = waveform(tmp_path / "wake.txt", ready_ns=420.0, release_ns=400.0, tau_ns=60.0)
    time, values = wake_figures.read_wrdata(path)
    figures = wake_figures.wake_figures(time, values, VDD, TONE, 200e-9)
    expected = settle_ns(400, 60) - 100
    assert figures["time_ns"] == pytest.approx(expected, abs=2.5)
    assert figures["ready_margin_ns"] == pytest.approx(422 - settle_ns(400, 60), abs=2.5)
    assert figures["ready_margin_ns"] < 0


def test_amplitude_at_in(tmp_path):
    print("wake: tone amplitude at IN, -40 dBm into a matched port")
    # 6.325 mV peak open circuit behind 50 ohm is -40 dBm; a matched input takes half of it
    path = waveform(tmp_path / "wake.txt", out_peak=0.0316, in_peak=3.1625e-3)
    time, values = wake_figures.read_wrdata(path)
    figures = wake_figures.wake_figures(time, values, VDD, TONE, 200e-9)
    assert figures["in_amplitude_mv"] == pytest.approx(3.1625, rel=0.01)
    assert figures["out_amplitude_mv"] == pytest.approx(31.6, rel=0.01)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.05)


def test_amplitude_at_in_is_printed(tmp_path, capsys):
    print("wake: IN amplitude in the printed figures")
    path = waveform(tmp_path / "wake.txt", in_peak=6.325e-3)
    assert wake_figures.main([str(path), "--vdd", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["in_amplitude_mv"]) == pytest.approx(6.325, rel=0.01)


def test_gain_below_unity_keeps_sign(tmp_path):
    time, values = wake_figures.read_wrdata(waveform(tmp_path / "wake.txt", out_peak=0.01, in_peak=0.05))
    figures = wake_figures.wake_figures(time, values, VDD, TONE, 200e-9)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.2), abs=0.05)


def test_ready_never_rises(tmp_path):
    time, values = wake_figures.read_wrdata(waveform(tmp_path / "wake.txt", ready_ns=5000.0))
    with pytest.raises(wake_figures.WakeError):
        wake_figures.wake_figures(time, values, VDD, TONE, 200e-9)


def test_unsettled_run_fails(tmp_path):
    time, values = wake_figures.read_wrdata(waveform(tmp_path / "wake.txt", tau_ns=400.0))
    with pytest.raises(wake_figures.WakeError):
        wake_figures.wake_figures(time, values, VDD, TONE, 200e-9)


def test_missing_file_fails(tmp_path):
    assert wake_figures.main([str(tmp_path / "none.txt"), "--vdd", "1.8"]) == 1


def test_garbled_file_fails(tmp_path):
    path = waveform(tmp_path / "wake.txt")
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert wake_figures.main([str(path), "--vdd", "1.8"]) == 1


def test_repeated_time_point_is_kept_once(tmp_path):
    path = waveform(tmp_path / "wake.txt")
    lines = path.read_text().split("\n")
    lines.insert(800, lines[799])
    path.write_text("\n".join(lines))
    time, _ = wake_figures.read_wrdata(path)
    assert len(time) == len(set(time))


def test_time_going_back_fails(tmp_path):
    path = waveform(tmp_path / "wake.txt")
    lines = path.read_text().split("\n")
    lines[800], lines[801] = lines[801], lines[800]
    path.write_text("\n".join(lines))
    assert wake_figures.main([str(path), "--vdd", "1.8"]) == 1
