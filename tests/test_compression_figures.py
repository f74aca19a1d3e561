# Compression script

import math

import pytest

import compression_figures

TONE = 500e6


def soft_limiter(peak, gain, limit):
    """Output peak of a tone through y = limit * tanh(gain * x / limit), by a fine DFT."""
    points = 2000
    total = 0.0
    for k in range(points):
        phase = 2 * math.pi * k / points
        total += limit * math.tanh(gain * peak * math.sin(phase) / limit) * math.sin(phase)
    return 2 * total / points


def write_level(path, in_peak, out_peak, step=20e-12, end=40e-9, swap=False):
    rows, k = [], 0
    while k * step <= end + 1e-15:
        t = k * step
        a, b = in_peak * math.sin(2 * math.pi * TONE * t), out_peak * math.sin(2 * math.pi * TONE * t)
        if swap:
            a, b = b, a
        rows.append(f"{t:.9e} {a:.9e} {b:.9e}")
        k += 1
    path.write_text("\n".join(rows) + "\n")


def sweep(tmp_path, gain=10.0, limit=0.3, swap=False, levels=compression_figures.LEVELS):
    for level in levels:
        source = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        at_in = source / 2
        write_level(tmp_path / f"compression_{level}.txt", at_in, soft_limiter(at_in, gain, limit), swap=swap)


def expected_p1db(gain, limit):
    # Level where the limiter's describing-function gain is 1 dB down, found by bisection
    low, high = -60.0, 0.0
    for _ in range(60):
        middle = (low + high) / 2
        at_in = math.sqrt(8 * 50 * 1e-3 * 10 ** (middle / 10)) / 2
        if soft_limiter(at_in, gain, limit) / at_in > gain * 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    return low


def test_tone_amplitude_known():
    print("compression: amplitude of a known tone")
    time = [k * 20e-12 for k in range(2001)]
    wave = [0.123 * math.sin(2 * math.pi * TONE * t + 0.4) + 0.05 for t in time]
    assert compression_figures.tone_amplitude(time, wave, TONE, 10) == pytest.approx(0.123, rel=1e-3)


def test_p1db_of_a_soft_limiter(tmp_path, capsys):
    print("compression: soft limiter, gain 20 dB")
    sweep(tmp_path)
    assert compression_figures.main(["--dir", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(figures["gain_small_db"]) == pytest.approx(20.0, abs=0.05)
    # 3 dB steps near the knee: linear interpolation is good to about 0.3 dB
    assert float(figures["p1db_in_dbm"]) == pytest.approx(expected_p1db(10.0, 0.3), abs=0.4)


def test_a_limit_twice_as_high_moves_p1db_by_6_db(tmp_path, capsys):
    print("compression: a limiter twice as high reads 6 dB higher")
    sweep(tmp_path, limit=0.6)
    assert compression_figures.main(["--dir", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(figures["p1db_in_dbm"]) == pytest.approx(expected_p1db(10.0, 0.3) + 6.02, abs=0.5)


def test_swapped_columns_fail(tmp_path):
    print("compression: IN and OUT swapped")
    sweep(tmp_path, swap=True)
    assert compression_figures.main(["--dir", str(tmp_path)]) == 1


def test_missing_level_fails(tmp_path):
    print("compression: one level missing")
    sweep(tmp_path)
    (tmp_path / "compression_-24.txt").unlink()
    assert compression_figures.main(["--dir", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    print("compression: a garbled line")
    sweep(tmp_path)
    path = tmp_path / "compression_-30.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    assert compression_figures.main(["--dir", str(tmp_path)]) == 1


def test_no_compression_in_the_sweep_fails():
    print("compression: a linear amplifier has no P1dB in the sweep")
    levels = list(compression_figures.LEVELS)
    with pytest.raises(compression_figures.CompressionError):
        compression_figures.p1db(levels, [20.0] * len(levels))


def test_levels_in_either_order_of_gains():
    print("compression: the first level under the line is taken")
    levels = [-40, -30, -20, -10]
    assert compression_figures.p1db(levels, [20.0, 19.9, 18.0, 21.0])[0] == pytest.approx(-30 + 10 * 0.9 / 1.9)
    with pytest.raises(compression_figures.CompressionError):
        compression_figures.p1db(levels[::-1], [20.0, 19.9, 18.0, 21.0])


def test_low_gain_sweep_reads_its_own_levels(tmp_path, capsys):
    print("compression: low-gain levels, gain 8 dB, limit 0.5 V")
    sweep(tmp_path, gain=2.512, limit=0.5, levels=compression_figures.LOW_GAIN_LEVELS)
    assert compression_figures.main(["--dir", str(tmp_path), "--low-gain"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(figures["gain_small_db"]) == pytest.approx(8.0, abs=0.05)
    assert float(figures["p1db_in_dbm"]) == pytest.approx(expected_p1db(2.512, 0.5), abs=0.5)


def test_low_gain_sweep_without_its_levels_fails(tmp_path):
    print("compression: the high-gain files read as the low-gain sweep")
    sweep(tmp_path)
    assert compression_figures.main(["--dir", str(tmp_path), "--low-gain"]) == 1
